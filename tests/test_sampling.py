import math

import pytest

from tdc import measure, sampling

TAPS = sampling.TAPS


def flops(thresholds):
    """Bits of ideal flops: each reads 1 when D leads STOP by more than its own threshold."""
    return lambda offsets: [offset > threshold for offset, threshold in zip(offsets, thresholds)]


def converge(thresholds, start):
    read = flops(thresholds)
    brackets = [start] * TAPS
    for _ in range(sampling.ROUNDS):
        brackets = sampling.bisect(brackets, read([0.5 * (late + early) for late, early in brackets]))
    return sampling.decisions(brackets, start)


# COARSE WINDOW

def test_coarse_window_spans_the_decisions_with_margin():
    offsets = [sampling.COARSE_FIRST - k * sampling.COARSE_STEP for k in range(TAPS)]
    bits = flops([-500e-12] * TAPS)(offsets)
    late, early = sampling.coarse_window(offsets, bits)
    below = max(offset for offset in offsets if offset < -500e-12)
    above = min(offset for offset in offsets if offset > -500e-12)
    assert above - below == pytest.approx(sampling.COARSE_STEP)
    assert late == pytest.approx(below - sampling.MARGIN)
    assert early == pytest.approx(above + sampling.MARGIN)


def test_coarse_window_does_not_depend_on_flop_order():
    offsets = [sampling.COARSE_FIRST - k * sampling.COARSE_STEP for k in range(TAPS)]
    bits = flops([-500e-12] * TAPS)(offsets)
    forward = sampling.coarse_window(offsets, bits)
    backward = sampling.coarse_window(offsets[::-1], bits[::-1])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("offsets, bits", [
    ([], []),
    ([1e-12, 2e-12], [True]),
    ([1e-12, math.nan], [False, True]),
    ([1e-12, 2e-12], [True, True]),
    ([1e-12, 2e-12], [False, False]),
])
def test_coarse_window_rejects_bad_input(offsets, bits):
    with pytest.raises(measure.MeasureError):
        sampling.coarse_window(offsets, bits)


# BISECTION

def test_bisection_finds_each_flop_within_its_resolution():
    thresholds = [-520e-12 + 0.37e-12 * k for k in range(TAPS)]
    thresholds[9] = -506e-12
    start = (-540e-12, -490e-12)
    found = converge(thresholds, start)
    resolution = (start[1] - start[0]) / 2 ** sampling.ROUNDS
    assert max(abs(a - b) for a, b in zip(found, thresholds)) <= resolution
    assert sampling.spread(found) == pytest.approx(sampling.spread(thresholds), abs=2 * resolution)


def test_bisection_keeps_late_and_early_apart():
    late, early = sampling.bisect([(-10e-12, 10e-12)] * 2, [True, False])
    assert late == pytest.approx((-10e-12, 0.0))
    assert early == pytest.approx((0.0, 10e-12))


def test_decision_outside_the_window_fails():
    thresholds = [-500e-12] * TAPS
    thresholds[4] = -600e-12
    with pytest.raises(measure.MeasureError, match="flop 4"):
        converge(thresholds, (-540e-12, -490e-12))


def test_bisection_of_unequal_lists_fails():
    with pytest.raises(measure.MeasureError):
        sampling.bisect([(0.0, 1e-12)] * 3, [True, False])


# SPREAD

def test_spread_is_largest_minus_smallest_in_either_order():
    values = [-500e-12] * TAPS
    values[3], values[20] = -503e-12, -498.5e-12
    assert sampling.spread(values) == pytest.approx(4.5e-12)
    assert sampling.spread(values[::-1]) == pytest.approx(4.5e-12)


@pytest.mark.parametrize("values", [[], [-500e-12] * (TAPS - 1), [math.nan] + [-500e-12] * (TAPS - 1)])
def test_spread_rejects_bad_input(values):
    with pytest.raises(measure.MeasureError):
        sampling.spread(values)
