import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from tdc import measure

LIMITS = "signoff/ulltick.limits.toml"
ROW = "lsb_drift"
RUN_NAME = re.compile(r"^(?P<corner>.+?)(?:_vdd_(?P<vdd>\d+(?:\.\d+)?))?(?:_sample_(?P<sample>\d+))?$")


def drift_limit(path=LIMITS, row=ROW):
    """Largest drift in percent that the specification's row allows."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"limits {path}: {error}") from error
    for spec in rows:
        if spec.get("name") == row:
            if "max" not in spec:
                raise measure.MeasureError(f"row {row} of {path} has no max")
            return float(spec["max"])
    raise measure.MeasureError(f"no row {row} in {path}")


# RUN FOLDERS

def drift_runs(out):
    """{(corner, vdd or None, sample or None): folder} of the drift bench's runs under a signoff --out folder."""
    bench = Path(out) / "spec" / "drift"
    if not bench.is_dir():
        raise measure.MeasureError(f"{bench} does not exist, so no drift run was made there")
    runs = {}
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        match = RUN_NAME.match(folder.name)
        vdd = float(match["vdd"]) if match["vdd"] else None
        sample = int(match["sample"]) if match["sample"] else None
        runs[(match["corner"], vdd, sample)] = folder
    return runs


def run_figures(folder):
    """(drift in percent, LSB at 27 C in ps) that the drift post printed in a run folder, or None where it printed none."""
    if folder is None:
        return None
    try:
        values = measure.read_values((Path(folder) / "post.log").read_text(errors="replace"))
        drift = measure.need(values, "lsb_drift_pct")
        lsb = measure.need(values, "lsb_ps_at_27")
    except (OSError, measure.MeasureError):
        return None
    if not (math.isfinite(drift) and math.isfinite(lsb)) or drift < 0 or lsb <= 0:
        return None
    return drift, lsb


def status(figures, limit):
    if figures is None:
        return "no figure"
    return "met" if figures[0] <= limit else "missed"


# CROSSINGS

def crossing_rows(out, corners, supplies, limit):
    """One row (corner, supply, figures, status) for each corner and supply asked for, in that order."""
    runs = drift_runs(out)
    rows = []
    for corner in corners:
        for supply in supplies:
            folders = [folder for (name, vdd, sample), folder in runs.items()
                       if name == corner and sample is None and vdd is not None and math.isclose(vdd, supply)]
            figures = run_figures(folders[0]) if len(folders) == 1 else None
            rows.append((corner, supply, figures, status(figures, limit)))
    return rows


def print_crossings(rows, limit):
    print(f"{'crossing':<20} {'supply V':>8} {'drift %':>8} {'LSB 27 C ps':>12}  against {limit:g} %")
    for corner, supply, figures, verdict in rows:
        drift, lsb = ("-", "-") if figures is None else (f"{figures[0]:.2f}", f"{figures[1]:.1f}")
        print(f"{corner:<20} {supply:>8g} {drift:>8} {lsb:>12}  {verdict}")
    met = sum(verdict == "met" for *_, verdict in rows)
    print(f"{met} of {len(rows)} met")


# MISMATCH SAMPLES

def sample_rows(out, samples, limit):
    """One row (sample, figures, status) for each sample run found, sorted by sample."""
    runs = {sample: folder for (_, _, sample), folder in drift_runs(out).items() if sample is not None}
    if len(runs) > samples:
        raise measure.MeasureError(f"{len(runs)} sample runs, more than the {samples} expected")
    rows = []
    for sample in sorted(runs):
        figures = run_figures(runs[sample])
        rows.append((sample, figures, status(figures, limit)))
    return rows


def sample_statistics(drifts, limit):
    """Spread, mean, sigma and mean + 3 sigma of the drifts, one entry per sample asked for and None where it gave no figure.

    Every sample without a figure counts as a miss.
    """
    found = [drift for drift in drifts if drift is not None]
    if len(found) < 2:
        raise measure.MeasureError(f"only {len(found)} of {len(drifts)} samples gave a figure, so no sigma")
    if not all(math.isfinite(drift) for drift in found):
        raise measure.MeasureError("a drift sample is not finite")
    mean = statistics.fmean(found)
    sigma = statistics.stdev(found)
    above = sum(drift > limit for drift in found)
    return {
        "samples": len(drifts),
        "with_figure": len(found),
        "least_pct": min(found),
        "greatest_pct": max(found),
        "mean_pct": mean,
        "sigma_pct": sigma,
        "mean_3sigma_pct": mean + 3 * sigma,
        "above_limit": above,
        "misses": above + len(drifts) - len(found),
    }


def print_samples(rows, limit):
    print(f"{'sample':>10} {'drift %':>8} {'LSB 27 C ps':>12}  against {limit:g} %")
    for sample, run, verdict in rows:
        drift, lsb = ("-", "-") if run is None else (f"{run[0]:.2f}", f"{run[1]:.1f}")
        print(f"{sample:>10} {drift:>8} {lsb:>12}  {verdict}")


def print_statistics(figures, limit):
    print(f"drift spread {figures['least_pct']:.2f} to {figures['greatest_pct']:.2f} %, "
          f"mean {figures['mean_pct']:.2f} %, sigma {figures['sigma_pct']:.3f} %, "
          f"mean + 3 sigma {figures['mean_3sigma_pct']:.2f} %")
    print(f"{figures['misses']} of {figures['samples']} samples missed: {figures['above_limit']} above {limit:g} %, "
          f"{figures['samples'] - figures['with_figure']} with no figure")


# COMMAND

def numbers(text):
    try:
        return [float(word) for word in text.split(",") if word]
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.crossings")
    parser.add_argument("out", help="the --out folder of a signoff sim of the drift bench")
    parser.add_argument("--corners", type=lambda text: [word for word in text.split(",") if word],
                        help="crossings: corners of the run, with commas between them")
    parser.add_argument("--supplies", type=numbers, help="crossings: supplies of the run in V, with commas between them")
    parser.add_argument("--samples", type=int, help="mismatch: samples asked of the run")
    parser.add_argument("--limits", default=LIMITS, help="the locked limits, for the drift row's max")
    args = parser.parse_args(argv)
    if (args.samples is None) == (args.corners is None):
        parser.error("give either --corners and --supplies, or --samples")
    try:
        limit = drift_limit(args.limits)
        if args.samples is not None:
            rows = sample_rows(args.out, args.samples, limit)
            print_samples(rows, limit)
            drifts = [None if run is None else run[0] for _, run, _ in rows]
            drifts += [None] * (args.samples - len(rows))
            figures = sample_statistics(drifts, limit)
            print_statistics(figures, limit)
            return 1 if figures["with_figure"] < args.samples else 0
        if not args.corners or not args.supplies:
            raise measure.MeasureError("crossings need --corners and --supplies")
        rows = crossing_rows(args.out, args.corners, args.supplies, limit)
        print_crossings(rows, limit)
        return 1 if any(verdict == "no figure" for *_, verdict in rows) else 0
    except measure.MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
