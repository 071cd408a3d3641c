#!/usr/bin/env python3
"""Line current of the bias core and line_bias over the 27-point grid, and the LSB drift it predicts.

The grid is MOS corner (tt, ss, ff) x resistor and capacitor corner (typical, high, low) x supply
(1.71, 1.8, 1.89 V). At each point the schematic bias core drives line_bias, whose output runs into
the line's rail generator, at -20 to 85 C (operating points only). The current that the line draws
(I_line), ITOTAL, the drive current and the law's copies are read at each temperature.

The drift comes from the line's own tap-delay grids (tools/required_current.py --grid-out): at each
MOS corner, supply and temperature a quadratic in ln I fits ln(delay), and the LSB at the point's
current is taken against its 27 C value. --calibrate scales every curve by the measured/predicted
ratio of a signoff drift run of attempt 4 (I_line = ITOTAL), because the line runs faster on a
capacitive bias output than on the grid's ideal source; --calibrate-drawn does the same on a run of
line_bias as drawn. The output copies and the law's ITRK and INEG copies are each scaled by a weight
against the cell as drawn, and every weight is also moved by +-2 %.

--samples N runs N fixed-seed mismatch draws of the whole bias path at tt, 1.8 V, the rail
generator included: the line's stage current is read from a starving NMOS and PMOS on its rails.
"""

import argparse
import csv
import itertools
import math
import os
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from branch_tc import TEMPERATURES, header, measured_curves, read_grid  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FET_CORNERS = ("tt", "ss", "ff")
RC_CORNERS = ("typical", "high", "low")
SUPPLIES = (1.71, 1.8, 1.89)
LOCKED_RC = {"tt": "typical", "ss": "high", "ff": "low"}
LAW_UNITS = 2  # xlaw_1 and xlaw_2 of line_bias
DRIVE_COPIES = 9  # xout_1 to xout_9, each a copy of xdrive
TRK_COPIES = 2  # xtrk_copy_1 and xtrk_copy_2
PARTS = ("replica", "trk", "neg")
STD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def deck(fet, rc, vdd, cells, seed=None):
    device = "@m.xlb.{}.msky130_fd_pr__{}[id]"
    lines = [f"line current {fet} {rc} {vdd}", header(fet, rc, mismatch=seed is not None)]
    if seed is not None:
        # the draw follows the deck's seed option; rndseed in .spiceinit does not fix it
        lines.append(f".options seed={seed}")
    lines += [f".include {STD_CELLS}"]
    lines += [f".include {cells}/{name}.spice" for name in ("bias_core", "ota5t", "line_bias", "delay_stage", "delay_line")]
    lines += [
        f"vdd vdd 0 {vdd}", "vpd pd 0 0",
        "xbias vdd 0 pd itotal out_p out_p out_n out_n bias_core",
        "vtotal itotal itotal_in 0",
        "xlb vdd 0 pd itotal_in out_p out_n ibias_out out_m out_m line_bias",
        "vline ibias_out ibias 0",
        "xline vdd 0 pd 0 0 ibias launched " + " ".join(f"t{k}" for k in range(32)) + " delay_line",
        # one starving pair on the rails, for the stage current
        "vstarve_n dn 0 0.9", "xstarve_n dn ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "vstarve_p dp 0 0.9", "xstarve_p dp xline.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        ".control", "set num_threads=1",
    ]
    for temp in TEMPERATURES:
        lines += [f"option temp={temp}", "op",
                  f"echo ROW {temp} $&i(vline) $&i(vtotal) "
                  f"$&{device.format('xdrive', 'pfet_01v8_lvt')} "
                  f"$&{device.format('xlaw_1', 'nfet_01v8')} $&{device.format('xtrk_copy_1', 'pfet_01v8_lvt')} "
                  f"$&{device.format('xneg_copy', 'pfet_01v8_lvt')} "
                  f"$&i(vstarve_n) $&i(vstarve_p)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, name, text):
    """Write the deck and the benches' .spiceinit into folder, run ngspice there, and keep its output as the log."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout)
    return result


def simulate(job, cells, workdir, reuse=False):
    fet, rc, vdd, seed = job
    tag = f"{fet}_{rc}_{vdd}" + ("" if seed is None else f"_seed{seed}")
    folder = os.path.join(workdir, tag)
    os.makedirs(folder, exist_ok=True)
    text = deck(fet, rc, vdd, cells, seed)
    log = os.path.join(folder, "line.log")
    if reuse and os.path.exists(log) and open(os.path.join(folder, "line.sp")).read() == text:
        result = subprocess.CompletedProcess("line.sp", 0, open(log).read(), "")
    else:
        result = run_ngspice(folder, "line", text)
    rows = {}
    for line in result.stdout.splitlines():
        if line.startswith("ROW "):
            words = [float(word) for word in line.split()[1:]]
            temp, line_current, total, copy, law, trk, neg, starve_n, starve_p = words
            rows[int(temp)] = {"line": abs(line_current), "itotal": abs(total),
                               "replica": DRIVE_COPIES * abs(copy), "law": LAW_UNITS * abs(law), "trk": TRK_COPIES * abs(trk), "neg": abs(neg),
                               "starve": math.sqrt(abs(starve_n * starve_p))}
    if result.returncode != 0 or len(rows) != len(TEMPERATURES):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"ngspice failed at {tag}")
    return rows


def law_ratio(row, weights):
    """Replica current against the cell as drawn, with the ITRK and INEG copies scaled by their weights.

    The replica conducts in deep triode, so its current follows the law current through RX.
    """
    drawn = row["law"] - row["trk"] - row["neg"]
    return (row["law"] - weights["trk"] * row["trk"] - weights["neg"] * row["neg"]) / drawn


def line_current(row, weights):
    """The line current with the output copies and the law's copies scaled by their weights."""
    return row["line"] * weights["replica"] * law_ratio(row, weights)


def lsb_curve(current, fits, fet, vdd):
    """LSB at each temperature against its 27 C value, from the current at each temperature in uA."""
    curve = {}
    for temp in TEMPERATURES:
        coefficients, low, high = fits[(fet, vdd, temp)]
        value = current[temp]
        if not 0.85 * low <= value <= 1.15 * high:
            raise SystemExit(f"{fet} {vdd} {temp} C: {value:.1f} uA lies outside the grid ({low:.1f} to {high:.1f} uA)")
        curve[temp] = math.exp(sum(c * math.log(value) ** (2 - n) for n, c in enumerate(coefficients)))
    return {temp: curve[temp] / curve[27] for temp in TEMPERATURES}


def drift(curve, correction=None):
    correction = correction or {}
    return 100 * max(abs(curve[t] * correction.get(t, 1.0) - 1) for t in TEMPERATURES)


def perturbed(weights, error):
    for signs in itertools.product((1 - error, 1 + error), repeat=len(PARTS)):
        yield {part: weights[part] * sign for part, sign in zip(PARTS, signs)}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), type=os.path.abspath)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--grid", nargs="+", default=[os.path.join(ROOT, "doc", "tables", "line_delay_lvt_30ua.csv"),
                                                      os.path.join(ROOT, "doc", "tables", "line_delay_lvt_law1.csv"),
                                                      os.path.join(ROOT, "doc", "tables", "line_delay_lvt_line_bias.csv"),
                                                      os.path.join(ROOT, "doc", "tables", "line_delay_lvt_line_bias_ss.csv")])
    parser.add_argument("--calibrate", default=None, help="signoff drift run folder of attempt 4 (I_line = ITOTAL)")
    parser.add_argument("--calibrate-drawn", default=None, help="signoff drift run folder of line_bias as drawn, in place of --calibrate")
    parser.add_argument("--weights", nargs=3, type=float, default=[1.0, 1.0, 1.0], metavar=PARTS)
    parser.add_argument("--search", action="store_true", help="grid-search the weights for the least worst drift")
    parser.add_argument("--magnitude", type=float, default=None,
                        help="with --search, hold the line current at tt, 1.8 V, 27 C to this many uA, which sets the typical LSB")
    parser.add_argument("--weight-error", type=float, default=0.02)
    parser.add_argument("--samples", type=int, default=0, help="mismatch draws at tt, 1.8 V")
    parser.add_argument("--seed", type=int, default=7001, help="first mismatch seed")
    parser.add_argument("--table", default=None, help="CSV of the prediction")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run in --workdir where the deck is unchanged; "
                        "the decks name the cells by path, so a cell change needs a rerun")
    args = parser.parse_args()

    workdir = os.path.abspath(args.workdir or tempfile.mkdtemp(prefix="line_current_"))
    os.makedirs(workdir, exist_ok=True)
    points = [(fet, rc, vdd, None) for fet in FET_CORNERS for rc in RC_CORNERS for vdd in SUPPLIES]
    draws = [("tt", "typical", 1.8, args.seed + n) for n in range(args.samples)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = dict(zip(points + draws, pool.map(lambda job: simulate(job, args.cells, workdir, args.reuse), points + draws)))
    fits = read_grid(args.grid)
    weights = dict(zip(PARTS, args.weights))

    # CALIBRATION
    # On a drift run of attempt 4 (the line on ITOTAL), or of line_bias as drawn (the line on I_line)
    correction = {}
    if args.calibrate or args.calibrate_drawn:
        measured = measured_curves(args.calibrate or args.calibrate_drawn)
        drawn = dict.fromkeys(PARTS, 1.0)
        for fet in FET_CORNERS:
            for vdd in SUPPLIES:
                rows = runs[(fet, LOCKED_RC[fet], vdd, None)]
                current = {t: (rows[t]["itotal"] if args.calibrate else line_current(rows[t], drawn)) * 1e6 for t in TEMPERATURES}
                curve = lsb_curve(current, fits, fet, vdd)
                correction[(fet, vdd)] = {t: measured[(fet, vdd)][t] / curve[t] for t in TEMPERATURES}

    # WEIGHT SEARCH
    # Coarse grid first, then a finer one round the best; the replica weight only rescales, so
    # the law's copies stay within the range where the triode replica is linear.
    if args.search:
        def worst_of(candidate, spread=False):
            laws = list(perturbed(candidate, args.weight_error)) if spread else [candidate]
            worst = 0.0
            for f, r, v, _ in points:
                rows = runs[(f, r, v, None)]
                if not 0.6 <= law_ratio(rows[27], candidate) <= 1.6:
                    return math.inf
                for w in laws:
                    worst = max(worst, drift(lsb_curve({t: line_current(rows[t], w) * 1e6 for t in TEMPERATURES},
                                                       fits, f, v), correction.get((f, v))))
            return worst

        def scaled(candidate):
            """The candidate with the output copies scaled to the line current of --magnitude."""
            if not args.magnitude:
                return candidate
            rows = runs[("tt", "typical", 1.8, None)][27]
            factor = args.magnitude * 1e-6 / line_current(rows, candidate)
            return {**candidate, "replica": candidate["replica"] * factor}

        def grid(centre, steps, count):
            axes = [sorted({centre[part] + steps[part] * n for n in range(-count, count + 1)}) for part in PARTS]
            for values in itertools.product(*axes):
                candidate = dict(zip(PARTS, values))
                if min(values) < 0:
                    continue
                candidate = scaled(candidate)
                try:
                    yield worst_of(candidate), candidate
                except SystemExit:
                    continue

        free = 0.0 if args.magnitude else 1.0
        best = min(grid(weights, {"replica": 0.1 * free, "trk": 0.25, "neg": 0.5}, 3), key=lambda item: item[0])
        best = min(grid(best[1], {"replica": 0.03 * free, "trk": 0.08, "neg": 0.15}, 2), key=lambda item: item[0])
        weights = best[1]
        print("search: weights " + ", ".join(f"{part} {weights[part]:.3f}" for part in PARTS)
              + f" give {best[0]:.2f} %, {worst_of(weights, True):.2f} % with weights off")

    # GRID
    table = []
    for fet, rc, vdd, _ in points:
        rows = runs[(fet, rc, vdd, None)]
        fix = correction.get((fet, vdd))
        attempt4 = drift(lsb_curve({t: rows[t]["itotal"] * 1e6 for t in TEMPERATURES}, fits, fet, vdd), fix)
        nominal = drift(lsb_curve({t: line_current(rows[t], weights) * 1e6 for t in TEMPERATURES}, fits, fet, vdd), fix)
        worst = max(drift(lsb_curve({t: line_current(rows[t], w) * 1e6 for t in TEMPERATURES}, fits, fet, vdd), fix)
                    for w in perturbed(weights, args.weight_error))
        table.append({"fet": fet, "rc": rc, "vdd_v": vdd, "itotal_27c_ua": rows[27]["itotal"] * 1e6,
                      "line_27c_ua": line_current(rows[27], weights) * 1e6,
                      "drift_attempt4_pct": attempt4, "drift_pct": nominal, "drift_weights_off_pct": worst})
    print(f"{'MOS':4} {'R, C':8} {'VDD':5} {'ITOTAL':>7} {'I_line':>7} {'att. 4':>7} {'drift':>6} {'2% off':>6}")
    for row in table:
        print(f"{row['fet']:4} {row['rc']:8} {row['vdd_v']:<5} {row['itotal_27c_ua']:7.2f} {row['line_27c_ua']:7.2f} "
              f"{row['drift_attempt4_pct']:7.2f} {row['drift_pct']:6.2f} {row['drift_weights_off_pct']:6.2f}")
    print(f"worst {max(r['drift_pct'] for r in table):.2f} %, with weights off {max(r['drift_weights_off_pct'] for r in table):.2f} %")

    # MISMATCH
    if draws:
        nominal_rows = runs[("tt", "typical", 1.8, None)]
        fix = correction.get(("tt", 1.8))
        figures = []
        for job in draws:
            rows = runs[job]
            # the stage current's error against nominal moves the line as a current error would
            current = {t: line_current(rows[t], weights) * 1e6 * (rows[t]["starve"] / rows[t]["line"])
                       / (nominal_rows[t]["starve"] / nominal_rows[t]["line"]) for t in TEMPERATURES}
            figures.append(drift(lsb_curve(current, fits, "tt", 1.8), fix))
        mean, sigma = statistics.mean(figures), statistics.stdev(figures)
        print(f"mismatch, {len(figures)} draws from seed {args.seed}: {min(figures):.2f} to {max(figures):.2f} %, "
              f"mean {mean:.2f} %, sigma {sigma:.2f} %, mean + 3 sigma {mean + 3 * sigma:.2f} %, "
              f"{sum(f > 2 for f in figures)} above 2 %")

    if args.table:
        with open(args.table, "w", newline="") as handle:
            handle.write(f"# generated by tools/line_current.py from cells/bias_core.spice and cells/line_bias.spice"
                         f"{', calibrated on a drift run of attempt 4' if args.calibrate else ''}\n")
            writer = csv.DictWriter(handle, fieldnames=list(table[0]))
            writer.writeheader()
            for row in table:
                writer.writerow({key: f"{value:.3f}" if isinstance(value, float) else value for key, value in row.items()})


if __name__ == "__main__":
    main()
