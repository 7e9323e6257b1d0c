"""Draw the model's walk curve from a model bench run."""

import argparse
import csv
import pathlib

from kulta import model


def read_curve(path):
    """Peaks, codes and delays in ps from the model bench's model_walk.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"no walk curve {path}: run the model bench first")
    peaks, codes, delays = [], [], []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if not row["delay_ps"]:
                continue
            peaks.append(float(row["peak_ua"]))
            codes.append(row["code"])
            delays.append(float(row["delay_ps"]))
    if not peaks:
        raise SystemExit(f"{path} holds no crossing")
    return peaks, codes, delays


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="model bench run folder, holding model_walk.csv")
    parser.add_argument("png")
    parser.add_argument("--corner", default="")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    peaks, codes, delays = read_curve(pathlib.Path(args.run) / "model_walk.csv")
    walk = [value * 1e12 for value in model.walk_curve([delay * 1e-12 for delay in delays])]
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for code, name in (("00", "gain 1"), ("01", "gain 1/4"), ("10", "gain 1/16")):
        chosen = [(peak, value) for peak, band, value in zip(peaks, codes, walk) if band == code]
        if chosen:
            axes.semilogx([peak for peak, _ in chosen], [value for _, value in chosen], ".", markersize=3, label=name)
    axes.set_xlabel("peak input current (uA)")
    axes.set_ylabel("walk (ps)")
    axes.set_title(f"KULTA model walk, {len(peaks)} amplitudes {args.corner}".rstrip())
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(args.png, dpi=120)
    print(f"wrote {args.png}: walk {min(walk):+.1f} to {max(walk):+.1f} ps")


if __name__ == "__main__":
    main()
