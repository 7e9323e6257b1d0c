"""Single-shot jitter and false alarms of the channel model over a long record."""

import argparse
import math
import pathlib
import shutil
import sys

import numpy as np

from kulta import echo, measure, model, rawfile

# Echo peaks in uA, each at the walk bench's gain code
PEAKS = [2, 20]

# Echoes a record, as parallel instances of so many echoes each
INSTANCES = 50
ECHOES = 20
PERIOD = 40e-9
START = 20e-9

# Noise samples every 100 ps, white far past the TIA's 200 MHz
NOISE_STEP = 100e-12

# A rising crossing counts as the echo's own inside this window after its start
WINDOW = 15e-9


def noise_density(ac_folder):
    """Input-referred noise density of the ac bench's .noise run, the rms
    mean over its 1 to 150 MHz grid (the noise_pa figure), in A/rtHz."""
    noise = rawfile.read(pathlib.Path(ac_folder) / "noise.raw")
    return measure.rms_mean(noise["inoise_spectrum"].real)


def record_deck(density, seed):
    """Every instance gets its own echo train and its own seeded Gaussian noise current."""
    sigma = density * math.sqrt(1 / (2 * NOISE_STEP))
    stop = START + ECHOES * PERIOD
    shape = echo.source()
    lines = ["* KULTA model long record", ".include kulta_params.inc", f".param echo_start={START * 1e9:g}n",
             f".options seed={seed}"]
    index = 0
    for peak in PEAKS:
        card = model.CARDS[model.band(peak)]
        for _ in range(INSTANCES):
            # Fold time into one period, so one source gives the whole train
            train = shape.replace("becho inn inp", f"becho{index} inn{index} inp{index}").replace(
                "{amp}", f"{peak}u").replace("time", f"(time - {PERIOD * 1e9:g}n * floor(time / {PERIOD * 1e9:g}n))")
            lines += [
                f"n{index} inp{index} inn{index} outp{index} outn{index} {card}",
                f"cdiode{index} inp{index} inn{index} 1.6p",
                f"cwire_p{index} inp{index} 0 1p",
                f"cwire_n{index} inn{index} 0 1p",
                train,
                f"inoise{index} inn{index} inp{index} dc 0 trrandom(2 {NOISE_STEP * 1e12:g}p 0 {sigma:.6g} 0)",
                f"cload_p{index} outp{index} 0 150f",
                f"cload_n{index} outn{index} 0 150f",
                f"bprobe{index} out{index} 0 v = v(outp{index}) - v(outn{index})",
            ]
            index += 1
    vectors = " ".join(f"v(out{number})" for number in range(index))
    lines += [".control", "pre_osdi kulta.osdi", "set filetype=binary",
              f"tran 10p {stop * 1e9:g}n 0 10p", f"write record.raw {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def score(time, output, start=START, period=PERIOD, echoes=ECHOES, window=WINDOW):
    """Delays of the echoes that gave exactly one rising crossing in their
    window, the count of echoes missed, and rising crossings outside every window."""
    rising = [at for at, sense in measure.crossings(time, output) if sense > 0]
    delays = []
    missed = 0
    false_alarms = 0
    for number in range(echoes):
        begin = start + number * period
        inside = [at for at in rising if begin <= at < begin + window]
        if len(inside) == 1:
            delays.append(inside[0] - begin)
        else:
            missed += len(inside) == 0
            false_alarms += max(len(inside) - 1, 0)
    edges = [start + number * period for number in range(echoes)]
    false_alarms += sum(1 for at in rising if not any(begin <= at < begin + window for begin in edges))
    return delays, missed, false_alarms


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="model bench run folder with kulta_params.inc and kulta.osdi")
    parser.add_argument("--ac", required=True, help="ac bench run folder with noise.raw")
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("kulta_params.inc", "kulta.osdi"):
        shutil.copy(pathlib.Path(args.model) / name, out / name)
    density = noise_density(args.ac)
    print(f"input noise {density * 1e12:.3f} pA/rtHz from the ac bench's .noise run, white to "
          f"{1 / (2 * NOISE_STEP) / 1e9:g} GHz")

    print(f"running {len(PEAKS) * INSTANCES * ECHOES} echoes")
    model.simulate(out, "record", record_deck(density, args.seed))
    vectors = rawfile.read(out / "record.raw")
    time = vectors["time"]
    for position, peak in enumerate(PEAKS):
        delays, missed, false_alarms = [], 0, 0
        for number in range(position * INSTANCES, (position + 1) * INSTANCES):
            output = rawfile.node(vectors, f"out{number}")
            found, lost, extra = score(time, output)
            delays += found
            missed += lost
            false_alarms += extra
        jitter = float(np.std(delays)) if len(delays) > 1 else math.nan
        idle = INSTANCES * ECHOES * (PERIOD - WINDOW)
        print(f"model estimate at {peak} uA: {INSTANCES * ECHOES} echoes, jitter {jitter * 1e12:.2f} ps rms, "
              f"{missed} missed, {false_alarms} false alarms in {idle * 1e6:.0f} us outside the echo windows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
