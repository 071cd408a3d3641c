#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STAGE = os.path.join(ROOT, "cells", "delay_stage.spice")

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.71, -20),
    "ff_hot": ("ff", 1.89, 85),
}
CURRENTS_UA = [20, 26, 30, 34, 37, 40, 46, 54]
TAP_WIRE_FF = 2.0  # same estimate as the taps of the line


def starve_geometry(path):
    """Return w, l of the NMOS and PMOS starving devices of the stage."""
    text = open(path).read()
    geometry = {}
    for name in ("XN1S", "XP1S"):
        match = re.search(rf"^{name}\s.*?\bw=([\d.]+)\s+l=([\d.]+)", text, re.M)
        if not match:
            raise SystemExit(f"{name} not found in {path}")
        geometry[name] = (float(match.group(1)), float(match.group(2)))
    return geometry


def junction(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def deck(corner, currents):
    process, vdd, temp = CORNERS[corner]
    geometry = starve_geometry(STAGE)
    wn, ln = geometry["XN1S"]
    wp, lp = geometry["XP1S"]
    lines = [
        f"stage delay table {corner}",
        f".lib {LIB} {process}",
        f".include {CELLS}",
        f".include {STAGE}",
        f".temp {temp}",
        "",
        "* RAIL GENERATOR, ONE TO ONE WITH THE STARVING DEVICES",
        f"VDD VDD 0 {vdd}",
        "IB VDD VBN 20u",
        f"XND VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={ln} {junction(wn)}",
        f"XNM VBP VBN 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={ln} {junction(wn)}",
        f"XPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} {junction(wp)}",
        "CBN VBN 0 1p",
        "CBP VBP VDD 1p",
        "",
        "* CHAIN, EACH TAP LOADED BY THE NEXT STAGE, A FLOP D INPUT AND WIRE",
        f"VIN IN 0 PULSE(0 {vdd} 0.3n 100p 100p 20n 40n)",
        "XA IN TA VBN VBP VDD 0 0 delay_stage",
        "XB TA TB VBN VBP VDD 0 0 delay_stage",
        "XC TB TC VBN VBP VDD 0 0 delay_stage",
        "XD TC TD VBN VBP VDD 0 0 delay_stage",
        "XE TD TE VBN VBP VDD 0 0 delay_stage",
        "VCK CK 0 0",
    ]
    for tap in ("TB", "TC", "TD"):
        lines.append(f"XF{tap} CK {tap} 0 0 VDD VDD Q{tap} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"Cw{tap} {tap} 0 {TAP_WIRE_FF}f")
    half = vdd / 2
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(tb) v(tc) v(xc.mid) v(vbn) v(vbp)",
    ]
    for current in currents:
        lines += [
            f"alter ib dc={current}u",
            "op",
            "let vbn_op=v(vbn)",
            "let vbp_op=v(vbp)",
            "let gmn=@m.xnd.msky130_fd_pr__nfet_01v8[gm]/@m.xnd.msky130_fd_pr__nfet_01v8[id]",
            "let gmp=@m.xpd.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xpd.msky130_fd_pr__pfet_01v8[id])",
            "echo OP $&gmn $&gmp $&vbn_op $&vbp_op",
            "tran 1p 6n",
            f"meas tran tb_rise when v(tb)={half} rise=1",
            f"meas tran tc_rise when v(tc)={half} rise=1",
            f"meas tran mid_fall when v(xc.mid)={half} fall=1",
            f"echo ROW {current} $&tb_rise $&tc_rise $&mid_fall",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, currents, workdir):
    path = os.path.join(workdir, f"stage_{corner}.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, currents))
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    rows = []
    operating = None
    for line in result.stdout.splitlines():
        if line.startswith("OP "):
            operating = [float(value) for value in line.split()[1:]]
        if line.startswith("ROW ") and operating:
            current, tb, tc, mid = [float(value) for value in line.split()[1:]]
            gmn, gmp, vbn, vbp = operating
            operating = None
            rows.append({
                "corner": corner,
                "i_starve_ua": current,
                "tap_ps": (tc - tb) * 1e12,
                "fall_ps": (mid - tb) * 1e12,
                "rise_ps": (tc - mid) * 1e12,
                "gm_id_n": gmn,
                "gm_id_p": gmp,
                "vbn_v": vbn,
                "vbp_v": vbp,
            })
    if result.returncode != 0 or len(rows) != len(currents):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"ngspice failed at {corner}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--currents", nargs="+", type=float, default=CURRENTS_UA)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "tables", "stage_delay.csv"))
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()

    workdir = args.workdir or tempfile.mkdtemp(prefix="stage_table_")
    os.makedirs(workdir, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = pool.map(lambda corner: run(corner, args.currents, workdir), args.corners)
    rows = [row for corner_rows in results for row in corner_rows]

    columns = list(rows[0])
    with open(args.out, "w") as handle:
        handle.write("# generated by tools/stage_table.py from cells/delay_stage.spice\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(row[c] if isinstance(row[c], str) else f"{row[c]:.5g}" for c in columns) + "\n")
    print(open(args.out).read())


if __name__ == "__main__":
    main()
