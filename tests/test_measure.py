import math

import pytest

from tdc import measure

LSB = 250e-12


def converter(lsb, offset_lsb=0.0, skip=None, glitch=None):
    def code(interval):
        value = min(max(math.floor(interval / lsb - offset_lsb), 0), 31)
        if skip is not None and value == skip:
            value = skip + 1
        if glitch is not None and abs(interval - glitch[0]) < 1e-15:
            value = glitch[1]
        return value
    return code


def run(code, lsb=LSB, offset=0.0):
    intervals = measure.sweep_plan(lsb, offset)
    return intervals, [code(interval) for interval in intervals]


# SWEEP

def test_ideal_converter():
    intervals, codes = run(converter(LSB))
    figures = measure.sweep_figures(intervals, codes, 0.5 * LSB)
    assert figures["missing_codes"] == 0
    assert figures["monotonic_errors"] == 0
    assert figures["lsb_ps"] == pytest.approx(250, rel=0.02)
    assert figures["code_error_lsb"] <= 0.5 + 1e-9


def test_lsb_of_a_slower_line_is_not_halved():
    intervals, codes = run(converter(2 * LSB), lsb=2 * LSB)
    assert measure.sweep_figures(intervals, codes, LSB)["lsb_ps"] == pytest.approx(500, rel=0.02)


def test_offset_counts_as_code_error():
    intervals, codes = run(converter(LSB, offset_lsb=4), offset=4)
    figures = measure.sweep_figures(intervals, codes, 0.5 * LSB)
    assert figures["missing_codes"] == 0
    assert figures["lsb_ps"] == pytest.approx(250, rel=0.02)
    assert 3.5 <= figures["code_error_lsb"] <= 4.6
    assert figures["offset_lsb"] == pytest.approx(4, abs=0.3)


def test_negative_offset_counts_too():
    intervals, codes = run(converter(LSB, offset_lsb=-1.5), offset=-1.5)
    figures = measure.sweep_figures(intervals, codes, 0.5 * LSB)
    assert figures["missing_codes"] == 0
    assert 1.2 <= figures["code_error_lsb"] <= 2.1
    assert figures["offset_lsb"] == pytest.approx(-1.5, abs=0.3)


def test_missing_code():
    intervals, codes = run(converter(LSB, skip=17))
    assert measure.sweep_figures(intervals, codes, 0.5 * LSB)["missing_codes"] == 1


@pytest.mark.parametrize("glitch_code", [3, 29])
def test_code_that_falls_is_counted(glitch_code):
    intervals, codes = run(converter(LSB))
    where = intervals[40]
    intervals, codes = run(converter(LSB, glitch=(where, glitch_code)))
    figures = measure.sweep_figures(intervals, codes, 0.5 * LSB)
    assert figures["monotonic_errors"] == 1


def test_reversed_converter_fails():
    intervals, codes = run(converter(LSB))
    with pytest.raises(measure.MeasureError):
        measure.sweep_figures(intervals, codes[::-1], 0.5 * LSB)


def test_shot_without_result():
    intervals, codes = run(converter(LSB))
    codes[10] = None
    figures = measure.sweep_figures(intervals, codes, 0.5 * LSB)
    assert figures["failed_shots"] == 1
    assert figures["missing_codes"] == 0


@pytest.mark.parametrize("intervals, codes", [
    ([0.0, float("nan")], [0, 1]),
    ([0.0, 1e-10], [0, 40]),
    ([1e-10, 0.0], [0, 1]),
    ([0.0, 1e-10], [0]),
    ([], []),
])
def test_garbled_sweep_fails(intervals, codes):
    with pytest.raises(measure.MeasureError):
        measure.sweep_figures(intervals, codes, 1e-10)


def test_sweep_plan_reaches_both_ends():
    for offset in (-3.0, 0.0, 2.5):
        plan = measure.sweep_plan(LSB, offset)
        assert plan[0] <= (-2 + min(0, offset)) * LSB + 1e-18
        assert plan[-1] >= (34 + max(0, offset)) * LSB - 1e-18
        assert plan[1] - plan[0] == pytest.approx(0.5 * LSB)


# LINE

def taps(delays, start=1e-9):
    times = [start]
    for delay in delays:
        times.append(times[-1] + delay)
    return times


@pytest.mark.parametrize("odd", [300e-12, 200e-12])
@pytest.mark.parametrize("place", [0, 30])
def test_dnl_of_one_odd_stage(odd, place):
    delays = [LSB] * 31
    delays[place] = odd
    mean = sum(delays) / 31
    assert measure.dnl(taps(delays)) == pytest.approx(abs(odd / mean - 1), rel=1e-9)


def test_dnl_picks_the_worst_of_both_signs():
    for pair in ((260e-12, 200e-12), (200e-12, 260e-12)):
        delays = [LSB] * 31
        delays[3], delays[20] = pair
        mean = sum(delays) / 31
        assert measure.dnl(taps(delays)) == pytest.approx(1 - 200e-12 / mean, rel=1e-9)


def test_mean_tap_delay():
    assert measure.mean_tap_delay(taps([LSB] * 31)) == pytest.approx(LSB)


@pytest.mark.parametrize("times", [taps([LSB] * 30), taps([LSB] * 15 + [-LSB] + [LSB] * 15), [float("nan")] * 32])
def test_garbled_taps_fail(times):
    with pytest.raises(measure.MeasureError):
        measure.dnl(times)


def test_drift_both_directions():
    assert measure.drift_pct({-20: 0.99e-10, 27: 1e-10, 85: 1.015e-10}) == pytest.approx(1.5)
    assert measure.drift_pct({-20: 1.02e-10, 27: 1e-10, 85: 0.995e-10}) == pytest.approx(2.0)


@pytest.mark.parametrize("table", [{-20: 1e-10, 85: 1e-10}, {27: 1e-10}, {27: 1e-10, 85: float("nan")}])
def test_garbled_drift_fails(table):
    with pytest.raises(measure.MeasureError):
        measure.drift_pct(table)


# WAKE

def settling(tau, final=30e-6, release=50e-9, end=2e-6, points=4000):
    times = [end * n / points for n in range(points + 1)]
    return times, [0.0 if time < release else final * (1 - math.exp(-(time - release) / tau)) for time in times]


def test_wake_of_first_order_settling():
    times, current = settling(60e-9)
    assert measure.wake_time(times, current, 50e-9, 7.5e-6) == pytest.approx(60e-9 * math.log(100), abs=1e-9)


def test_slower_wake_is_longer():
    fast = measure.wake_time(*settling(30e-9), 50e-9, 7.5e-6)
    slow = measure.wake_time(*settling(90e-9), 50e-9, 7.5e-6)
    assert slow == pytest.approx(3 * fast, rel=0.02)


def test_dead_core_gives_run_length():
    times, current = settling(60e-9, final=2e-9)
    assert measure.wake_time(times, current, 50e-9, 7.5e-6) == pytest.approx(2e-6 - 50e-9)


@pytest.mark.parametrize("case", ["short", "release", "nan"])
def test_garbled_wake_fails(case):
    times, current = settling(60e-9)
    release = 50e-9
    if case == "short":
        current = current[:-1]
    elif case == "release":
        release = 3e-6
    else:
        current[5] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.wake_time(times, current, release, 7.5e-6)


# LOGS

def test_read_values():
    text = "Circuit: x\ntap_t0 = 1.5e-09 at= 2e-09\nlsb = 2.5e-10\nlsb = 2.6e-10\nnote = failed\n"
    values = measure.read_values(text)
    assert values["tap_t0"] == [1.5e-9]
    assert measure.need(values, "lsb") == 2.6e-10
    with pytest.raises(measure.MeasureError):
        measure.need(values, "note")
