"""Split the channel's delay spread under mismatch by block.

The mc bench runs first with mismatch everywhere. Each of its sample decks
then runs again, with the same seed, once per block, with mm_ok=0 on every
device outside that block. A device with mm_ok=0 draws no number, so a
block's draws in these runs are not the ones it got in the full run: each
block's sigma estimates its own share from the same seeds, and the shares
add in power only roughly.
"""

import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess

import numpy as np

from kulta import kit, post, rawfile

CONFIG = "signoff/kulta.toml"
BLOCKS = {
    "bias": ("bias", "bias_level_shift", "bias_inverter", "bias_nand"),
    "quad": ("quad",),
    "tia": ("tia",),
    "post": ("post",),
    "disc": ("disc",),
    "arm": ("arm",),
}
DEVICES = {"npn13g2", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "rhigh", "cap_cmim"}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def block_only(text, block):
    """The cells with mismatch switched off in every device outside block.
    A block written as NAME:MODEL,MODEL keeps mismatch in those models of
    NAME only."""
    name, _, models = block.partition(":")
    keep = BLOCKS[name]
    chosen = {model.lower() for model in models.split(",")} if models else DEVICES
    lines, current, switched = [], None, 0
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            current = match.group(1).lower()
        elif line.lower().startswith(".ends"):
            current = None
        fields = line.split()
        model_names = [field.lower() for field in fields[1:] if field.lower() in DEVICES]
        if (current is not None and fields and fields[0][0] in "xX" and model_names
                and (current not in keep or model_names[0] not in chosen)):
            model = next(index for index, field in enumerate(fields) if field.lower() in DEVICES)
            fields.insert(model + 1, "mm_ok=0")
            line = " ".join(fields)
            switched += 1
        lines.append(line)
    if switched == 0:
        raise ValueError(f"no device outside {block} found to switch off")
    return "\n".join(lines) + "\n", switched


def run_sample(source, target, block):
    """Rerun one sample deck with mismatch in one block only; return its delay in ps."""
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(source / "run.sp", target / "run.sp")
    (target / ".spiceinit").write_text(kit.SPICEINIT.format(models=kit.models_dir(), root=kit.ROOT))
    cells, _ = block_only((source / "cells.spice").read_text(), block)
    (target / "cells.spice").write_text(cells)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    (target / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {target}, see run.log")
    return post.delay(target, "mc.raw") * 1e12


def full_run(corner, samples, out, jobs, reuse):
    folder = out / "all"
    if not reuse:
        # A missed row makes signoff exit 1; the sample folders are still complete
        print(f"mc at {corner} with mismatch everywhere, {samples} samples", flush=True)
        subprocess.run(["signoff", "sim", CONFIG, "mc", "--corner", corner, "--samples", str(samples),
                        "-j", str(jobs), "--out", str(folder)], cwd=kit.ROOT)
    decks = sorted((folder / "spec" / "mc").glob(f"{corner}_sample_*"),
                   key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(decks) != samples:
        raise SystemExit(f"expected {samples} sample folders in {folder}, found {len(decks)}")
    delays = [post.delay(deck, "mc.raw") * 1e12 for deck in decks]
    return decks, delays


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--blocks", nargs="*", default=list(BLOCKS))
    parser.add_argument("--out", default="build/split")
    parser.add_argument("--reuse", action="store_true", help="take the full run from an earlier split in --out")
    args = parser.parse_args()
    out = kit.ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    decks, delays = full_run(args.corner, args.samples, out, args.jobs, args.reuse)
    results = {"all": delays}

    # Rerun every sample deck with one block's mismatch
    jobs = [(block, deck) for block in args.blocks for deck in decks]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_sample, deck, out / block / deck.name, block): (block, deck) for block, deck in jobs}
        for future in concurrent.futures.as_completed(futures):
            block, deck = futures[future]
            value = future.result()
            results.setdefault(block, {})[deck.name] = value
            print(f"{block} {deck.name}: {value:.2f} ps", flush=True)

    lines = [f"| Mismatch in | Samples | Sigma (ps) | Spread (ps) |", "|---|---|---|---|"]
    for block in ["all"] + args.blocks:
        values = results[block] if block == "all" else [results[block][deck.name] for deck in decks]
        values = np.array(values)
        lines.append(f"| {block} | {len(values)} | {values.std(ddof=1):.2f} | {values.max() - values.min():.2f} |")
    table = "\n".join(lines) + "\n"
    (out / "table.md").write_text(table)
    print(table)
    print(f"wrote {out / 'table.md'}")


if __name__ == "__main__":
    main()
