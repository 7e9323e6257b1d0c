"""Run each block's shortest bench at the crossed corners."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import tomllib

from kulta import kit

CONFIG = "signoff/crossed/kulta.toml"
# bias, quad, tia, post with disc and arm, and the loops
BENCHES = ["startup", "headroom", "ac", "pulse", "stab"]
ROW = re.compile(r"^row (\S+), (.*)$")


def crossed_corners():
    with open(kit.ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run(bench, corner, out):
    log = out / f"{bench}_{corner}.log"
    print(f"{bench} at {corner}: running", flush=True)
    result = subprocess.run(
        # One run folder per job: runs of one bench at several corners side by
        # side would otherwise share and empty the same folder.
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out / f"{bench}_{corner}"), "-j", "1"],
        cwd=kit.ROOT,
        capture_output=True,
        text=True,
    )
    log.write_text(result.stdout + result.stderr)
    rows = [match.groups() for match in map(ROW.match, result.stdout.splitlines()) if match]
    missed = any(not verdict.startswith("met") for _, verdict in rows)
    if not rows or (result.returncode != 0 and not missed):
        rows.append(("run", f"failed with exit {result.returncode}, see {log}"))
    for name, verdict in rows:
        print(f"{bench} at {corner}: {name}, {verdict}", flush=True)
    return bench, corner, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossed")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", nargs="*", help="default: the corners that only the crossed configuration has")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    corners = args.corners or [name for name in crossed_corners() if name not in kit.corners()]
    jobs = [(bench, corner) for corner in corners for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, out), jobs))
    lines = ["| Bench | Corner | Row | Result |", "|---|---|---|---|"]
    for bench, corner, rows in results:
        for name, verdict in rows:
            lines.append(f"| {bench} | {corner} | {name} | {verdict} |")
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'table.md'}")


if __name__ == "__main__":
    main()
