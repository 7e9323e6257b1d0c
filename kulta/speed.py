"""Time one 80 ns whole-channel transient at tt on one ngspice thread.

The core is the drawn one: the quad as Magic extracts it and the TIA with
its fingers merged (`make extract` writes both into build/extracted); the
other blocks are their schematics. The options are the channel's.
"""

import pathlib
import re

from kulta import kit, spice

EXTRACTED = {"quad": "build/extracted/quad.spice", "tia": "build/extracted/tia_merged.spice"}

DECK = """* KULTA transient speed
.include header.lib
{cells}
.include cells/kulta.sp
.param amp=20u echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc
.options {options}
.save v(outp) v(outn)
.control
set num_threads=1
tran 20p 80n 0 100p
rusage all
.endc
.end
"""


def main():
    folder = kit.write_run_folder(pathlib.Path("build/speed"), "tt")
    print("running an 80 ns transient of the whole channel at tt, drawn core")
    try:
        cells = kit.cells(EXTRACTED)
    except FileNotFoundError as error:
        raise SystemExit(f"{error}: run make extract")
    log = spice.run(DECK.format(cells=cells, options=kit.spice_options()), folder, "speed")
    print(report(log))


def report(log):
    """Total, operating point and transient seconds from an ngspice log with rusage all."""
    figures = {}
    for key, pattern in (
        ("total", r"Total analysis time \(seconds\) = (\S+)"),
        ("transient", r"Transient analysis time = (\S+)"),
        ("points", r"Transient timepoints = (\d+)"),
        ("rejected", r"Rejected timepoints = (\d+)"),
    ):
        found = re.findall(pattern, log)
        if not found:
            raise SystemExit(f"ngspice printed no {key} in its resource usage")
        figures[key] = float(found[-1])
    operating_point = figures["total"] - figures["transient"]
    return (
        f"transient of 80 ns with its operating point: {figures['total']:.1f} s on one thread "
        f"(operating point {operating_point:.1f} s, transient {figures['transient']:.1f} s, "
        f"{figures['points']:.0f} time points, {figures['rejected']:.0f} rejected)"
    )


if __name__ == "__main__":
    main()
