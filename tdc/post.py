import argparse
import os
import sys
from pathlib import Path

from tdc import measure


def log_values():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is unset, so there is no run to read")
    return measure.read_values((Path(folder) / "run.log").read_text(errors="replace"))


def dnl(values):
    times = [measure.need(values, f"arrival{k}") for k in range(measure.FULL_SCALE + 2)]
    return {"dnl_lsb": measure.dnl(times), "mean_tap_ps": measure.mean_tap_delay(times) * 1e12}


FIGURES = {"dnl": dnl}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.post")
    parser.add_argument("figure", choices=sorted(FIGURES))
    args = parser.parse_args(argv)
    try:
        figures = FIGURES[args.figure](log_values())
    except (measure.MeasureError, OSError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
