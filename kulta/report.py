"""Write the results table of the README from a signoff run's values."""

import argparse
import csv
import datetime
import pathlib
import tomllib

from kulta import kit

START = "<!-- results: written by `make report` (kulta/report.py) -->"
END = "<!-- end of results -->"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def locked_rows():
    with open(kit.LIMITS, "rb") as handle:
        return tomllib.load(handle)["spec"]


def project_rows():
    with open(kit.ROOT / "signoff" / "kulta.toml", "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def rows():
    return locked_rows() + project_rows()


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def worst(row, records):
    """The record nearest its limit: the largest under a maximum, else the smallest."""
    key = lambda record: float(record["value"])
    return max(records, key=key) if row.get("max") is not None or row.get("min") is None else min(records, key=key)


def corner_of(record):
    # "tt", "tt sample 3" or "tt, sigma of 20 samples"
    return record["where"].split()[0].rstrip(",")


def by_corner(values):
    """Records grouped as {row: {corner: [record, ...]}}."""
    found = {}
    for record in values:
        found.setdefault(record["row"], {}).setdefault(corner_of(record), []).append(record)
    return found


def table(values, command, date):
    found = by_corner(values)
    lines = [
        START,
        f"Run: `{command}` on {date}, with the quad and the TIA extracted from their layouts and the other blocks as schematics. Where a row has several samples at a corner, the cell holds the worst. A blank cell was not measured at that corner.",
        "",
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
    ]
    for row in rows():
        cells = []
        for corner in CORNERS:
            records = found.get(row["name"], {}).get(corner)
            cells.append(f"{float(worst(row, records)['value']):.4g}" if records else "")
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    lines.append(END)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/kulta/spec/values.csv")
    parser.add_argument("--command", default="signoff run signoff/kulta.toml")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args()
    values_path = pathlib.Path(args.values)
    if not values_path.is_file():
        raise SystemExit(f"no values file {values_path}: run signoff first")
    with open(values_path, newline="") as handle:
        values = list(csv.DictReader(handle))
    date = datetime.date.fromtimestamp(values_path.stat().st_mtime).isoformat()
    readme = pathlib.Path(args.readme)
    text = readme.read_text()
    if START not in text or END not in text:
        raise SystemExit(f"{readme} has no results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + table(values, args.command, date) + tail)
    print(f"wrote the results table of {readme} from {values_path}")


if __name__ == "__main__":
    main()
