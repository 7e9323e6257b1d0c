"""Channel model bench: characterise the blocks, fit and compile the Verilog-A model, run its walk curve."""

import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from kulta import echo, fit, measure, post, rawfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "kulta.va"
ECHO_START = post.ECHO_START

# Gain code pins (GAIN1, GAIN0) of each band
PINS = {"00": (0, 0), "01": (0, 1), "10": (1, 0)}

# Top of each band in uA
TOP = {"00": 37.5, "01": 150.0, "10": 600.0}

# Characterisation echoes: code and peak in uA, none of them a walk amplitude
CHARACTERISATION = [("00", 2.1), ("00", 10), ("00", 33), ("01", 100), ("10", 550)]

# Pin capacitance of the bench's photodiode: 1.6 pF across, 1 pF a side to VSS
INPUT_CAPACITANCE = 1.6e-12 + 0.5e-12

# Arming comparator's limiter width, and its hysteresis as a share of the
# threshold (trip at 20 mV, release at 15 mV in the arm's design)
ARM_WIDTH = 2e-3
ARM_RELEASE = 0.25

# Straight continuation of the post input past the end of each run, which
# stops at the output's crossing
EXTEND = 400e-12

# Output source resistance, small against the 150 fF load, because the
# comparator's fitted pole already holds the output stage.
OUTPUT_RESISTANCE = 1.0

PROBES = ["inp", "inn", "xk.tp", "xk.tn", "xk.pip", "xk.pin", "xk.pop", "xk.pon", "xk.armp", "xk.armn", "outp", "outn"]

HARNESS = """.param amp=0 echo_start=1n gain1_code=0 gain0_code=0
.include {root}/benches/trim.inc
.include {root}/benches/channel.inc
.include {root}/benches/supplies.inc
.include {root}/benches/nodeset.inc
"""


def band(peak_ua):
    """Gain code of the walk bench's band for a peak current in uA."""
    if peak_ua < 37.5:
        return "00"
    if peak_ua < 150:
        return "01"
    return "10"


def amplitudes(count=200, low=2.0, high=600.0):
    return [float(value) for value in np.geomspace(low, high, count)]


def label(peak_ua):
    return f"{peak_ua:g}u"


def channel_deck(title, header, netlist):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}",
                      f".include {ROOT}/cells/kulta.sp", HARNESS.format(root=ROOT)])


def characterisation_deck(header, netlist):
    """One run of every characterisation echo, each from its own operating point."""
    vectors = " ".join(f"v({probe})" for probe in PROBES)
    lines = [channel_deck("KULTA model characterisation", header, netlist)]
    lines.append(".save " + vectors)
    lines += [".control", "set filetype=binary"]
    # Take the ss_cold nodesets below 0 C; every echo below resets
    lines += ["if $temp < 0", "alterparam nodeset_cold = 1", "end"]
    for code, peak in CHARACTERISATION:
        gain1, gain0 = PINS[code]
        # Stop at the first point past the output's rising crossing, as the walk bench does
        lines += [
            f"alterparam gain1_code={gain1}",
            f"alterparam gain0_code={gain0}",
            f"alterparam amp={label(peak)}",
            "reset",
            "stop when v(outp) > v(outn)",
            "tran 20p 12n 0 25p",
            f"write char_{code}_{label(peak)}.raw {vectors}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def walk_deck(header, netlist):
    """The walk bench's own deck on this run's header and netlist."""
    text = (ROOT / "benches" / "walk.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include cells/kulta.sp", "\n".join(
        [f".include {header}", f".include {netlist}", f".include {ROOT}/cells/kulta.sp"]))
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    if ".include cells/" in body or ".include benches/" in body:
        raise ValueError("walk bench has an include that the model bench cannot place")
    return f"{title}\n{body}"


def simulate(folder, name, deck):
    """Run one ngspice deck in the run folder; return its CPU seconds."""
    (folder / f"{name}.sp").write_text(deck)
    # Wait on the process itself for its own CPU time, because two runs can go side by side
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^Error|fatal|timestep too small", text, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed on {name}.sp, see {name}.log")
    seconds = usage.ru_utime + usage.ru_stime
    print(f"{name}: done in {seconds:.1f} CPU s")
    return seconds


def difference(vectors, positive, negative):
    return rawfile.node(vectors, positive) - rawfile.node(vectors, negative)


def echo_current(time, peak_ua):
    return np.array([peak_ua * 1e-6 * echo.shape(at - ECHO_START) for at in time])


def characterise(folder):
    """Fit every block of the model from the characterisation runs."""
    runs = []
    for code, peak in CHARACTERISATION:
        vectors = rawfile.read(folder / f"char_{code}_{label(peak)}.raw")
        time = vectors["time"]
        waves = {
            "input": difference(vectors, "inp", "inn"),
            "tia": difference(vectors, "xk.tp", "xk.tn"),
            "post_input": difference(vectors, "xk.pip", "xk.pin"),
            "post": difference(vectors, "xk.pop", "xk.pon"),
            "arm": difference(vectors, "xk.armp", "xk.armn"),
            "output": difference(vectors, "outp", "outn"),
        }
        crossing = measure.first_rising(time, waves["output"], ECHO_START)
        idle = {name: fit.baseline(time, wave, ECHO_START) for name, wave in waves.items()}
        level = fit.baseline(time, (rawfile.node(vectors, "outp") + rawfile.node(vectors, "outn")) / 2, ECHO_START)
        input_level = fit.baseline(time, (rawfile.node(vectors, "inp") + rawfile.node(vectors, "inn")) / 2, ECHO_START)
        grid = None
        resampled = {}
        for name, wave in waves.items():
            grid, resampled[name] = fit.resample(time, wave)
        runs.append({"code": code, "peak": peak, "time": grid, "waves": resampled, "idle": idle,
                     "crossing": crossing, "level": level, "input_level": input_level, "arm_time": arm_time(time, waves["arm"])})
        print(f"characterisation {code} at {peak:g} uA: output crosses {(crossing - ECHO_START) * 1e9:.4f} ns after the echo")
    return fit_blocks(runs)


def arm_time(time, arm):
    """Time at which the arming comparator fires."""
    return measure.first_rising(time, arm, ECHO_START)


def fit_blocks(runs):
    params = {}
    source = [echo_current(run["time"], run["peak"]) for run in runs]

    # quad input resistance
    resistances = [fit.input_resistance(current, run["waves"]["input"] - run["idle"]["input"], INPUT_CAPACITANCE)
                   for current, run in zip(source, runs)]
    params["r_in"] = float(np.mean(resistances))
    print(f"quad input resistance {params['r_in']:.2f} Ohm")

    # quad and TIA, from the current that reaches the quad
    front = []
    for current, run in zip(source, runs):
        voltage = run["waves"]["input"] - run["idle"]["input"]
        into = current - INPUT_CAPACITANCE * np.gradient(voltage, fit.STEP)
        front.append((into, run["waves"]["tia"] - run["idle"]["tia"]))
    frequency, quality, per_run = fit.front_end(front)
    params["f_tia"], params["q_tia"] = frequency, quality
    gains = {}
    cubics = {}
    delays = {}
    for run, (gain, cubic, delay) in zip(runs, per_run):
        gains.setdefault(run["code"], []).append(gain)
        cubics.setdefault(run["code"], []).append(cubic)
        delays.setdefault(run["code"], []).append(delay)
        print(f"front end {run['code']} at {run['peak']:g} uA: {gain / 1e3:.3f} kOhm, cubic {cubic:.4g} /A^2, "
              f"delay {delay * 1e12:.1f} ps")
    gain = {code: float(np.mean(values)) for code, values in gains.items()}
    delay = {code: float(np.mean(values)) for code, values in delays.items()}
    # Take each code's cubic term from its largest echo alone, because a
    # small echo leaves it undetermined. Hold a compressing term to one that
    # still rises at a fifth above the band's top current, so that an
    # overdriven run cannot fold the model's front end over.
    for code in gains:
        largest = max((run["peak"], index) for index, run in enumerate(runs) if run["code"] == code)[1]
        floor = -1 / (3 * (1.2 * TOP[code] * 1e-6) ** 2)
        params[f"cubic_{code}"] = max(per_run[largest][1], floor)
    earliest = min(delay.values())
    params["zt"] = gain["00"]
    params["gain_01"] = gain["01"] / gain["00"]
    params["gain_10"] = gain["10"] / gain["00"]
    for code in ("00", "01", "10"):
        params[f"delay_{code}"] = delay[code] - min(earliest, 0.0)
    print(f"TIA poles {frequency / 1e6:.1f} MHz, q {quality:.3f}; gain ratios {params['gain_01']:.4f}, {params['gain_10']:.4f}")

    # CR high-pass
    k_hp, tau_hp = fit.high_pass([(run["waves"]["tia"] - run["idle"]["tia"],
                                   run["waves"]["post_input"] - run["idle"]["post_input"]) for run in runs])
    params["k_hp"], params["tau_hp"] = k_hp, tau_hp
    print(f"CR high-pass: {k_hp:.4f} at {1 / (2 * math.pi * tau_hp) / 1e6:.1f} MHz")

    # post-amplifier
    idle_post = float(np.mean([run["idle"]["post"] for run in runs]))
    gain_post, swing, tau_post, offset = fit.post_amplifier(
        [(run["waves"]["post_input"] - run["idle"]["post_input"], run["waves"]["post"]) for run in runs], idle_post)
    params.update(gain_post=gain_post, swing_post=swing, tau_post=tau_post, offset_post=offset)
    print(f"post: gain {gain_post:.2f}, limit {swing * 1e3:.0f} mV, pole {tau_post * 1e12:.1f} ps, "
          f"idle output {idle_post * 1e3:.3f} mV")

    # comparator against the slope of the model's own post output, driven by
    # the transistor post input, so that the pair holds the transistor
    # chain's delay from the CR output on
    slopes = []
    driven = []
    for run in runs:
        time, post_input = fit.extend(run["time"], run["waves"]["post_input"] - run["idle"]["post_input"], EXTEND)
        driven.append((time, fit.post_output(post_input, gain_post, swing, tau_post, offset)))
        transistor = run["waves"]["post"]
        before = [(point, sense) for point, sense in measure.crossings(run["time"], transistor) if point < run["crossing"]]
        if not before:
            raise ValueError(f"post output of {run['code']} at {run['peak']:g} uA never crosses zero before the output")
        point, sense = before[-1]
        slopes.append((point, sense, float(np.interp(point, run["time"], np.gradient(transistor, run["time"])))))
    senses = {sense for _, sense, _ in slopes}
    if len(senses) != 1:
        raise ValueError("post output crosses zero in both senses at the timing point")
    polarity = senses.pop()
    gain_comp, tau_comp, offset_comp, errors = fit.comparator(
        [(time, polarity * wave, run["crossing"]) for run, (time, wave) in zip(runs, driven)], ECHO_START)
    params["gain_comp"] = polarity * gain_comp
    params["tau_comp"] = tau_comp
    params["offset_comp"] = polarity * offset_comp
    for run, (point, _, slope), error in zip(runs, slopes, errors):
        print(f"comparator {run['code']} at {run['peak']:g} uA: transistor post slope {abs(slope) * 1e-9:.3f} mV/ps, "
              f"delay {(run['crossing'] - point) * 1e12:.1f} ps; model chain error {error * 1e12:+.2f} ps")
    print(f"comparator: gain {gain_comp:.2f}, pole {tau_comp * 1e12:.1f} ps, threshold {params['offset_comp'] * 1e3:+.3f} mV")

    # arming comparator and output levels
    threshold, tau_arm, errors = fit.arm(
        [(run["time"], run["waves"]["tia"] - run["idle"]["tia"], run["arm_time"]) for run in runs], ARM_WIDTH, ARM_RELEASE)
    params.update(arm_threshold=threshold, arm_hysteresis=ARM_RELEASE * threshold, arm_width=ARM_WIDTH, tau_arm=tau_arm)
    print(f"arm: threshold {threshold * 1e3:.1f} mV, pole {tau_arm * 1e12:.0f} ps, "
          f"firing time errors {', '.join(f'{error * 1e12:+.0f}' for error in errors)} ps")
    params["swing_out"] = float(-np.mean([run["idle"]["output"] for run in runs]))
    params["level_out"] = float(np.mean([run["level"] for run in runs]))
    params["r_out"] = OUTPUT_RESISTANCE
    params["level_in"] = float(np.mean([run["input_level"] for run in runs]))
    return params


PARAMETERS = ["r_in", "level_in", "zt", "gain_01", "gain_10", "cubic_00", "cubic_01", "cubic_10",
              "delay_00", "delay_01", "delay_10", "f_tia", "q_tia",
              "k_hp", "tau_hp", "gain_post", "swing_post", "tau_post", "offset_post", "gain_comp", "tau_comp", "offset_comp",
              "swing_out", "level_out", "r_out", "arm_threshold", "arm_hysteresis", "arm_width", "tau_arm"]


def parameter_file(params, corner):
    """Three model cards, one for each gain code."""
    names = PARAMETERS
    lines = [f"* KULTA model parameters at {corner}, written by kulta/model.py from its block runs"]
    for name, code in (("kulta_g1", 0), ("kulta_g4", 1), ("kulta_g16", 2)):
        lines.append(f".model {name} kulta code={code}")
        lines += [f"+ {key}={params[key]:.8g}" for key in names]
    return "\n".join(lines) + "\n"


CARDS = {"00": "kulta_g1", "01": "kulta_g4", "10": "kulta_g16"}


def model_deck(peaks, stop=14e-9):
    """Every amplitude as its own model instance with its own photodiode, all in one transient."""
    shape = echo.source()
    lines = ["* KULTA model walk", ".include kulta_params.inc", ".param echo_start=1n"]
    for index, peak in enumerate(peaks):
        card = CARDS[band(peak)]
        lines += [
            f"n{index} inp{index} inn{index} outp{index} outn{index} {card}",
            f"cdiode{index} inp{index} inn{index} 1.6p",
            f"cwire_p{index} inp{index} 0 1p",
            f"cwire_n{index} inn{index} 0 1p",
            shape.replace("becho inn inp", f"becho{index} inn{index} inp{index}").replace("{amp}", f"{peak:.6g}u"),
            f"cload_p{index} outp{index} 0 150f",
            f"cload_n{index} outn{index} 0 150f",
        ]
    vectors = " ".join(f"v(outp{index}) v(outn{index})" for index in range(len(peaks)))
    lines += [
        ".control",
        "pre_osdi kulta.osdi",
        "set filetype=binary",
        f"tran 5p {stop * 1e9:g}n 0 5p",
        f"write model.raw {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def model_delays(folder, peaks):
    """Delay of each model instance, None where its output never rises through zero."""
    vectors = rawfile.read(folder / "model.raw")
    time = vectors["time"]
    delays = []
    for index in range(len(peaks)):
        output = difference(vectors, f"outp{index}", f"outn{index}")
        try:
            delays.append(measure.first_rising(time, output, ECHO_START) - ECHO_START)
        except ValueError:
            delays.append(None)
    return delays


def walk_curve(delays):
    """Walk at each amplitude: delay less the midpoint of the spread, so that
    the largest walk is the walk bench's half spread."""
    values = [float(value) for value in delays]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("walk needs finite delays")
    reference = (max(values) + min(values)) / 2
    return [value - reference for value in values]


def walk_error(model, transistor):
    """Largest difference between two walk curves taken at the same amplitudes."""
    if len(model) != len(transistor) or not model:
        raise ValueError("walk curves differ in length")
    return max(abs(a - b) for a, b in zip(walk_curve(model), walk_curve(transistor)))


def compile_model(folder):
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "kulta.osdi")], capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        raise RuntimeError("openvaf failed on the model")
    print("compiled the model with openvaf")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    # transistor runs: characterisation, and at tt the walk bench's echoes
    jobs = {"characterisation": characterisation_deck(header, netlist)}
    if corner == "tt":
        jobs["walk"] = walk_deck(header, netlist)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            seconds = dict(zip(jobs, pool.map(lambda name: simulate(folder, name, jobs[name]), jobs)))
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1

    # fit and compile
    params = characterise(folder)
    (folder / "kulta_params.inc").write_text(parameter_file(params, corner))
    compile_model(folder)

    # model at 200 amplitudes and at the walk bench's own
    walk_peaks = [peak for _, peaks in echo.WALK_BANDS for peak in peaks]
    peaks = amplitudes() + walk_peaks
    try:
        model_seconds = simulate(folder, "model", model_deck(peaks))
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    delays = model_delays(folder, peaks)
    curve = delays[:200]
    with open(folder / "model_walk.csv", "w") as handle:
        handle.write("peak_ua,code,delay_ps\n")
        for peak, value in zip(peaks[:200], curve):
            handle.write(f"{peak:.6g},{band(peak)},{'' if value is None else f'{value * 1e12:.3f}'}\n")
    crossed = sum(value is not None for value in curve)

    if corner == "tt":
        transistor = dict(post.walk_delays(folder))
        model_walk = delays[200:]
        if any(value is None for value in model_walk):
            print("model gives no crossing at some walk amplitude", file=sys.stderr)
            return 1
        reference = [transistor[peak] for peak in walk_peaks]
        for peak, ours, theirs, ours_walk, theirs_walk in zip(walk_peaks, model_walk, reference,
                                                             walk_curve(model_walk), walk_curve(reference)):
            print(f"{peak} uA: model delay {ours * 1e12:.1f} ps, walk {ours_walk * 1e12:+.1f} ps; "
                  f"transistors {theirs * 1e12:.1f} ps, walk {theirs_walk * 1e12:+.1f} ps")
        print(f"model run {model_seconds:.1f} CPU s against {seconds['walk']:.1f} CPU s for the transistor walk")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model bench at {corner}: {children.ru_utime + children.ru_stime:.0f} CPU s in ngspice and openvaf, "
          f"{own.ru_utime + own.ru_stime:.0f} CPU s in the fit")
    print(f"amplitudes = {crossed}")
    if corner == "tt":
        print(f"walk_error_ps = {walk_error(model_walk, reference) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
