"""Find the WALK code that gives the least walk at typical."""

import argparse
import concurrent.futures
import datetime
import pathlib

from kulta import kit, measure, post, spice

CODES = range(8)
TRIM = kit.ROOT / "benches" / "trim.inc"


def code_params(code):
    return f".param walk2_code={code >> 2 & 1} walk1_code={code >> 1 & 1} walk0_code={code & 1}"


def run_code(code, out, evaluate_only=False):
    folder = out / f"walk{code}"
    if not evaluate_only:
        kit.write_run_folder(folder, "tt")
        deck = (kit.ROOT / "benches" / "walk.sp").read_text()
        title, body = deck.split("\n", 1)
        body = body.replace(".include benches/trim.inc", code_params(code))
        text = "\n".join([title, ".include header.lib", kit.cells(), body])
        print(f"walk code {code}: running")
        try:
            spice.run(text, folder, "walk", timeout=3600)
        except RuntimeError as error:
            print(f"walk code {code}: {error}")
            return code, None
    try:
        walk = measure.half_spread(value for _, value in post.walk_delays(folder)) * 1e12
    except (FileNotFoundError, ValueError) as error:
        print(f"walk code {code}: no walk figure, {error}")
        return code, None
    print(f"walk code {code}: walk {walk:.1f} ps")
    return code, walk


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/trim")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--evaluate", action="store_true", help="read the runs already in --out")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(lambda code: run_code(code, out, args.evaluate), CODES))
    measured = {code: walk for code, walk in results.items() if walk is not None}
    if not measured:
        raise SystemExit("no WALK code gave a walk figure")
    best = min(measured, key=measured.get)
    summary = ", ".join(f"{code} {results[code]:.1f}" if results[code] is not None else f"{code} failed" for code in CODES)
    lines = [
        "* WALK code for every corner, written by `make trim` (kulta/trim.py) from the walk bench at tt, every block as its schematic",
        f"* run {datetime.date.today().isoformat()}: walk in ps by code: {summary}",
        code_params(best),
        "",
    ]
    TRIM.write_text("\n".join(lines))
    print(f"WALK code {best} gives {measured[best]:.1f} ps; wrote {TRIM}")


if __name__ == "__main__":
    main()
