"""Post scripts of the channel benches: read a run folder, print figures."""

import argparse
import os
import pathlib
import sys

import numpy as np

from kulta import echo, measure, netlist, rawfile

ECHO_START = 1e-9


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder: give --dir or set SIGNOFF_DIR")
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise SystemExit(f"run folder {folder} does not exist")
    return folder


def output(vectors):
    return rawfile.node(vectors, "outp") - rawfile.node(vectors, "outn")


def tia_output(vectors):
    return rawfile.node(vectors, "xk.tp") - rawfile.node(vectors, "xk.tn")


def delay(folder, name):
    vectors = rawfile.read(folder / name)
    return measure.first_rising(vectors["time"], output(vectors), ECHO_START) - ECHO_START


def figure(name, value):
    print(f"{name} = {value:.6g}")


def pulse(folder):
    passed = 0
    for code in ("00", "01", "10", "11"):
        vectors = rawfile.read(folder / f"pulse_{code}.raw")
        ok, reason, _ = measure.pulse_check(vectors["time"], output(vectors), ECHO_START)
        print(f"code {code}: {'correct' if ok else 'wrong'}, {reason}")
        passed += ok

        # Print the pulse's shape, correct or not
        shape = measure.pulse_shape(vectors["time"], output(vectors), ECHO_START)
        for name, scale, unit in (("delay", 1e9, "ns"), ("width", 1e9, "ns"), ("swing", 1, "v")):
            if shape[name] is None:
                print(f"code {code}: no {name}")
            else:
                figure(f"code{code}_{name}_{unit}", shape[name] * scale)
    figure("pulses_ok", passed)


def pulse2(folder):
    vectors = rawfile.read(folder / "pulse2.raw")
    ok, reason, delay_s = measure.pulse_check(vectors["time"], output(vectors), ECHO_START)
    print(f"2 uA at gain 1: {'correct' if ok else 'wrong'}, {reason}")
    figure("pulse_ok", 1 if ok else 0)
    if delay_s is not None:
        figure("delay_ps", delay_s * 1e12)


def mc(folder):
    figure("delay_ps", delay(folder, "mc.raw") * 1e12)
    vectors = rawfile.read(folder / "mc.raw")
    figure("null_v", null_drive(vectors))
    for name, value in x_node_bias(vectors).items():
        figure(name, value)


def x_node_bias(vectors):
    """The TIA's X-node bias at the operating point, to trace a late sample."""
    x_cm = (rawfile.node(vectors, "xk.xp")[0] + rawfile.node(vectors, "xk.xn")[0]) / 2
    return {
        "x_cm_v": float(x_cm),
        "clamp_base_v": float(rawfile.node(vectors, "xk.xtia.clampbase")[0]),
        "limit_gate_v": float(rawfile.node(vectors, "xk.xtia.limitgate")[0]),
    }


def null_drive(vectors):
    """Drive of the disc's offset actuator at idle, VI - DI in volts; about +-0.4 V steers it fully."""
    return float(rawfile.node(vectors, "xk.xdisc.vi")[0] - rawfile.node(vectors, "xk.xdisc.di")[0])


def gainstep(folder):
    delays = {}
    peaks = {}
    for code, peak_ua in (("00", 5), ("01", 20), ("10", 80)):
        vectors = rawfile.read(folder / f"step_{code}.raw")
        delays[code] = measure.first_rising(vectors["time"], output(vectors), ECHO_START) - ECHO_START
        peaks[code] = float(np.max(tia_output(vectors))) / (peak_ua * 1e-6)
        print(f"code {code} at {peak_ua} uA: delay {delays[code] * 1e12:.1f} ps, gain {peaks[code] / 1e3:.3f} kOhm")
    figure("delay_step_ps", measure.half_spread(delays.values()) * 1e12)
    figure("gain_ratio_4", peaks["01"] / peaks["00"])
    figure("gain_ratio_16", peaks["10"] / peaks["00"])


def walk_delays(folder, bands=None):
    """Delay of each walk echo, in order of amplitude."""
    delays = []
    for _, peaks in bands or echo.WALK_BANDS:
        for peak in peaks:
            delays.append((peak, delay(folder, f"walk_{peak}u.raw")))
    return delays


def walk(folder, bands=None):
    delays = walk_delays(folder, bands)
    for peak, value in delays:
        print(f"{peak} uA: delay {value * 1e12:.1f} ps")
    figure("walk_ps", measure.half_spread(value for _, value in delays) * 1e12)


def walk_gain1(folder):
    walk(folder, echo.WALK_BANDS[:1])


def quad_offset(folder):
    reference = delay(folder, "top_00.raw")
    large = delay(folder, "large_10.raw")
    print(f"36 uA at gain 1: delay {reference * 1e12:.1f} ps; 600 uA at gain 1/16: delay {large * 1e12:.1f} ps")
    devices = netlist.bipolars(folder / "quad_offset_listing.txt")
    vectors = rawfile.read(folder / "large_10.raw")
    vce_max = max(float((voltage(vectors, collector) - voltage(vectors, emitter)).max()) for collector, _, emitter in devices.values())
    figure("walk_ps", measure.half_spread([reference, large]) * 1e12)
    figure("vce_max_v", vce_max)


def ac(folder):
    vectors = rawfile.read(folder / "ac.raw")
    frequency = vectors["frequency"].real
    zt = np.abs(vectors["zt"])
    reference = float(np.interp(10e6, frequency, zt))
    above = np.nonzero((frequency > 10e6) & (zt < reference / np.sqrt(2)))[0]
    if above.size == 0:
        raise SystemExit("transimpedance never falls 3 dB below its 10 MHz value")
    index = above[0]
    bandwidth = np.interp(reference / np.sqrt(2), [zt[index], zt[index - 1]], [frequency[index], frequency[index - 1]])
    noise = rawfile.read(folder / "noise.raw")
    figure("zt_kohm", reference / 1e3)
    figure("bw_mhz", bandwidth / 1e6)
    figure("noise_pa", measure.rms_mean(noise["inoise_spectrum"].real) * 1e12)


def headroom(folder):
    devices = netlist.bipolars(folder / "headroom_listing.txt")
    # The drawn quad's dummies have their emitters on VSS
    quad = {name for name, (_, _, emitter) in devices.items() if ".xquad." in name and emitter in ("inp", "inn")}
    if len(quad) != 64:
        raise SystemExit(f"expected 64 live quad devices, found {len(quad)}")
    vce_max = -np.inf
    quad_min = np.inf
    totals = {}
    sides = []
    for code in ("00", "01", "10", "11"):
        vectors = rawfile.read(folder / f"op_{code}.raw")
        for device, (collector, _, emitter) in devices.items():
            vce = float(voltage(vectors, collector)[0] - voltage(vectors, emitter)[0])
            vce_max = max(vce_max, vce)
            if device in quad:
                quad_min = min(quad_min, vce)
        emitter_current = {device: -float(rawfile.node(vectors, f"i(@{device}[ie])")[0]) for device in quad}
        for side in ("inp", "inn"):
            sides.append(sum(current for device, current in emitter_current.items() if devices[device][2] == side))
        totals[code] = sum(emitter_current.values())
        print(f"code {code}: quad emitter current {totals[code] * 1e3:.4f} mA")
    running = [(f"600 uA echo at code {code}", f"echo_{code}.raw") for code in ("10", "00")]
    running += [(f"code change {step.replace('_', ' to ')}", f"step_{step}.raw") for step in ("00_10", "10_00")]
    for label, name in running:
        vectors = rawfile.read(folder / name)
        for device, (collector, _, emitter) in devices.items():
            vce = voltage(vectors, collector) - voltage(vectors, emitter)
            vce_max = max(vce_max, float(vce.max()))
            if device in quad:
                quad_min = min(quad_min, float(vce.min()))
        print(f"{label}: running VCE max {vce_max:.3f} V, quad VCE min {quad_min:.3f} V")
    vbc_max = -np.inf
    for label, name in (("600 uA echo at code 10", "echo_10.raw"), ("36 uA echo at code 00", "echo36_00.raw")):
        vbc = forward_vbc(rawfile.read(folder / name), devices, (".xpost.", ".xdisc."))
        print(f"{label}: largest forward base-collector voltage of the post and disc HBTs {vbc:.3f} V")
        vbc_max = max(vbc_max, vbc)
    step = max(abs(total - totals["00"]) for total in totals.values()) / totals["00"]
    figure("vce_max_v", vce_max)
    figure("vbc_post_v", vbc_max)
    figure("quad_vce_min_v", quad_min)
    figure("input_bias_ua", min(sides) * 1e6)
    figure("emitter_step_pct", step * 100)


def forward_vbc(vectors, devices, cells):
    """Largest base-collector voltage over time of the HBTs in the named cells."""
    chosen = [nodes for name, nodes in devices.items() if any(cell in name for cell in cells)]
    if not chosen:
        raise ValueError(f"no HBT of {', '.join(cells)} in the listing")
    return max(float((voltage(vectors, base) - voltage(vectors, collector)).max()) for collector, base, _ in chosen)


def voltage(vectors, node):
    if node in ("0", "gnd"):
        return np.zeros(1)
    return rawfile.node(vectors, node)


def pulse_peak(vectors):
    """Peak of the TIA output above its level in the nanosecond before the
    echo. The settled offset (up to a few mV under mismatch, 0.25 mV at
    ss_hot) is no part of the pulse, and measured from 0 V it would read as
    a gain error of its ratio to the small echo's 90 mV peak."""
    time, output = vectors["time"], tia_output(vectors)
    before = (time > ECHO_START - 1e-9) & (time < ECHO_START)
    if not before.any():
        raise ValueError("no time points in the nanosecond before the echo")
    baseline = float(np.mean(output[before]))
    return float(np.max(output)) - baseline, baseline


def linearity(folder):
    small, small_base = pulse_peak(rawfile.read(folder / "small.raw"))
    large, large_base = pulse_peak(rawfile.read(folder / "large.raw"))
    print(f"TIA peak {small * 1e3:.3f} mV at 3.75 uA and {large * 1e3:.2f} mV at 37.5 uA, "
          f"above baselines of {small_base * 1e3:.3f} and {large_base * 1e3:.3f} mV")
    figure("gain_error_pct", abs(1 - large / (10 * small)) * 100)


def ratios(folder):
    gains = {code: abs(rawfile.read(folder / f"ratio_{code}.raw")["zt"][0]) for code in ("00", "01", "10")}
    figure("gain_ratio_4", gains["01"] / gains["00"])
    figure("gain_ratio_16", gains["10"] / gains["00"])


def startup(folder):
    vectors = rawfile.read(folder / "startup.raw")
    time = vectors["time"]
    worst = 0.0
    for name, values in vectors.items():
        if name == "time":
            continue
        settle = measure.settle_time(time, values, start=10e-6)
        print(f"{name}: settles {settle * 1e6:.2f} us after the ramp")
        worst = max(worst, settle)
    figure("settle_us", worst * 1e6)


def jitter(folder):
    noise = rawfile.read(folder / "jitter_noise.raw")
    total = measure.integrated_rms(noise["frequency"].real, np.abs(noise["onoise_spectrum"]))
    vectors = rawfile.read(folder / "jitter.raw")
    time = vectors["time"]
    post_input = rawfile.node(vectors, "xk.pip") - rawfile.node(vectors, "xk.pin")
    signal = post_input - np.mean(post_input[time < ECHO_START])
    peak_time = float(time[np.argmax(signal)])
    crossing = measure.first_falling(time, signal, peak_time)
    slope = abs(float(np.interp(crossing, time, np.gradient(post_input, time))))
    print(f"noise at the post input {total * 1e6:.1f} uV rms, slope {slope * 1e-9:.3f} mV/ps")
    figure("sigma_ps", total / slope * 1e12)


BENCHES = {
    "pulse": pulse,
    "pulse2": pulse2,
    "mc": mc,
    "gainstep": gainstep,
    "walk": walk,
    "walk_gain1": walk_gain1,
    "quad_offset": quad_offset,
    "ac": ac,
    "headroom": headroom,
    "linearity": linearity,
    "ratios": ratios,
    "startup": startup,
    "jitter": jitter,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = run_folder(args.dir)
    try:
        BENCHES[args.bench](folder)
    except (FileNotFoundError, KeyError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
