"""Write a corner's nodesets from the nominal operating point.

ngspice's wrnodev writes every node of the channel as an .ic line. This keeps
the circuit nodes whose names survive a new extraction (no piece of an
extracted net, no anonymous extracted net) and leaves out each HBT's
substrate and thermal nodes, then writes them as .nodeset lines.

    python3 -m kulta.nodeset OPERATING_POINT.ic OUT.inc --corner tt
"""
import argparse
import pathlib
import re

LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")


def stable(node):
    leaf = node.rsplit(".", 1)[-1]
    if "__" in node or leaf.startswith("net_"):
        return False
    return leaf not in ("s1", "t")


def nodesets(lines):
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
        if stable(node):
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
    args = parser.parse_args()
    kept = nodesets(pathlib.Path(args.operating_point).read_text().splitlines())
    write(kept, args.corner, args.out)
    print(f"{args.corner}: {len(kept)} nodesets written to {args.out}")


if __name__ == "__main__":
    main()
