"""Write the unit echo shape used by every channel testbench."""

import math
import pathlib
import sys

RISE = 5.08e-9
FALL = 4.92e-9
STEP = 50e-12


def shape(time):
    """Raised-cosine rise over 5.08 ns and fall over 4.92 ns, peak 1."""
    if time <= 0 or time >= RISE + FALL:
        return 0.0
    if time < RISE:
        return 0.5 * (1 - math.cos(math.pi * time / RISE))
    return 0.5 * (1 + math.cos(math.pi * (time - RISE) / FALL))


def pwl_points():
    count = round((RISE + FALL) / STEP)
    return [(index * STEP, shape(index * STEP)) for index in range(count + 1)]


def write(path):
    lines = [
        "* Unit echo shape, written by kulta/echo.py: 3.0 ns 10-90 % rise, 5.0 ns FWHM",
        "* The bench delays it by echo_start and scales it by amp; the current flows into INP and out of INN.",
        "iecho inn inp pwl(",
    ]
    lines.append("+ 0 0")
    lines += [f"+ {{echo_start+{time * 1e9:.3f}n}} {{amp*{value:.6f}}}" for time, value in pwl_points()]
    lines += ["+ )", ""]
    pathlib.Path(path).write_text("\n".join(lines))
    print(f"wrote {path}")


# Gain code and peak currents in uA of each walk band
WALK_BANDS = [
    ("00", [2, 3, 5, 8, 12, 20, 30, 36]),
    ("01", [40, 70, 120]),
    ("10", [150, 300, 600]),
]


if __name__ == "__main__":
    write("benches/echo.inc")
