"""Post script of the register bench"""

import argparse
import os
import sys

import numpy as np

from kulta import measure, post, rawfile

ECHO_START = 41.2e-6
PERIOD = 10e-9
SHOT_WINDOW = 128 * PERIOD
SETTLE_WINDOW = 2048 * PERIOD
CODE_PINS = ("gain1", "gain0", "walk2", "walk1", "walk0")


def edges(time, value, level, sense):
    return [at for at, found in measure.crossings(time, value, level) if found == sense]


def analyse(vectors, dvdd, echo_start=ECHO_START):
    """Figures of one run, from the saved code pins, busy, TIA and output."""
    time = vectors["time"]
    level = dvdd / 2
    busy = rawfile.node(vectors, "busy")
    pins = {name: rawfile.node(vectors, name) for name in CODE_PINS}

    # The operating point has every code pin low, code 00, so its TIA output
    # is the settled value at code 00. WALK acts behind the CR high-pass.
    raised = [name for name, value in pins.items() if value[0] > level]
    if raised:
        raise SystemExit(f"code pins {', '.join(raised)} are high at the operating point")
    tia = post.tia_output(vectors)
    settled = float(tia[0])

    # Find the settle window of code 00 and the shot window after it
    falls = edges(time, busy, level, -1)
    rises = edges(time, busy, level, 1)
    before = [at for at in falls if at < echo_start]
    if not before:
        raise SystemExit("busy never falls before the echo")
    settle_end = before[-1]
    started = [at for at in rises if at < settle_end]
    if not started:
        raise SystemExit("busy never rises before the settle window ends")
    settle_start = started[-1]
    after = [at for at in rises if at > settle_end]
    if not after:
        raise SystemExit("busy never rises for the shot")
    shot = after[0]

    # Count code pin edges inside the shot window and find the pending copy
    moves = 0
    copies = []
    for value in pins.values():
        found = measure.crossings(time, value, level)
        moves += sum(1 for at, _ in found if shot <= at < shot + SHOT_WINDOW - PERIOD / 2)
        copies += [at for at, _ in found if at >= shot]
    drops = sum(1 for at in falls if at > shot)

    # Judge the timing pulse inside the shot window
    output = post.output(vectors)
    inside = (time >= shot) & (time <= shot + SHOT_WINDOW)
    ok, reason, delay = measure.pulse_check(time[inside], output[inside], echo_start)

    return {
        "reason": reason,
        "pulses_ok": int(ok),
        "delay_ns": None if delay is None else delay * 1e9,
        "busy_falls": len(falls),
        "settle_window_us": (settle_end - settle_start) * 1e6,
        "offset_mv": abs(float(np.interp(settle_end, time, tia)) - settled) * 1e3,
        "settled_mv": settled * 1e3,
        "code_moves": moves,
        "held_us": (min(copies) - shot) * 1e6 if copies else None,
        "busy_drops": drops,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir")
    arguments = parser.parse_args(argv)
    folder = post.run_folder(arguments.dir)
    dvdd = os.environ.get("SIGNOFF_DVDD")
    if dvdd is None:
        raise SystemExit("SIGNOFF_DVDD is not set")
    figures = analyse(rawfile.read(folder / "register.raw"), float(dvdd))

    print(f"echo in the shot window: {'correct' if figures['pulses_ok'] else 'wrong'}, {figures['reason']}")
    print(f"settled TIA output at code 00: {figures['settled_mv']:.4f} mV")
    if figures["held_us"] is None:
        print("no code copied after the shot")
    else:
        print(f"pending code copied {figures['held_us']:.4f} us after the shot")
    for name in ("pulses_ok", "offset_mv", "settle_window_us", "code_moves", "busy_falls", "busy_drops"):
        post.figure(name, figures[name])
    if figures["delay_ns"] is not None:
        post.figure("delay_ns", figures["delay_ns"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
