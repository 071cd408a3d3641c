#!/usr/bin/env python3
"""Bias current that holds the tap delay of the line at its 27 C value, over temperature.

For each process and supply, the whole delay line (rail generator, 32 stages, dummies, 2 fF tap
wires and dfxtp_1 D inputs on every tap) runs on an ideal bench current at a grid of currents
around the 27 C operating current, at each temperature. The tap delay is the mean delay from the
line input to T31, as the drift bench measures it. At each temperature a quadratic in ln I fits
ln(delay), and the current that gives the 27 C delay is solved from it. The CSV gives that current
as a ratio to the 27 C current, and linear and quadratic fits of its logarithm about 27 C.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"
STD_CELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

COMBINATIONS = [(process, vdd) for process in ("tt", "ss", "ff") for vdd in (1.71, 1.8, 1.89)]
TEMPERATURES = [-20, 0, 27, 55, 85]
REFERENCE_C = 27
RATIOS = [0.8, 0.9, 1.0, 1.12, 1.25]  # covers -1700 to +2000 ppm/K, the hvt and lvt stages
MAX_WORKERS = 9  # one ngspice a combination, one thread each


def deck(process, vdd, current_ua, cells):
    lines = [
        f"required current {process} {vdd}",
        ".option method=gear",
        f".lib {LIB} {process}",
        f".include {STD_CELLS}",
        f".include {os.path.join(cells, 'delay_line.spice')}",
        f".include {os.path.join(cells, 'delay_stage.spice')}",
        f"vdd vdd 0 {vdd}",
        "vpd pd 0 0",
        "rhalf_top vdd half 10meg",
        "rhalf_bottom half 0 10meg",
        f"ifixed vdd ibias {current_ua}u",
        f"varm arm 0 pwl(0 0 20n 0 20.1n {vdd})",
        f"vstart start_drive 0 pwl(0 0 30n 0 30.1n {vdd})",
        "rstart start_drive start 50",
        "xline vdd 0 pd arm start ibias launched " + " ".join(f"t{k}" for k in range(32)) + " delay_line",
    ]
    lines += [f"xload{k} 0 t{k} 0 0 vdd vdd q{k} sky130_fd_sc_hd__dfxtp_1" for k in range(32)]
    lines += [".control", "set num_threads=1", "save xline.line_in t31 half"]
    for temp in TEMPERATURES:
        for ratio in RATIOS:
            lines += [
                f"option temp={temp}",
                f"alter ifixed dc={current_ua * ratio:.6g}u",
                "tran 0.5n 45n 0 20p",
                "meas tran first when v(xline.line_in)=v(half) rise=1",
                "meas tran last when v(t31)=v(half) rise=1",
                "let tap = (last - first) / 32",
                f"echo ROW {temp} {ratio} $&tap",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(process, vdd, current_ua, cells, workdir, reuse=False):
    path = os.path.join(workdir, f"required_{process}_{vdd}.sp")
    text = deck(process, vdd, current_ua, cells)
    if reuse and os.path.exists(path + ".log") and open(path).read() == text:
        log = open(path + ".log").read()
        result = subprocess.CompletedProcess(path, 0, log, "")
    else:
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
        with open(path + ".log", "w") as handle:
            handle.write(result.stdout + result.stderr)
    delays = {}
    rows = 0
    for line in result.stdout.splitlines():
        if line.startswith("ROW "):
            rows += 1
            words = line.split()[1:]
            # an edge that does not reach T31 in the window leaves the tap empty, and the fit
            # at that temperature uses the other currents
            if len(words) == 3:
                delays[(float(words[0]), float(words[1]))] = float(words[2])
    short = [t for t in TEMPERATURES if sum((float(t), r) in delays for r in RATIOS) < len(RATIOS) - 1]
    if result.returncode != 0 or rows != len(TEMPERATURES) * len(RATIOS) or short:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"ngspice failed at {process} {vdd} V")
    return delays


def solve(delays, current_ua):
    """Required current ratio at each temperature, and the local delay exponent at 27 C."""
    log_ratio = np.log(RATIOS)
    fits = {}
    for temp in TEMPERATURES:
        known = [(math.log(ratio), math.log(delays[(float(temp), ratio)]))
                 for ratio in RATIOS if (float(temp), ratio) in delays]
        fits[temp] = np.polyfit(*zip(*known), 2)
    target = np.polyval(fits[REFERENCE_C], 0.0)
    required = {}
    for temp in TEMPERATURES:
        a, b, c = fits[temp]
        roots = [r.real for r in np.roots([a, b, c - target]) if abs(r.imag) < 1e-12]
        root = min(roots, key=abs)
        if not log_ratio[0] - 0.1 <= root <= log_ratio[-1] + 0.1:
            raise SystemExit(f"required current at {temp} C lies outside the grid ({math.exp(root):.3f})")
        required[temp] = root
    exponent = fits[REFERENCE_C][1]
    return required, exponent, math.exp(target)


def coefficients(required):
    x = np.array(TEMPERATURES, dtype=float) - REFERENCE_C
    y = np.array([required[t] for t in TEMPERATURES])
    linear = np.polyfit(x, y, 1)
    quadratic = np.polyfit(x, y, 2)
    residual = y - np.polyval(quadratic, x)
    return linear[0] * 1e6, quadratic[1] * 1e6, quadratic[0] * 1e6, float(np.max(np.abs(residual))) * 100


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--current", type=float, default=30.0, help="27 C line current, uA")
    parser.add_argument("--current-at", nargs=3, action="append", default=[], metavar=("PROCESS", "VDD", "UA"),
                        help="27 C line current at one combination, in place of --current there")
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), type=os.path.abspath,
                        help="folder of delay_line and delay_stage")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "tables", "required_current.csv"))
    parser.add_argument("--grid-out", default=None, help="CSV of every simulated tap delay, for tools/branch_tc.py --grid")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run of the same decks in --workdir; the decks name the cells by path, so rerun after a cell changes")
    parser.add_argument("--jobs", type=int, default=MAX_WORKERS, help=f"ngspice processes, at most {MAX_WORKERS}")
    args = parser.parse_args()

    workdir = os.path.abspath(args.workdir or tempfile.mkdtemp(prefix="required_current_"))
    os.makedirs(workdir, exist_ok=True)
    currents = {(process, float(vdd)): float(ua) for process, vdd, ua in args.current_at}
    current = {pv: currents.get(pv, args.current) for pv in COMBINATIONS}
    with ThreadPoolExecutor(max_workers=min(args.jobs, MAX_WORKERS)) as pool:
        runs = list(pool.map(lambda pv: simulate(pv[0], pv[1], current[pv], args.cells, workdir, args.reuse), COMBINATIONS))

    columns = (["process", "vdd_v", "current_27c_ua", "tap_27c_ps", "delay_exponent"]
               + [f"i_ratio_{t:g}c".replace("-", "m") for t in TEMPERATURES]
               + ["tc_linear_ppm_k", "tc_quad_ppm_k", "curv_quad_ppm_k2", "quad_residual_pct"])
    rows = []
    for (process, vdd), delays in zip(COMBINATIONS, runs):
        required, exponent, tap = solve(delays, current[(process, vdd)])
        linear, slope, curvature, residual = coefficients(required)
        rows.append([process, f"{vdd:.2f}", f"{current[(process, vdd)]:g}", f"{tap * 1e12:.2f}", f"{exponent:.4f}"]
                    + [f"{math.exp(required[t]):.5f}" for t in TEMPERATURES]
                    + [f"{linear:.0f}", f"{slope:.0f}", f"{curvature:.2f}", f"{residual:.3f}"])
    cells = os.path.relpath(args.cells, ROOT)
    if args.grid_out:
        with open(args.grid_out, "w") as handle:
            handle.write(f"# generated by tools/required_current.py from {cells}/delay_line.spice and "
                         f"{cells}/delay_stage.spice: tap delay of the line on a bench current\n")
            handle.write("process,vdd_v,temp_c,current_ua,tap_ps\n")
            for (process, vdd), delays in zip(COMBINATIONS, runs):
                for (temp, ratio), tap in sorted(delays.items()):
                    handle.write(f"{process},{vdd:.2f},{temp:g},{current[(process, vdd)] * ratio:.4g},{tap * 1e12:.3f}\n")
    with open(args.out, "w") as handle:
        handle.write(f"# generated by tools/required_current.py from {cells}/delay_line.spice and "
                     f"{cells}/delay_stage.spice, line current at 27 C in current_27c_ua\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")
    print(open(args.out).read())


if __name__ == "__main__":
    main()
