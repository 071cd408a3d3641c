#!/usr/bin/env python3
"""Converter branch currents over temperature at the six drift combinations, and laws fitted to them.

Each converter of cells/bias_core.spice runs on the cell's own reference into a fixed 0.85 V, as in
benches/bias_tc.sp, at -20 to 85 C (operating points only). The currents go to a CSV. With
--required (the CSV of tools/required_current.py), the script predicts the LSB drift of a law
ITOTAL = sum of the branch currents, each scaled by the unit counts given, as
drift = max over T of |(ITOTAL(T)/ITOTAL(27) / r(T))^-e - 1|, with r the required current ratio and
e the delay exponent of that table.
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK}/sky130A/libs.tech/combined"
# process, resistor and capacitor corner of each signoff corner, as signoff/ulltick.limits.toml
CORNERS = {"tt": ("tt", "typical", "typical", "nom"), "ss": ("ss", "high", "high", "high"),
           "ff": ("ff", "low", "low", "low")}
COMBINATIONS = [("tt", 1.71), ("tt", 1.89), ("ss", 1.71), ("ss", 1.89), ("ff", 1.71), ("ff", 1.89)]
TEMPERATURES = [-20, 0, 27, 55, 85]
BRANCHES = ["ipos", "ineg", "itrk"]


def header(process):
    fet, res, cap, param = CORNERS[process]
    return "\n".join([
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{fet}.spice",
        f".include {COMBINED}/continuous/parameters_res_{param}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{param}.spice",
    ] + [f".include {COMBINED}/continuous/models_{kind}.spice"
         for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")] + [
        f".include {COMBINED}/corners/{fet}.spice",
        f".include {COMBINED}/corners/{fet}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
    ])


def deck(process, vdd, cells):
    lines = [f"branch currents {process} {vdd}", header(process),
             f".include {cells}/bias_core.spice", f".include {cells}/ota5t.spice",
             f"vdd vdd 0 {vdd}", "vpd pd 0 0", f"vpdb pdb 0 {vdd}",
             "xref vdd 0 pd pdb vgp vgn vpos vneg vcas vtrk bias_reference",
             "xconv_p vdd 0 vpos vgn pdb vcas gate_p gate_p sum_p vpos_converter",
             "xconv_n vdd 0 vneg vgn pdb vcas gate_n gate_n sum_n vneg_converter",
             "xconv_t vdd 0 vtrk vgn pdb vcas gate_t gate_t sum_t vgp vtrk_converter",
             "vipos sum_p level 0", "vineg sum_n level 0", "vitrk sum_t level 0", "vlevel level 0 0.85",
             ".control", "set num_threads=1"]
    for temp in TEMPERATURES:
        lines += [f"option temp={temp}", "op",
                  f"echo ROW {temp} $&i(vipos) $&i(vineg) $&i(vitrk) $&v(vtrk) $&v(xref.vtrk_low)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(process, vdd, cells, workdir):
    path = os.path.join(workdir, f"branch_{process}_{vdd}.sp")
    with open(path, "w") as handle:
        handle.write(deck(process, vdd, cells))
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines():
        if line.startswith("ROW "):
            words = [float(w) for w in line.split()[1:]]
            rows[words[0]] = dict(zip(BRANCHES + ["vtrk", "vtrk_low"], words[1:]))
    if len(rows) != len(TEMPERATURES):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"ngspice failed at {process} {vdd} V")
    return rows


def predict(currents, required, weights):
    """Predicted LSB drift in percent at each combination, for branch weights relative to the cell."""
    out = {}
    for key, rows in currents.items():
        total = {t: sum(weights[b] * rows[t][b] for b in BRANCHES) for t in TEMPERATURES}
        exponent = -required[key]["delay_exponent"]
        worst = 0.0
        for t in TEMPERATURES:
            ratio = total[t] / total[27] / required[key][t]
            worst = max(worst, abs(ratio ** -exponent - 1))
        out[key] = (100 * worst, total[27])
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), type=os.path.abspath)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--out", default=None, help="CSV of the branch currents")
    parser.add_argument("--required", default=os.path.join(ROOT, "doc", "tables", "required_current.csv"))
    parser.add_argument("--weights", nargs=3, type=float, metavar=("WPOS", "WNEG", "WTRK"), action="append",
                        help="branch scale factors against the cell as drawn; repeat for several laws")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    workdir = os.path.abspath(args.workdir or tempfile.mkdtemp(prefix="branch_tc_"))
    os.makedirs(workdir, exist_ok=True)
    with ThreadPoolExecutor(max_workers=min(args.jobs, 4)) as pool:
        runs = list(pool.map(lambda pv: simulate(pv[0], pv[1], args.cells, workdir), COMBINATIONS))
    currents = dict(zip(COMBINATIONS, runs))
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(f"# generated by tools/branch_tc.py from {os.path.relpath(args.cells, ROOT)}/bias_core.spice\n")
            handle.write("process,vdd_v,temp_c,ipos_ua,ineg_ua,itrk_ua,vtrk_v,vtrk_low_v\n")
            for (process, vdd), rows in currents.items():
                for t in TEMPERATURES:
                    r = rows[t]
                    handle.write(f"{process},{vdd:.2f},{t},{r['ipos']*1e6:.4f},{r['ineg']*1e6:.4f},"
                                 f"{r['itrk']*1e6:.4f},{r['vtrk']:.4f},{r['vtrk_low']:.4f}\n")
    for (process, vdd), rows in currents.items():
        print(process, vdd, " ".join(f"{t}:" + "/".join(f"{rows[t][b]*1e6:.2f}" for b in BRANCHES)
                                     + f"/{rows[t]['vtrk_low']:.3f}" for t in TEMPERATURES))
    if args.weights and os.path.exists(args.required):
        required = {}
        with open(args.required) as handle:
            lines = [line for line in handle if not line.startswith("#")]
        for row in csv.DictReader(lines):
            key = (row["process"], float(row["vdd_v"]))
            required[key] = {t: float(row[f"i_ratio_{t:g}c".replace("-", "m")]) for t in TEMPERATURES}
            required[key]["delay_exponent"] = float(row["delay_exponent"])
        for weights in args.weights:
            result = predict(currents, required, dict(zip(BRANCHES, weights)))
            print("law", weights, " ".join(f"{p}{v}:{d:.2f}%/{i*1e6:.1f}uA" for (p, v), (d, i) in result.items()),
                  f"worst {max(d for d, _ in result.values()):.2f}%")


if __name__ == "__main__":
    main()
