#!/usr/bin/env python3

import argparse
import csv
import math
import os

import numpy as np

from stage_table import starve_geometry

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "doc", "tables", "stage_delay.csv")
STAGE = os.path.join(ROOT, "cells", "delay_stage.spice")

# Pelgrom threshold coefficients of the kit (sw_mm_vth0, V um)
AVT_NFET = 3.356e-3
AVT_PFET = 5.856e-3

LSB_PS = 250.0
IBIAS_UA = 30.0      # nominal ITOTAL at tt
VBP_BRANCH_UA = 30.0  # current budget of the VBP diode branch
SIGMA_LIMIT = 0.03    # delay sigma as a share of the LSB


def read_table(path, corner):
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    table = [row for row in csv.DictReader(rows) if row["corner"] == corner]
    if len(table) < 2:
        raise SystemExit(f"fewer than two rows for {corner} in {path}")
    table.sort(key=lambda row: float(row["i_starve_ua"]))
    return {key: np.array([float(row[key]) for row in table]) for key in table[0] if key != "corner"}


def current_for_delay(current, delay, target):
    """Log-log interpolation of the starving current that gives the target tap delay."""
    order = np.argsort(delay)
    log_current = np.interp(math.log(target), np.log(delay[order]), np.log(current[order]))
    if not delay.min() <= target <= delay.max():
        raise SystemExit(f"{target} ps lies outside the table ({delay.min():.0f} to {delay.max():.0f} ps)")
    return math.exp(log_current)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--stage", default=STAGE)
    parser.add_argument("--lsb", type=float, default=LSB_PS)
    parser.add_argument("--ibias", type=float, default=IBIAS_UA)
    args = parser.parse_args()

    table = read_table(args.table, "tt")
    geometry = starve_geometry(args.stage)
    wn, ln = geometry["XN1S"]
    wp, lp = geometry["XP1S"]

    # STARVING CURRENT AND MIRROR RATIO
    current = current_for_delay(table["i_starve_ua"], table["tap_ps"], args.lsb)
    ratio = current / args.ibias
    diode_n = wn / ratio
    branch_n = diode_n * VBP_BRANCH_UA / args.ibias
    diode_p = wp * VBP_BRANCH_UA / current

    # LOCAL SLOPE OF DELAY AGAINST CURRENT
    log_current = np.log(table["i_starve_ua"])
    slope = np.gradient(np.log(table["tap_ps"]), log_current)
    sensitivity = float(np.interp(math.log(current), log_current, slope))

    # STARVING-DEVICE SPREAD
    # Each half of the tap is set by one starving device, so its current spread enters that
    # half's delay with the table's sensitivity. Switch devices are left to the mismatch bench.
    fall = float(np.interp(current, table["i_starve_ua"], table["fall_ps"]))
    rise = float(np.interp(current, table["i_starve_ua"], table["rise_ps"]))
    gm_id_n = float(np.interp(current, table["i_starve_ua"], table["gm_id_n"]))
    gm_id_p = float(np.interp(current, table["i_starve_ua"], table["gm_id_p"]))
    spread_n = gm_id_n * AVT_NFET / math.sqrt(wn * ln)
    spread_p = gm_id_p * AVT_PFET / math.sqrt(wp * lp)
    sigma_ps = abs(sensitivity) * math.hypot(fall * spread_n, rise * spread_p)

    print(f"starving current      {current:.1f} uA for a {args.lsb:.0f} ps tap at tt")
    print(f"mirror ratio          {ratio:.3f} (starving device to VBN diode)")
    print(f"VBN diode             w={diode_n:.2f} l={ln}")
    print(f"VBP branch NMOS       w={branch_n:.2f} l={ln} ({VBP_BRANCH_UA:.0f} uA)")
    print(f"VBP diode             w={diode_p:.2f} l={lp}")
    print(f"d ln(delay)/d ln(I)   {sensitivity:.2f}")
    print(f"starving current sigma NMOS {100 * spread_n:.2f} %, PMOS {100 * spread_p:.2f} %")
    print(f"tap sigma from starving devices {sigma_ps:.2f} ps, {100 * sigma_ps / args.lsb:.2f} % of the LSB"
          f" (limit {100 * SIGMA_LIMIT:.0f} %)")
    if sigma_ps > SIGMA_LIMIT * args.lsb:
        raise SystemExit("starving devices too small for the spread limit")


if __name__ == "__main__":
    main()
