#!/usr/bin/env python3

import math
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "doc" / "tables"

# corner: process table, temperature, supply, res_high_po sheet resistance (ohm/sq)
CORNERS = {
    "tt": ("tt", 27, 1.80, 325.0),
    "ss_cold": ("ss", -20, 1.71, 370.0),
    "ff_hot": ("ff", 85, 1.89, 280.0),
}
RES_TC1 = 0.514e-3
RES_TC2 = 0.122e-5
RES_TNOM = 30.0

# SIZES (um), as in the cell
PAIR_UNIT = ("pfet_01v8", 16.0, 0.5)
MIRROR = ("nfet_01v8", 8.0, 2.0)
STACK = ("pfet_01v8_lvt", 8.0, 1.0)
OTA_PAIR = ("nfet_01v8", 8.0, 1.0)
OTA_LOAD = ("pfet_01v8_lvt", 4.0, 1.0)
OTA_TAIL = ("nfet_01v8", 8.0, 2.0)
PASS_POS = ("pfet_01v8", 16.0, 1.0)
PASS_NEG = ("pfet_01v8_lvt", 24.0, 2.0)
RATIO = 8
R1_LENGTH = 23.4
R5_LENGTH = 250.0
R2_LENGTH = 77.3
R4_LENGTH = 66.6

# BUDGETS
VDS_SAT = 0.15
REFERENCE_LIMIT = 1.56
VNEG_LIMIT = 1.45
PASS_NEG_MIN = 0.15
DEVICE_MARGIN = 0.10
GATE_CAP_LIMIT = 2e-12
IC_LIMIT = 0.3


class Table:
    def __init__(self, device, process):
        path = TABLES / f"gmid_{device}_{process}.csv"
        data = np.genfromtxt(path, delimiter=",", skip_header=2)
        self.data = data

    def _length(self, length):
        rows = self.data[np.isclose(self.data[:, 0], length)]
        if rows.size == 0:
            raise SystemExit(f"no table rows at L = {length} um")
        return rows

    def vgs(self, length, density):
        """VGS at a current density (A/um), on the rising part of the curve."""
        rows = self._length(length)
        peak = np.argmax(rows[:, 3])
        rows = rows[peak:]
        return float(np.interp(math.log(density), np.log(rows[:, 2]), rows[:, 1]))

    def at(self, length, density, column):
        rows = self._length(length)
        peak = np.argmax(rows[:, 3])
        rows = rows[peak:]
        return float(np.interp(math.log(density), np.log(rows[:, 2]), rows[:, column]))


def resistance(length, sheet, temp):
    # res_high_po_0p35: one head of 345.8 ohm/sq over 0.48 um, body over 0.326 um
    delta = temp - RES_TNOM
    body = sheet * (length + 0.247) / 0.326 * (1 + RES_TC1 * delta + RES_TC2 * delta ** 2)
    return body + 345.8 / 0.482


def reference_current(table, sheet, temp):
    device, width, length = PAIR_UNIT
    r1 = resistance(R1_LENGTH, sheet, temp)
    current = 4e-6
    for _ in range(50):
        step = table.vgs(length, current / width) - table.vgs(length, current / (RATIO * width))
        current = 0.5 * current + 0.5 * step / r1
    return current, step, r1


def report(corner):
    process, temp, supply, sheet = CORNERS[corner]
    tables = {name: Table(name, process) for name in ("pfet_01v8", "pfet_01v8_lvt", "nfet_01v8")}
    vt = 8.617333e-5 * (temp + 273.15)
    pair = tables["pfet_01v8"]
    i1, step, r1 = reference_current(pair, sheet, temp)
    print(f"\n{corner}: {process}, {temp} C, {supply} V")
    print(f"  I1 {i1 * 1e6:.2f} uA, R1 {r1 / 1e3:.1f} kOhm, VGS step {step * 1e3:.1f} mV "
          f"(Vt ln {RATIO} = {vt * math.log(RATIO) * 1e3:.1f} mV, body tied to source in the table)")

    # REFERENCE
    ic_unit = pair.at(PAIR_UNIT[2], i1 / PAIR_UNIT[1], 7)
    vsg_unit = pair.vgs(PAIR_UNIT[2], i1 / PAIR_UNIT[1])
    cgg = pair.at(PAIR_UNIT[2], i1 / PAIR_UNIT[1], 6) * 1e-15 * PAIR_UNIT[1] * PAIR_UNIT[2] * (RATIO + 1)
    vgs_mirror = tables["nfet_01v8"].vgs(MIRROR[2], i1 / MIRROR[1])
    reference_stack = i1 * r1 + vsg_unit + vgs_mirror + VDS_SAT
    print(f"  pair unit {PAIR_UNIT[1]}/{PAIR_UNIT[2]}: IC {ic_unit:.2f} (limit {IC_LIMIT}), |VGS| {vsg_unit:.3f} V, "
          f"gate capacitance of the nine units {cgg * 1e12:.2f} pF (limit {GATE_CAP_LIMIT * 1e12:.0f} pF)")
    print(f"  reference stack {reference_stack:.3f} V (budget {REFERENCE_LIMIT} V)")

    # VNEG AND VPOS
    lvt = tables["pfet_01v8_lvt"]
    vsg_stack = lvt.vgs(STACK[2], i1 / STACK[1])
    vneg = 2 * vsg_stack
    ic_stack = lvt.at(STACK[2], i1 / STACK[1], 7)
    r5 = resistance(R5_LENGTH, sheet, temp)
    vpos = i1 * r5
    print(f"  VNEG stack {STACK[1]}/{STACK[2]}: IC {ic_stack:.2f}, VNEG {vneg:.3f} V (limit {VNEG_LIMIT} V), "
          f"VNEG + Vds,sat {vneg + VDS_SAT:.3f} V (limit {supply} V), VDD - VNEG {supply - vneg:.3f} V "
          f"(at least {PASS_NEG_MIN} V)")
    print(f"  VPOS {vpos:.3f} V on R5 {r5 / 1e3:.0f} kOhm")

    # CONVERTERS
    ipos = vpos / resistance(R2_LENGTH, sheet, temp)
    ineg = vneg / resistance(R4_LENGTH, sheet, temp)
    print(f"  IPOS {ipos * 1e6:.1f} uA, INEG {ineg * 1e6:.1f} uA, ITOTAL {(ipos + ineg) * 1e6:.1f} uA")
    nfet = tables["nfet_01v8"]
    for name, common_mode in (("OTA_P", vpos), ("OTA_N", vneg)):
        vgs_pair = nfet.vgs(OTA_PAIR[2], i1 / 2 / OTA_PAIR[1])
        vsg_load = lvt.vgs(OTA_LOAD[2], i1 / 2 / OTA_LOAD[1])
        tail = common_mode - vgs_pair
        pair_vds = supply - vsg_load - tail
        print(f"  {name}: common mode {common_mode:.3f} V, tail VDS {tail:.3f} V, pair VDS {pair_vds:.3f} V "
              f"(each at least {VDS_SAT + DEVICE_MARGIN:.2f} V)")
    vsg_pos = pair.vgs(PASS_POS[2], ipos / PASS_POS[1])
    vsg_neg = lvt.vgs(PASS_NEG[2], ineg / PASS_NEG[1])
    ic_pos = pair.at(PASS_POS[2], ipos / PASS_POS[1], 7)
    ic_neg = lvt.at(PASS_NEG[2], ineg / PASS_NEG[1], 7)
    print(f"  pass P {PASS_POS[1]}/{PASS_POS[2]}: IC {ic_pos:.1f}, gate {supply - vsg_pos:.3f} V; "
          f"pass N {PASS_NEG[1]}/{PASS_NEG[2]}: IC {ic_neg:.1f}, gate {supply - vsg_neg:.3f} V, "
          f"OTA_N output floor {vneg - nfet.vgs(OTA_PAIR[2], i1 / 2 / OTA_PAIR[1]) + VDS_SAT:.3f} V")


def main():
    for corner in CORNERS:
        report(corner)


if __name__ == "__main__":
    main()
