import argparse
import csv
import sys
from pathlib import Path

from tdc import measure


def read(path, column="code"):
    intervals, codes = [], []
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            intervals.append(float(row["interval_ps"]) * 1e-12)
            codes.append(int(row[column]) if row[column] != "" else None)
    return intervals, codes


def show(intervals, codes):
    step = intervals[1] - intervals[0]
    figures = measure.sweep_figures(intervals, codes, step)
    lsb = figures["lsb_ps"] * 1e-12
    print(f"{'interval ps':>12} {'LSB':>7} {'code':>5} {'ideal':>6}")
    for interval, code in zip(intervals, codes):
        ideal = min(max(int(interval // lsb), 0), measure.FULL_SCALE)
        print(f"{interval * 1e12:12.1f} {interval / lsb:7.2f} {'-' if code is None else code:>5} {ideal:6d}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def plot(intervals, codes, title, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    step = intervals[1] - intervals[0]
    lsb = measure.sweep_figures(intervals, codes, step)["lsb_ps"] * 1e-12
    shown = [(interval * 1e9, code) for interval, code in zip(intervals, codes) if code is not None]
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.step([x for x, _ in shown], [y for _, y in shown], where="post", label="transistors")
    ideal = [min(max(int(interval // lsb), 0), measure.FULL_SCALE) for interval in intervals]
    axes.step([interval * 1e9 for interval in intervals], ideal, where="post", linestyle="--", label="ideal at fitted LSB")
    axes.set_xlabel("START to STOP interval (ns)")
    axes.set_ylabel("code")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.transfer")
    parser.add_argument("csv", help="sweep.csv of a sweep run")
    parser.add_argument("--plot", help="write a PNG here")
    parser.add_argument("--title", default="Code transfer")
    args = parser.parse_args(argv)
    try:
        intervals, codes = read(args.csv)
        show(intervals, codes)
        if args.plot:
            plot(intervals, codes, args.title, args.plot)
    except (OSError, KeyError, ValueError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
