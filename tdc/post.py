import argparse
import math
import os
import sys
from pathlib import Path

from tdc import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is unset, so there is no run to read")
    return Path(folder)


def log_values():
    return measure.read_values((run_folder() / "run.log").read_text(errors="replace"))


def dnl(args):
    values = log_values()
    times = [measure.need(values, f"arrival{k}") for k in range(measure.FULL_SCALE + 2)]
    return {"dnl_lsb": measure.dnl(times), "mean_tap_ps": measure.mean_tap_delay(times) * 1e12}


def drift(args):
    """LSB at each temperature of the run from its tap arrivals, printed once per temperature in run order."""
    values = log_values()
    temperatures = values.get("temp_c", [])
    arrivals = [values.get(f"arrival{k}", []) for k in range(measure.FULL_SCALE + 2)]
    if len(temperatures) < 2 or any(len(times) != len(temperatures) for times in arrivals):
        raise measure.MeasureError(f"{len(temperatures)} temperatures, and arrivals that do not pair with them")
    lsb = {temperature: measure.mean_tap_delay([times[n] for times in arrivals]) for n, temperature in enumerate(temperatures)}
    figures = {f"lsb_ps_at_{temperature:g}".replace("-", "m"): value * 1e12 for temperature, value in lsb.items()}
    return figures | {"lsb_drift_pct": measure.drift_pct(lsb)}


def wake(args):
    """Wake time of ITOTAL from the deck's table of time, ITOTAL and I1; a core under either floor never woke."""
    if None in (args.release, args.floor_total, args.floor_reference):
        raise measure.MeasureError("wake needs --release, --floor-total and --floor-reference")
    times, total, _, reference = wake_table(run_folder() / "wake.txt")
    settled_reference = reference[-1]
    floor = args.floor_total if abs(settled_reference) >= args.floor_reference else float("inf")
    return {"wake_ns": measure.wake_time(times, total, args.release, floor) * 1e9,
            "itotal_ua": total[-1] * 1e6, "i1_ua": settled_reference * 1e6}


def wake_table(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 4 for row in rows):
        raise measure.MeasureError(f"{path} is not a table of two vectors")
    return list(zip(*[[float(word) for word in row] for row in rows]))


BOLTZMANN = 1.380649e-23
LINE_STAGES = measure.FULL_SCALE + 1


def jitter(args):
    """Single-shot jitter from the .noise spectra of one held stage and of ITOTAL, at the run's corner.

    The stage's output noise counts from 1/(2 pi t_d) up, because below that the held stage shows its DC gain, which
    a switching stage never builds up within one edge. ITOTAL's noise counts up to 1/(2 T), the noise bandwidth of
    the full-scale conversion time T, because faster noise averages out along the line.
    """
    values = log_values()
    folder = run_folder()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    resistor_noise = math.sqrt(4 * BOLTZMANN * kelvin * measure.need(values, "unit_ohm"))
    poly_ratio = measure.need(values, "unit_noise") / resistor_noise
    if not 0.8 <= poly_ratio <= 1.25:
        raise measure.MeasureError(f"poly resistor noise is {poly_ratio:.3g} of 4kTR, so .noise is not to be trusted")

    delay = measure.need(values, "stage_delay_s")
    slew = measure.need(values, "slew_v_per_s")
    current = measure.need(values, "itotal_a")
    if min(delay, slew, current) <= 0:
        raise measure.MeasureError("stage delay, slew and ITOTAL must be positive")

    frequencies, density = noise_table(folder / "stage_noise.txt")
    stage_noise = measure.band_rms(frequencies, density, 1 / (2 * math.pi * delay), frequencies[-1])
    stage_jitter = stage_noise / slew

    frequencies, density = noise_table(folder / "itotal_noise.txt")
    bias_high = 1 / (2 * LINE_STAGES * delay)
    relative = measure.band_rms(frequencies, density, frequencies[0], bias_high) / current

    total, own, bias = measure.line_jitter(LINE_STAGES, stage_jitter, delay, relative)
    return {"jitter_stage_fs": stage_jitter * 1e15, "jitter_fullscale_ps": total * 1e12,
            "jitter_stages_ps": own * 1e12, "jitter_bias_ps": bias * 1e12,
            "stage_noise_mv": stage_noise * 1e3, "itotal_noise_ppm": relative * 1e6,
            "stage_delay_ps": delay * 1e12, "bias_band_mhz": bias_high * 1e-6, "poly_noise_ratio": poly_ratio}


def noise_table(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 for row in rows):
        raise measure.MeasureError(f"{path} is not a table of frequency and noise density")
    frequencies, density = zip(*[[float(word) for word in row] for row in rows])
    return list(frequencies), list(density)


FIGURES = {"dnl": dnl, "drift": drift, "jitter": jitter, "wake": wake}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.post")
    parser.add_argument("figure", choices=sorted(FIGURES))
    parser.add_argument("--release", type=float, help="wake: PD release time, s")
    parser.add_argument("--floor-total", type=float, help="wake: least settled ITOTAL of a live core, A")
    parser.add_argument("--floor-reference", type=float, help="wake: least settled I1 of a live core, A")
    args = parser.parse_args(argv)
    try:
        figures = FIGURES[args.figure](args)
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
