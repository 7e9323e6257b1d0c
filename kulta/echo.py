"""Write the unit echo shape used by every channel testbench."""

import math
import pathlib
import sys

RISE = 5.08e-9
FALL = 4.92e-9


def shape(time):
    """Raised-cosine rise over 5.08 ns and fall over 4.92 ns, peak 1."""
    if time <= 0 or time >= RISE + FALL:
        return 0.0
    if time < RISE:
        return 0.5 * (1 - math.cos(math.pi * time / RISE))
    return 0.5 * (1 + math.cos(math.pi * (time - RISE) / FALL))


def source():
    """The echo as a behavioural current source with the shape above."""
    start = "({echo_start})"
    peak = f"({{echo_start+{RISE * 1e9:g}n}})"
    end = f"({{echo_start+{(RISE + FALL) * 1e9:g}n}})"
    rise = f"0.5 * (1 - cos(pi * (time - {start}) / {RISE * 1e9:g}n))"
    fall = f"0.5 * (1 + cos(pi * (time - {peak}) / {FALL * 1e9:g}n))"
    return f"becho inn inp i = ({{amp}}) * (time <= {start} ? 0 : time < {peak} ? {rise} : time < {end} ? {fall} : 0)"


def write(path):
    lines = [
        "* Unit echo shape, written by kulta/echo.py: 3.0 ns 10-90 % rise, 5.0 ns FWHM",
        "* The bench delays it by echo_start and scales it by amp; the current flows into INP and out of INN.",
        "* Use a behavioural source, because a PWL source puts a breakpoint at every",
        "* corner and each one forces several short time steps. Inside its expression",
        "* a brace is replaced by text, not by a value, so each stands in parentheses.",
        source(),
        "",
    ]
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
