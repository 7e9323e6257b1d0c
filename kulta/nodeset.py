"""Write a corner's nodesets from the nominal operating point.

ngspice's wrnodev writes every node of the channel as an .ic line. This keeps
the circuit nodes whose names survive a new extraction (no piece of an
extracted net, no anonymous extracted net) and leaves out each HBT's
substrate node and its thermal node, then writes them as .nodeset lines.
With --thermal it keeps the thermal node of every unit that heats: at 85 C
Newton from the kit's initial junction voltages drives a self-heating HBT's
temperature to NaN unless that node is held.

    python3 -m kulta.nodeset OPERATING_POINT.ic OUT.inc --corner tt [--thermal]
"""
import argparse
import pathlib
import re

LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")


def stable(node, value, thermal=False):
    leaf = node.rsplit(".", 1)[-1]
    if "__" in node or leaf.startswith("net_") or leaf == "s1":
        return False
    if leaf == "t":
        return thermal and value != 0.0
    return True


def nodesets(lines, thermal=False):
    """(node, volts) of every stable node; an .ic line that does not parse is an error."""
    kept = []
    seen = 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = LINE.match(text)
        if not match:
            raise ValueError(f"line {number}: not an .ic line: {text!r}")
        seen += 1
        node, value = match.group(1), float(match.group(2))
        if stable(node, value, thermal):
            kept.append((node, value))
    if not kept:
        raise ValueError(f"no stable node among {seen} .ic lines")
    return kept


def write(kept, corner, out):
    lines = [f"* Nodesets at {corner}, written by kulta/nodeset.py (make nodesets)"]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in kept]
    pathlib.Path(out).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("operating_point")
    parser.add_argument("out")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--thermal", action="store_true", help="keep the thermal nodes of the units that heat")
    args = parser.parse_args()
    kept = nodesets(pathlib.Path(args.operating_point).read_text().splitlines(), args.thermal)
    write(kept, args.corner, args.out)
    print(f"{args.corner}: {len(kept)} nodesets written to {args.out}")


if __name__ == "__main__":
    main()
