import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import line_current  # noqa: E402

ROW = {"line": 30e-6, "law": 9e-6, "trk": 2.5e-6, "neg": 1.0e-6}
DRAWN = {"replica": 1.0, "trk": 1.0, "neg": 1.0}


# LAW AND LINE CURRENT

def test_drawn_weights_give_the_simulated_line_current():
    assert line_current.law_ratio(ROW, DRAWN) == pytest.approx(1.0)
    assert line_current.line_current(ROW, DRAWN) == pytest.approx(30e-6)


def test_copies_subtract_from_the_law():
    more_trk = {**DRAWN, "trk": 1.4}
    more_neg = {**DRAWN, "neg": 2.0}
    assert line_current.law_ratio(ROW, more_trk) == pytest.approx((9 - 3.5 - 1) / 5.5)
    assert line_current.law_ratio(ROW, more_neg) == pytest.approx((9 - 2.5 - 2) / 5.5)


def test_replica_weight_scales_the_line():
    assert line_current.line_current(ROW, {**DRAWN, "replica": 2.0}) == pytest.approx(60e-6)


# DRIFT

def test_drift_takes_the_worst_temperature_either_side():
    flat = dict.fromkeys(line_current.TEMPERATURES, 1.0)
    assert line_current.drift(flat) == 0.0
    cold = {**flat, -20: 1.015, 85: 0.99}
    hot = {**flat, -20: 0.99, 85: 1.015}
    assert line_current.drift(cold) == pytest.approx(1.5)
    assert line_current.drift(hot) == pytest.approx(1.5)
    assert line_current.drift(cold, {-20: 1 / 1.015}) == pytest.approx(1.0)


def test_lsb_curve_follows_the_grid_and_refuses_outside():
    # delay = 300 ps (I / 30 uA)^-0.5 at every temperature; a current rising 10 % speeds the line
    fits = {("tt", 1.8, t): ([0.0, -0.5, math.log(300.0) + 0.5 * math.log(30.0)], 24.0, 37.5)
            for t in line_current.TEMPERATURES}
    current = {t: 30.0 for t in line_current.TEMPERATURES}
    current[85] = 33.0
    curve = line_current.lsb_curve(current, fits, "tt", 1.8)
    assert curve[27] == pytest.approx(1.0)
    assert curve[85] == pytest.approx(1.1 ** -0.5)
    current[-20] = 15.0
    with pytest.raises(SystemExit):
        line_current.lsb_curve(current, fits, "tt", 1.8)
