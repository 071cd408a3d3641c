#!/usr/bin/env python3
"""Bias branch currents over temperature at the nine drift combinations, and laws predicted from them.

Each branch of cells/bias_core.spice runs on the cell's own reference into a fixed level (the line's
VBN, 0.85 V unless --level), at -20 to 85 C, operating points only. I1 is the current of one of the
NMOS copies that the cell takes off the sum. The other branches are the copies as drawn (ITRK,
0.875 INEG and the three output units of the translinear branch).

A law is a sum of the branches, each scaled by a weight against the cell as drawn. By default its
LSB drift is predicted against the required-current table as
drift = max over T of |(ITOTAL(T)/ITOTAL(27) / r(T))^e - 1|, with r the required current ratio and
e the delay exponent of that table.

With --grid (the tap delays that tools/required_current.py --grid-out writes), the drift comes from
the law's absolute current instead: at each combination and temperature a quadratic in ln I fits
ln(delay), because the lvt stage's coefficient follows its own current. With --calibrate, the LSB
curves of a drift run of the cell as drawn (the first --law) scale every law's curves, because the
line runs faster on the core's capacitive output than on the grid's ideal source.
"""

import argparse
import csv
import itertools
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK}/sky130A/libs.tech/combined"
# fet corner, resistor and capacitor corner of each process, as signoff/ulltick.limits.toml
CORNERS = {"tt": ("tt", "typical", "typical"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}
PARAMETER_SET = {"typical": "nom", "high": "high", "low": "low"}
COMBINATIONS = [(process, vdd) for process in ("tt", "ss", "ff") for vdd in (1.71, 1.8, 1.89)]
TEMPERATURES = [-20, 0, 27, 55, 85]
BRANCHES = ["i1", "ineg", "itrk", "isq"]
SHIFTED = ["nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"]


def header(process, res=None, vth_shift=0.0, mismatch=False):
    fet, res_corner, cap = CORNERS[process]
    if res:
        res_corner, cap = res, res  # the kit pairs the resistor and capacitor corners
    lines = [
        f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{fet}.spice",
        f".include {COMBINED}/continuous/parameters_res_{PARAMETER_SET[res_corner]}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{PARAMETER_SET[cap]}.spice",
    ] + [f".include {COMBINED}/continuous/models_{kind}.spice"
         for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")] + [
        f".include {COMBINED}/corners/{fet}.spice",
        f".include {COMBINED}/corners/{fet}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res_corner}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res_corner}__cap_{cap}__lin.spice",
    ]
    # The kit adds each *_mc term to delvto twice, so half the shift goes in.
    if vth_shift:
        lines += [f".param sw_vth0_sky130_fd_pr__{kind}_mc = {vth_shift / 2:.6g}" for kind in SHIFTED]
    return "\n".join(lines)


def deck(process, vdd, cells, res=None, vth_shift=0.0, level=0.85):
    lines = [f"branch currents {process} {vdd}", header(process, res, vth_shift),
             f".include {cells}/bias_core.spice", f".include {cells}/ota5t.spice",
             f"vdd vdd 0 {vdd}", "vpd pd 0 0", f"vpdb pdb 0 {vdd}",
             "xref vdd 0 pd pdb vgp vgn vneg vcas vtrk bias_reference",
             "xconv_n vdd 0 vneg vgn pdb vcas gate_n gate_n sum_n vneg_converter",
             "xconv_t vdd 0 vtrk vgn pdb vcas gate_t gate_t sum_t vgp vtrk_converter",
             "xsquare vdd 0 vgn gate_n vcas pdb sum_sq square_branch",
             # one of the subtracting I1 copies
             "xi1_copy level vgn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "vineg sum_n level 0", "vitrk sum_t level 0", "visq sum_sq level 0", f"vlevel level 0 {level}",
             ".control", "set num_threads=1"]
    for temp in TEMPERATURES:
        lines += [f"option temp={temp}", "op",
                  f"echo ROW {temp} $&@m.xi1_copy.msky130_fd_pr__nfet_01v8[id] $&i(vineg) $&i(vitrk) $&i(visq)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(process, vdd, cells, workdir, res=None, vth_shift=0.0, level=0.85):
    tag = f"{process}_{vdd}_{res or 'corner'}_{vth_shift * 1e3:+.0f}mV"
    path = os.path.join(workdir, f"branch_{tag}.sp")
    with open(path, "w") as handle:
        handle.write(deck(process, vdd, cells, res, vth_shift, level))
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines():
        if line.startswith("ROW "):
            words = [float(w) for w in line.split()[1:]]
            rows[int(words[0])] = dict(zip(BRANCHES, words[1:]))
    if result.returncode != 0 or len(rows) != len(TEMPERATURES):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"ngspice failed at {tag}")
    return rows


def read_required(path):
    required = {}
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        key = (row["process"], float(row["vdd_v"]))
        required[key] = {t: float(row[f"i_ratio_{t:g}c".replace("-", "m")]) for t in TEMPERATURES}
        required[key]["delay_exponent"] = float(row["delay_exponent"])
    return required


def law_current(rows, temp, weights):
    return sum(weights.get(b, 0.0) * rows[temp][b] for b in BRANCHES)


def drift(rows, required, weights):
    """Predicted worst LSB change from 27 C, in percent, and ITOTAL at 27 C."""
    total = {t: law_current(rows, t, weights) for t in TEMPERATURES}
    exponent = required["delay_exponent"]
    worst = max(abs((total[t] / total[27] / required[t]) ** exponent - 1) for t in TEMPERATURES)
    return 100 * worst, total[27]


def predict(currents, required, weights):
    return {key: drift(rows, required[key], weights) for key, rows in currents.items()}


def read_grid(paths):
    """Fits of ln(tap delay) against ln(current), keyed by (process, vdd, temperature)."""
    points = {}
    for path in paths:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
        for row in csv.DictReader(lines):
            key = (row["process"], float(row["vdd_v"]), int(float(row["temp_c"])))
            points.setdefault(key, []).append((math.log(float(row["current_ua"])), math.log(float(row["tap_ps"]))))
    fits = {}
    for key, known in points.items():
        if len(known) < 3:
            raise SystemExit(f"grid: {len(known)} points at {key}, need 3")
        x, y = zip(*known)
        fits[key] = (np.polyfit(x, y, 2), math.exp(min(x)), math.exp(max(x)))
    return fits


def lsb_curve(rows, fits, key, weights):
    """LSB at each temperature against its 27 C value, from the law's absolute current."""
    curve = {}
    for t in TEMPERATURES:
        current = law_current(rows, t, weights) * 1e6
        coefficients, low, high = fits[(key[0], key[1], t)]
        if not 0.9 * low <= current <= 1.1 * high:
            raise SystemExit(f"{key} {t} C: {current:.1f} uA lies outside the grid ({low:.1f} to {high:.1f} uA)")
        curve[t] = math.exp(np.polyval(coefficients, math.log(current)))
    return {t: curve[t] / curve[27] for t in TEMPERATURES}


def measured_curves(run):
    """LSB curves of a signoff drift run folder, keyed by (process, vdd)."""
    corners = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
    curves = {}
    for process, vdd in COMBINATIONS:
        path = os.path.join(run, "spec", "drift", f"{corners[process]}_vdd_{vdd:g}", "post.log")
        values = {}
        with open(path) as handle:
            for line in handle:
                if line.startswith("lsb_ps_at_"):
                    name, value = line.split("=")
                    values[int(name.strip()[10:].replace("m", "-"))] = float(value)
        if sorted(values) != sorted(TEMPERATURES):
            raise SystemExit(f"{path}: LSB at {sorted(values)}, need {TEMPERATURES}")
        curves[(process, vdd)] = {t: values[t] / values[27] for t in TEMPERATURES}
    return curves


def predict_absolute(currents, fits, weights, correction):
    out = {}
    for key, rows in currents.items():
        curve = lsb_curve(rows, fits, key, weights)
        factor = correction.get(key, {})
        out[key] = (100 * max(abs(curve[t] * factor.get(t, 1.0) - 1) for t in TEMPERATURES),
                    law_current(rows, 27, weights))
    return out


def perturbed(weights, error):
    """Every law with each nonzero weight moved by +error or -error."""
    names = [b for b in BRANCHES if weights.get(b)]
    for signs in itertools.product((1 - error, 1 + error), repeat=len(names)):
        yield {**weights, **{b: weights[b] * s for b, s in zip(names, signs)}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), type=os.path.abspath)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--out", default=None, help="CSV of the branch currents at the signoff corners")
    parser.add_argument("--required", default=os.path.join(ROOT, "doc", "tables", "required_current_lvt.csv"))
    parser.add_argument("--law", nargs=len(BRANCHES), type=float, action="append", metavar=tuple(BRANCHES),
                        help="branch weights against the cell as drawn; repeat for several laws")
    parser.add_argument("--weight-error", type=float, default=0.02)
    parser.add_argument("--robust", action="store_true",
                        help="also the resistor corners at tt and a threshold shift of +-10 mV everywhere")
    parser.add_argument("--level", type=float, default=0.85, help="summing node voltage, V")
    parser.add_argument("--grid", nargs="+", default=None, help="tap delay grids of tools/required_current.py")
    parser.add_argument("--calibrate", default=None, help="signoff drift run folder of the cell as drawn (the first --law)")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()

    workdir = os.path.abspath(args.workdir or tempfile.mkdtemp(prefix="branch_tc_"))
    os.makedirs(workdir, exist_ok=True)
    cases = {"corner": [(p, v, None, 0.0) for p, v in COMBINATIONS]}
    if args.robust:
        cases["res high"] = [(p, v, "high", 0.0) for p, v in COMBINATIONS if p == "tt"]
        cases["res low"] = [(p, v, "low", 0.0) for p, v in COMBINATIONS if p == "tt"]
        cases["vth +10 mV"] = [(p, v, None, 0.01) for p, v in COMBINATIONS]
        cases["vth -10 mV"] = [(p, v, None, -0.01) for p, v in COMBINATIONS]
    jobs = [job for group in cases.values() for job in group]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda job: simulate(job[0], job[1], args.cells, workdir, job[2], job[3], args.level), jobs))
    results = dict(zip(jobs, runs))
    currents = {(p, v): results[(p, v, None, 0.0)] for p, v in COMBINATIONS}

    if args.out:
        with open(args.out, "w") as handle:
            handle.write(f"# generated by tools/branch_tc.py from {os.path.relpath(args.cells, ROOT)}/bias_core.spice\n")
            handle.write("process,vdd_v,temp_c," + ",".join(f"{b}_ua" for b in BRANCHES) + "\n")
            for (process, vdd), rows in currents.items():
                for t in TEMPERATURES:
                    handle.write(f"{process},{vdd:.2f},{t}," + ",".join(f"{rows[t][b] * 1e6:.4f}" for b in BRANCHES) + "\n")
    for (process, vdd), rows in currents.items():
        print(process, vdd, " ".join(f"{t}:" + "/".join(f"{rows[t][b] * 1e6:.2f}" for b in BRANCHES) for t in TEMPERATURES))

    if not args.law:
        return
    if args.grid:
        fits = read_grid(args.grid)
        correction = {}
        if args.calibrate:
            built = dict(zip(BRANCHES, args.law[0]))
            measured = measured_curves(args.calibrate)
            for key, rows in currents.items():
                curve = lsb_curve(rows, fits, key, built)
                correction[key] = {t: measured[key][t] / curve[t] for t in TEMPERATURES}
        predictor = lambda rows_by_key, weights: predict_absolute(rows_by_key, fits, weights, correction)
    else:
        required = read_required(args.required)
        predictor = lambda rows_by_key, weights: predict(rows_by_key, required, weights)
    for law in args.law:
        weights = dict(zip(BRANCHES, law))
        nominal = predictor(currents, weights)
        print("law", law, " ".join(f"{p}{v}:{d:.2f}%" for (p, v), (d, _) in nominal.items()),
              f"worst {max(d for d, _ in nominal.values()):.2f}% ITOTAL(tt 1.8 V, 27 C) {nominal[('tt', 1.8)][1] * 1e6:.1f} uA")
        worst = max(max(d for d, _ in predictor(currents, w).values())
                    for w in perturbed(weights, args.weight_error))
        print(f"    weights {args.weight_error:.0%} off: worst {worst:.2f}%")
        for name, group in cases.items():
            if name == "corner":
                continue
            shifted = {(p, v): results[(p, v, r, s)] for p, v, r, s in group}
            worst = max(max(d for d, _ in predictor(shifted, w).values())
                        for w in perturbed(weights, args.weight_error))
            print(f"    {name}, weights {args.weight_error:.0%} off: worst {worst:.2f}%")


if __name__ == "__main__":
    main()
