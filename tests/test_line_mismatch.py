import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import line_mismatch  # noqa: E402

NETLIST = """.subckt cell A B VDD VSS
xn_1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w=9 in a comment
xp_1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.77 l=1 ad=0.51 as=0.51 pd=4.12 ps=4.12
xr_1 A B VSS sky130_fd_pr__res_high_po_0p35 l=7.8
.ends cell
.subckt other A B VSS
xn_2 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
.ends other
"""


# KIT CONSTANTS

def test_vt_matching_constants_are_the_kits():
    constants = line_mismatch.pelgrom()
    assert constants["nfet_01v8"] == pytest.approx(3.356e-3)
    assert constants["pfet_01v8_lvt"] > 2 * constants["nfet_01v8"]


# NETLIST

def test_devices_carry_gate_model_and_size_of_their_own_line():
    devices = line_mismatch.parse_devices(NETLIST, lambda name, cell: True)
    assert [(name, gate, model, w, l, cell) for _, name, gate, model, w, l, cell in devices] == [
        ("xn_1", "B", "nfet_01v8", 4.0, 2.0, "cell"),
        ("xp_1", "B", "pfet_01v8_lvt", 1.77, 1.0, "cell"),
        ("xn_2", "B", "nfet_01v8", 1.0, 4.0, "other"),
    ]


def test_the_filter_picks_devices_by_name_and_cell():
    devices = line_mismatch.parse_devices(NETLIST, lambda name, cell: cell == "other")
    assert [name for _, name, *_ in devices] == ["xn_2"]


def test_a_device_without_a_width_fails():
    with pytest.raises(KeyError):
        line_mismatch.parse_devices(NETLIST.replace(" w=1 l=4", " l=4"), lambda name, cell: True)


def test_quiet_wraps_only_the_named_instance():
    text = "xbias vdd 0 pd itotal bias_core\nxline vdd 0 ibias delay_line\n"
    quiet = line_mismatch.quiet(text, "xbias vdd 0 pd itotal bias_core", "quiet_core")
    assert ".subckt quiet_core p0 p1 p2 p3 mismatch_factor=0\nxin p0 p1 p2 p3 bias_core\n.ends" in quiet
    assert "xbias vdd 0 pd itotal quiet_core" in quiet
    assert "xline vdd 0 ibias delay_line" in quiet


# RESISTOR STRING

def test_equal_units_in_series_match_one_long_resistor():
    constant = 2.060e-2
    assert line_mismatch.resistor_sigma([7.8]) == pytest.approx(constant / math.sqrt(0.35 * 7.8))
    assert line_mismatch.resistor_sigma([7.8] * 4) == pytest.approx(constant / math.sqrt(0.35 * 31.2))


def test_unequal_units_weigh_by_length_in_either_order():
    constant = 2.060e-2
    expected = math.sqrt((2 / 3) ** 2 * constant ** 2 / (0.35 * 2) + (1 / 3) ** 2 * constant ** 2 / (0.35 * 1))
    assert line_mismatch.resistor_sigma([2.0, 1.0]) == pytest.approx(expected)
    assert line_mismatch.resistor_sigma([1.0, 2.0]) == pytest.approx(expected)
