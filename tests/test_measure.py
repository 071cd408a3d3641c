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


def test_sweep_plan_with_narrow_ends():
    for offset in (-0.4, 0.3):
        plan = measure.sweep_plan(LSB, offset, low=-1.0, high=33.0)
        assert plan[0] <= (-1 + min(0, offset)) * LSB + 1e-18
        assert plan[-1] >= (33 + max(0, offset)) * LSB - 1e-18
        assert len(plan) == int(round((34 + abs(offset)) / 0.5)) + 1


# LINEARITY

def located(lsb=LSB, offset=0.0, moved=None, lost=()):
    found = {k: (k + offset) * lsb for k in range(1, 32)}
    for k, shift in (moved or {}).items():
        found[k] += shift * lsb
    for k in lost:
        found[k] = None
    return found


@pytest.mark.parametrize("lsb", [LSB, 2 * LSB])
def test_ideal_line_with_offset_has_no_inl_or_dnl(lsb):
    found = located(lsb, offset=0.7)
    assert max(abs(value) for value in measure.transition_inl(found).values()) < 1e-9
    assert max(abs(value) for value in measure.code_dnl(found).values()) < 1e-9
    assert len(measure.code_dnl(found)) == 30


@pytest.mark.parametrize("shift", [0.25, -0.4])
def test_one_moved_transition(shift):
    found = located(moved={10: shift})
    inl = measure.transition_inl(found)
    dnl = measure.code_dnl(found)
    assert inl[10] == pytest.approx(shift)
    assert inl[9] == pytest.approx(0, abs=1e-9) and inl[11] == pytest.approx(0, abs=1e-9)
    assert dnl[9] == pytest.approx(shift)
    assert dnl[10] == pytest.approx(-shift)


def test_endpoints_set_the_line():
    inl = measure.transition_inl(located(moved={31: 0.6}))
    assert inl[1] == pytest.approx(0, abs=1e-9) and inl[31] == pytest.approx(0, abs=1e-9)
    assert inl[16] == pytest.approx(-0.3, abs=0.01)


def test_lost_transition_is_left_out():
    found = located(lost=(12,))
    assert 12 not in measure.transition_inl(found)
    assert set(measure.code_dnl(found)) == set(range(1, 31)) - {11, 12}


def test_linearity_needs_two_transitions():
    found = located(lost=range(2, 32))
    with pytest.raises(measure.MeasureError):
        measure.transition_inl(found)
    with pytest.raises(measure.MeasureError):
        measure.code_dnl(found)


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


# NOISE

SWEEP = [10 ** (3 + n / 20) for n in range(161)]


def test_white_noise_band():
    density = [2e-9] * len(SWEEP)
    assert measure.band_rms(SWEEP, density, 1e6, 1e8) == pytest.approx(2e-9 * math.sqrt(1e8 - 1e6), rel=1e-9)


def test_flicker_noise_band_off_the_grid():
    density = [1 / math.sqrt(f) for f in SWEEP]
    assert measure.band_rms(SWEEP, density, 3.3e5, 7.7e8) == pytest.approx(math.sqrt(math.log(7.7e8 / 3.3e5)), rel=1e-6)


def test_integrator_noise_band():
    density = [1e3 / f for f in SWEEP]
    expected = 1e3 * math.sqrt(1 / 6.5e8 - 1 / 1e11)
    assert measure.band_rms(SWEEP, density, 6.5e8, 1e11) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("case", ["swapped", "outside", "falling", "negative", "nan", "short"])
def test_garbled_noise_fails(case):
    frequencies, density, low, high = list(SWEEP), [1e-9] * len(SWEEP), 1e6, 1e8
    if case == "swapped":
        low, high = high, low
    elif case == "outside":
        high = 1e12
    elif case == "falling":
        frequencies = frequencies[::-1]
    elif case == "negative":
        density[40] = -1e-9
    elif case == "nan":
        density[40] = float("nan")
    else:
        density = density[:-1]
    with pytest.raises(measure.MeasureError):
        measure.band_rms(frequencies, density, low, high)


def test_line_jitter_parts():
    total, own, bias = measure.line_jitter(32, 100e-15, LSB, 1e-3)
    assert own == pytest.approx(math.sqrt(32) * 100e-15)
    assert bias == pytest.approx(8e-12)
    assert total == pytest.approx(math.hypot(own, bias))
    with pytest.raises(measure.MeasureError):
        measure.line_jitter(32, -100e-15, LSB, 1e-3)


# LOGS

def test_read_values():
    text = "Circuit: x\ntap_t0 = 1.5e-09 at= 2e-09\nlsb = 2.5e-10\nlsb = 2.6e-10\nnote = failed\n"
    values = measure.read_values(text)
    assert values["tap_t0"] == [1.5e-9]
    assert measure.need(values, "lsb") == 2.6e-10
    with pytest.raises(measure.MeasureError):
        measure.need(values, "note")


# FIRST SHOT AFTER WAKE-UP

def test_mid_code_interval():
    assert measure.mid_code_interval(LSB, 30) == pytest.approx(7.625e-9, rel=1e-9)
    assert measure.mid_code_interval(2 * LSB, 30) == pytest.approx(15.25e-9, rel=1e-9)
    assert measure.mid_code_interval(LSB, 0) == pytest.approx(125e-12, rel=1e-9)


@pytest.mark.parametrize("lsb, code", [(0.0, 30), (-LSB, 30), (math.nan, 30), (LSB, 32), (LSB, -1), (LSB, 2.5)])
def test_mid_code_interval_refuses(lsb, code):
    with pytest.raises(measure.MeasureError):
        measure.mid_code_interval(lsb, code)


@pytest.mark.parametrize("first, repeat", [(28, 30), (30, 28)])
def test_first_shot_difference_in_both_orders(first, repeat):
    figures = measure.first_shot_figures([first, repeat, repeat, repeat])
    assert figures["code_difference"] == 2
    assert (figures["first_code"], figures["repeat_code"]) == (first, repeat)


def test_first_shot_equal():
    assert measure.first_shot_figures([30, 30, 30, 30])["code_difference"] == 0


@pytest.mark.parametrize("codes", [[30, 29, 30, 30], [30, 30, 31, 30], [30, 30, 30], [30, None, 30, 30],
                                   [None, 30, 30, 30], [30, 30, 30, 30, 30], [30, 33, 33, 33]])
def test_first_shot_refuses(codes):
    with pytest.raises(measure.MeasureError):
        measure.first_shot_figures(codes)


def test_first_start_after_ready():
    measure.check_first_start(545.5e-9, 547.3e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_first_start(547.4e-9, 547.3e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_first_start(540e-9, 547.3e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_first_start(math.nan, 547.3e-9, 5e-9)


@pytest.mark.parametrize("codes, shift", [([30, 30, 30, 30], 0.0), ([30, 30, 31, 30], -0.5),
                                          ([30, 29, 30, 30], 0.5), ([31, 30, 30, 30], 0.0)])
def test_mid_code_shift(codes, shift):
    assert measure.mid_code_shift(codes) == shift


@pytest.mark.parametrize("codes", [[30, 29, 31, 30], [30, 30, None, 30], [30, 30, 30]])
def test_mid_code_shift_refuses(codes):
    with pytest.raises(measure.MeasureError):
        measure.mid_code_shift(codes)


# FLOP DECISIONS

def test_split_by_bit_keeps_each_offset_with_its_bit_in_either_order():
    offsets, bits = [3e-12, -2e-12, 1e-12, -5e-12], [True, False, True, False]
    for order in (slice(None), slice(None, None, -1)):
        zeros, ones = measure.split_by_bit(offsets[order], bits[order], "test")
        assert sorted(zeros) == [-5e-12, -2e-12]
        assert sorted(ones) == [1e-12, 3e-12]


@pytest.mark.parametrize("offsets, bits", [
    ([], []),
    ([1e-12], [True, False]),
    ([1e-12, math.nan], [True, False]),
    ([1e-12, 2e-12], [False, False]),
])
def test_split_by_bit_rejects_bad_input(offsets, bits):
    with pytest.raises(measure.MeasureError):
        measure.split_by_bit(offsets, bits, "test")
