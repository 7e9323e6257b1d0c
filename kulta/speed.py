"""Time one 80 ns whole-channel transient at tt on one ngspice thread.

The core is the drawn one: the quad as Magic extracts it and the TIA with
its fingers merged (`make extract` writes both into build/extracted); the
other blocks are their schematics. The options are the channel's.
"""

import pathlib
import re
import tomllib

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
.options {options}
.save v(outp) v(outn)
.control
set num_threads=1
tran 20p 80n 0 100p
rusage time
.endc
.end
"""


def core_cells():
    """Schematics of the other blocks, and the extracted quad and TIA."""
    with open(kit.ROOT / "signoff" / "kulta.toml", "rb") as handle:
        config = tomllib.load(handle)
    parts = []
    for cell in config["library"]["cells"]:
        path = kit.ROOT / (EXTRACTED.get(cell) or config["library"]["schematic"].format(cell=cell))
        if not path.is_file():
            raise SystemExit(f"cell {cell} has no netlist {path}: run make extract")
        parts.append(path.read_text())
    return "\n".join(parts), config["spice"]["options"]


def main():
    folder = kit.write_run_folder(pathlib.Path("build/speed"), "tt")
    print("running an 80 ns transient of the whole channel at tt, drawn core")
    cells, options = core_cells()
    log = spice.run(DECK.format(cells=cells, options=options), folder, "speed")
    times = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    if not times:
        raise SystemExit("ngspice printed no analysis time")
    print(f"transient of 80 ns with its operating point: {float(times[-1]):.1f} s on one thread")


if __name__ == "__main__":
    main()
