"""Tabulate the run time of each bench from a signoff run's folders."""

import argparse
import pathlib


def run_seconds(folder):
    """Seconds from a run's command file to the last file it wrote."""
    starts = sorted(folder.glob("*.log.cmd"), key=lambda path: path.stat().st_mtime)
    if not starts:
        raise FileNotFoundError(f"no command file in {folder}")
    last = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return last - starts[0].stat().st_mtime


def bench_seconds(spec):
    spec = pathlib.Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"no bench folders under {spec}")
    table = {}
    for bench in benches:
        runs = [run for run in bench.iterdir() if run.is_dir()]
        table[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="*", default=["build/signoff/kulta/spec"])
    args = parser.parse_args()
    print("| Bench | Runs | Seconds |")
    print("|---|---|---|")
    total = 0.0
    for spec in args.spec:
        for bench, (runs, seconds) in bench_seconds(spec).items():
            print(f"| {bench} | {runs} | {seconds:.0f} |")
            total += seconds
    print(f"| total | | {total:.0f} |")


if __name__ == "__main__":
    main()
