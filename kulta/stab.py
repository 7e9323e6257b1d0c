"""Phase margins of the channel's feedback loops by Tian's method.

Each loop is opened at named device terminals inside its cell. The terminal
is renamed to a new node and a 0 V probe source joins it back, so the DC
point stays as it was. A differential loop is opened on both sides and
driven in antiphase.

An extracted cell names its devices anew and splits their fingers. There the
break is found by what the named schematic device connects: every device of
the same model on the same nets (drain and source either way round) has the
terminal on the probed net renamed.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from kulta import measure, rawfile

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Each loop: (figure, cell, [(instance, terminal index, sign)]). The named
# terminal is the input of the device that the loop drives; the node it sat on
# stays with the driving side.
LOOPS = {
    "bias_core": ("bias_pm_deg", "bias", [("xmcore_left", 2, 1)]),
    "bias_servo": ("bias_pm_deg", "bias", [("xmfollow", 2, 1)]),
    "tia_diff": ("tia_pm_deg", "tia", [("xmc1p", 3, 1), ("xmc1n", 3, -1)]),
    "tia_cmfb": ("cmfb_pm_deg", "tia", [("xmm1", 2, 1)]),
    "tia_offset": ("servo_pm_deg", "tia", [("xmtp", 2, 1)]),
    "post_feedback": ("post_pm_deg", "post", [("xrfp2", 1, 1), ("xrfn2", 1, -1)]),
    "post_offset": ("post_pm_deg", "disc", [("xmap", 2, 1)]),
}

HARNESS = """
.param amp=0 echo_start=5n gain1_code=0 gain0_code=0
.include {root}/benches/trim.inc
.include {root}/benches/channel.inc
.include {root}/benches/supplies.inc
.include {root}/benches/nodeset.inc
"""


def schematic_device(cell, instance):
    """The nets and model of a named device in the cell's schematic."""
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance:
            nets = [field for field in fields[1:] if "=" not in field]
            return [net.lower() for net in nets[:-1]], nets[-1].lower()
    raise ValueError(f"cells/{cell}.sp has no device {instance}")


def same_device(fields, nets, model):
    """Whether an extracted line is a finger of the schematic device (MOS
    drain and source either way round, other devices terminal by terminal)."""
    words = [field.lower() for field in fields[1:] if "=" not in field]
    if len(words) != len(nets) + 1 or words[-1] != model:
        return False
    found = words[:-1]
    if found == nets:
        return True
    return "mos" in model and len(nets) == 4 and [found[2], found[1], found[0], found[3]] == nets


def cell_lines(lines, cell):
    """Indices of the lines inside the cell's subckt."""
    inside = False
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == cell
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            yield index


def open_loops(netlist, loops):
    """Rename each probed terminal in the cell netlist; return new text and probes."""
    lines = netlist.splitlines()
    probes = {}
    for figure, (_, cell, breaks) in loops.items():
        inside = list(cell_lines(lines, cell))
        for number, (instance, terminal, sign) in enumerate(breaks):
            opened = f"tian_{figure}_{number}"
            named = [index for index in inside if lines[index].split()[0].lower() == instance]
            if named:
                fields = lines[named[0]].split()
                node = fields[terminal]
                fields[terminal] = opened
                lines[named[0]] = " ".join(fields)
            else:
                nets, model = schematic_device(cell, instance)
                probed = nets[terminal - 1]
                fingers = [index for index in inside if same_device(lines[index].split(), nets, model)]
                if not fingers:
                    raise ValueError(f"{figure}: no device {instance} or any finger of it in cell {cell}")
                for index in fingers:
                    fields = lines[index].split()
                    position = [field.lower() for field in fields].index(probed)
                    node = fields[position]
                    fields[position] = opened
                    lines[index] = " ".join(fields)
            probes.setdefault(figure, []).append((cell, node, opened, sign))
    return "\n".join(lines) + "\n", probes


def hierarchical(cell, node):
    """Name a node of a leaf cell as seen from the bench."""
    instance = {"bias": "xbias", "quad": "xquad", "tia": "xtia", "post": "xpost", "disc": "xdisc", "arm": "xarm"}[cell]
    ports = PORTS[cell]
    if node.upper() in ports:
        top = TOP_NETS[cell][ports.index(node.upper())]
        return top if top in ("0",) else f"xk.{top.lower()}"
    return f"xk.{instance}.{node.lower()}"


PORTS = {}
TOP_NETS = {}


def read_ports():
    text = (ROOT / "cells" / "kulta.sp").read_text()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and len(fields) > 2:
            TOP_NETS[fields[-1].lower()] = ["0" if field.upper() == "VSS" else field for field in fields[1:-1]]
    for cell in TOP_NETS:
        source = (ROOT / "cells" / f"{cell}.sp").read_text()
        match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", source, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ValueError(f"cells/{cell}.sp has no subckt {cell}")
        PORTS[cell] = [port.upper() for port in match.group(1).split()]


def deck(header, netlist, probes, loop):
    """One deck for one loop: both Tian runs, with a reset between them."""
    lines = [f"* KULTA loop gain {loop}", f".include {header}", netlist, f".include {ROOT}/cells/kulta.sp"]
    lines.append(HARNESS.format(root=ROOT))
    for figure, items in probes.items():
        for number, (cell, node, opened, _) in enumerate(items):
            driver = hierarchical(cell, node)
            load = f"xk.x{cell}.{opened}"
            lines.append(f"vt_{figure}_{number} {load} {driver} dc 0 ac 0")
            lines.append(f"it_{figure}_{number} 0 {load} dc 0 ac 0")
    lines.append(".control")
    lines.append("set filetype=binary")
    # Take the ss_cold nodesets below 0 C; each run below resets
    lines += ["if $temp < 0", "alterparam nodeset_cold = 1", "end"]
    items = probes[loop]
    for mode, source in (("v", "vt"), ("i", "it")):
        # A reset before each run: after a ramped operating point the next
        # analysis would keep the supplies at their ramp's start.
        lines.append("reset")
        for number, (_, _, _, sign) in enumerate(items):
            phase = 0 if sign > 0 else 180
            lines.append(f"alter @{source}_{loop}_{number}[acmag] = 1")
            lines.append(f"alter @{source}_{loop}_{number}[acphase] = {phase}")
        lines.append("ac dec 20 10 10g")
        vectors = []
        for number, (cell, _, opened, _) in enumerate(items):
            vectors += [f"v(xk.x{cell}.{opened})", f"i(vt_{loop}_{number})"]
        lines.append(f"write tian_{loop}_{mode}.raw " + " ".join(vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name):
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {name}.sp, see {name}.log")
    print(f"{name}: done")


def loop_gain(folder, figure, items):
    runs = []
    for mode in ("v", "i"):
        vectors = rawfile.read(folder / f"tian_{figure}_{mode}.raw")
        frequency = vectors["frequency"].real
        voltage = sum(sign * vectors[f"v(xk.x{cell}.{opened})"] for cell, _, opened, sign in items) / len(items)
        current = sum(sign * vectors[f"i(vt_{figure}_{number})"] for number, (_, _, _, sign) in enumerate(items)) / len(items)
        runs.append((voltage, current))
    return frequency, measure.tian_loop_gain(*runs)


def attempt(folder, name):
    try:
        simulate(folder, name)
    except RuntimeError as error:
        return str(error)
    return None


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    read_ports()
    opened, probes = open_loops(netlist, LOOPS)
    names = []
    for loop in probes:
        name = f"stab_{loop}"
        (folder / f"{name}.sp").write_text(deck(header, opened, probes, loop))
        names.append(name)
    print(f"running {len(names)} loops")
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        failures = [error for error in pool.map(lambda name: attempt(folder, name), names) if error]
    if failures:
        for error in failures:
            print(error, file=sys.stderr)
        return 1
    margins = {}
    for loop, items in probes.items():
        figure = LOOPS[loop][0]
        frequency, gain = loop_gain(folder, loop, items)
        if np.all(np.abs(gain) < 1):
            print(f"{loop}: loop gain stays below unity (largest {np.abs(gain).max():.3g}), no crossover")
            margins.setdefault(figure, [])
            continue
        margin, unity = measure.phase_margin(frequency, gain)
        print(f"{loop}: phase margin {margin:.1f} deg at {unity / 1e6:.4g} MHz, loop gain {abs(gain[0]):.3g} at {frequency[0]:g} Hz")
        margins.setdefault(figure, []).append(margin)
    for figure, values in margins.items():
        if not values:
            print(f"{figure}: no loop of this figure crosses unity", file=sys.stderr)
            return 1
        print(f"{figure} = {min(values):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
