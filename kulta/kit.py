"""Corner headers for plain ngspice runs outside signoff."""

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kulta.limits.toml"

MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi {models}/../osdi/psp103.osdi
osdi {models}/../osdi/psp103_nqs.osdi
osdi {models}/../osdi/r3_cmc.osdi
osdi {models}/../osdi/mosvar.osdi
setcs sourcepath = ( $sourcepath {root} )
optran 1 1 1 10n 40u 10u
"""


def models_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise RuntimeError(f"no ngspice models under {path}")
    return path


def corners():
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {corner["name"]: corner for corner in data["corner"]}


def header(name, mismatch=False):
    corner = corners()[name]
    models = models_dir()
    suffix = "_mismatch" if mismatch else ""
    res = {"tt": "typ"}.get(corner["process"], corner.get("res", "typ"))
    cap = {"tt": "typ"}.get(corner["process"], corner.get("cap", "typ"))
    hbt = {"tt": "typ"}.get(corner["process"], corner.get("hbt", "typ"))
    lines = [
        f".lib {models}/cornerMOSlv.lib {MOS[corner['process']]}{suffix}",
        f".lib {models}/cornerMOShv.lib {MOS[corner['process']]}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def cells(netlists=None):
    """The leaf cells as the signoff configuration lists them, in one netlist.
    netlists maps a cell to another netlist file (an extraction) to use in
    place of its schematic."""
    with open(ROOT / "signoff" / "kulta.toml", "rb") as handle:
        library = tomllib.load(handle)["library"]
    parts = []
    for cell in library["cells"]:
        path = ROOT / (netlists or {}).get(cell, library["schematic"].format(cell=cell))
        if not path.is_file():
            raise FileNotFoundError(f"cell {cell} has no netlist {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def spice_options():
    """The channel's ngspice options from its signoff configuration."""
    with open(ROOT / "signoff" / "kulta.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def write_run_folder(folder, name, mismatch=False):
    """Write header.lib and .spiceinit for ngspice runs at one corner."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.lib").write_text(header(name, mismatch))
    (folder / ".spiceinit").write_text(SPICEINIT.format(models=models_dir(), root=ROOT))
    return folder


if __name__ == "__main__":
    import sys

    for corner_name in corners():
        target = write_run_folder(pathlib.Path(sys.argv[1]) / corner_name, corner_name)
        print(f"wrote {target}/header.lib")
