import os
import re
from pathlib import Path

import pytest

from tdc import deck

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
COPY = ROOT / "benches/r1_copy.inc"
DESIGN_I1 = 4e-6
UNIT = "sky130_fd_pr__res_high_po_0p35 l=7.8"

CORNERS = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def known_deck(current, units, res, temp):
    """A stand-in core with the testbench's names (xbias, xref, nr1), whose string carries a known current.

    Only the kit's passive cards are read, which keeps a run far below a second.
    """
    string = ["VDD"] + [f"r1_{n}" for n in range(1, units)] + ["nr1"]
    resistors = "\n".join(f"xr1_{n + 1} {top} {bottom} VSS {UNIT}" for n, (top, bottom) in enumerate(zip(string, string[1:])))
    return f"""I1 reading on a known current
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_{res}.spice
.include {KIT}/continuous/parameters_cap_{res}.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/rescap/{CORNERS[res]}.spice
.temp {temp}

.subckt known_core VDD VSS
xref VDD VSS known_reference
.ends known_core

.subckt known_reference VDD VSS
{resistors}
iknown nr1 VSS {current}
.ends known_reference

vdd vdd 0 1.8
xbias vdd 0 known_core
.include {COPY}

.control
op
print i(vr1_copy)
.endc
.end
"""


def reading(folder, current, units=3, res="nom", temp=27):
    log, _ = deck.run(folder, "known", known_deck(current, units, res, temp))
    return float(re.search(r"(?m)^i\(vr1_copy\)\s*=\s*(\S+)", log)[1])


def within(value, expected, tolerance=0.01):
    return abs(value / expected - 1) <= tolerance


@pytest.mark.parametrize("res, temp", [("nom", 27), ("high", -20), ("low", 85)])
def test_known_current_is_read(tmp_path, res, temp):
    assert within(reading(tmp_path, DESIGN_I1, res=res, temp=temp), DESIGN_I1)


def test_twice_the_current_fails_the_check(tmp_path):
    value = reading(tmp_path, 2 * DESIGN_I1)
    assert within(value, 2 * DESIGN_I1)
    assert not within(value, DESIGN_I1)


def test_a_copy_unlike_r1_fails_the_check(tmp_path):
    assert not within(reading(tmp_path, DESIGN_I1, units=2), DESIGN_I1)


def test_copy_has_the_units_of_r1():
    def units(text, prefix):
        return [" ".join(line.split()[4:]) for line in text.splitlines() if line.lower().startswith(prefix)]

    r1 = units((ROOT / "cells/bias_core.spice").read_text(), "xr1_")
    copy = units(COPY.read_text(), "xr1_copy_")
    assert r1 == [UNIT] * 3
    assert copy == r1
