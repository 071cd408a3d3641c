import math
import random
import re
from pathlib import Path

import pytest

from tdc import deck, measure, model, sweep

LSB = 250e-12
CASES = Path(__file__).parent / "cases"


# APERTURE

def test_aperture_between_last_zero_and_first_one():
    offsets = [n * 10e-12 for n in range(-5, 11)]
    bits = [offset > 25e-12 for offset in offsets]
    value, step = model.aperture(offsets, bits)
    assert value == pytest.approx(25e-12)
    assert step == pytest.approx(10e-12)


def test_aperture_does_not_depend_on_flop_order():
    offsets = [n * 10e-12 for n in range(-5, 11)]
    pairs = [(offset, offset > -15e-12) for offset in offsets]
    for order in (pairs, pairs[::-1]):
        value, _ = model.aperture([p[0] for p in order], [p[1] for p in order])
        assert value == pytest.approx(-15e-12)


def test_aperture_with_late_data_reading_one_fails():
    offsets = [n * 10e-12 for n in range(10)]
    with pytest.raises(measure.MeasureError):
        model.aperture(offsets, [offset < 45e-12 for offset in offsets])


@pytest.mark.parametrize("offsets, bits", [
    ([], []),
    ([1e-12, 2e-12], [True]),
    ([1e-12, math.nan], [False, True]),
    ([1e-12, 2e-12, 3e-12], [True, True, True]),
])
def test_aperture_rejects_bad_input(offsets, bits):
    with pytest.raises(measure.MeasureError):
        model.aperture(offsets, bits)


# LINE AND OFFSET

def test_line_parameters_from_tap_times():
    start = 600e-9
    values = {"line_in": [start + 100e-12], "launched_at": [start + 80e-12]}
    values |= {f"tap{k}": [start + 100e-12 + (k + 1) * LSB] for k in range(32)}
    found = model.line_parameters(values, start)
    assert found["entry_delay"] == pytest.approx(100e-12)
    assert found["launch_delay"] == pytest.approx(80e-12)
    assert found["stage_delay"] == pytest.approx([LSB] * 32)


def test_line_parameters_need_every_tap():
    values = {"line_in": [1e-10], "launched_at": [1e-10]} | {f"tap{k}": [(k + 1) * LSB] for k in range(31)}
    with pytest.raises(measure.MeasureError):
        model.line_parameters(values, 0.0)


def test_offset_counts_start_path_against_stop_path():
    parameters = {"entry_delay": 100e-12, "stage_delay": [LSB] * 32, "aperture": 50e-12, "clock_delay": [400e-12] * 32}
    assert model.model_offset(parameters, LSB) == pytest.approx((100 + 250 + 50 - 400) / 250 - 1)
    parameters["clock_delay"] = [300e-12] * 32
    assert model.model_offset(parameters, LSB) == pytest.approx((100 + 250 + 50 - 300) / 250 - 1)


# CURRENT

def ringing(times, current, amplitude, until):
    """Samples of current that ring from step to step as the trapezoidal rule does, up to until.

    Like ngspice at a breakpoint, the caller follows until with a short step.
    """
    sign = [1 if n % 2 else -1 for n in range(len(times))]
    return [current(time) + (amplitude * s if time <= until else 0.0) for time, s in zip(times, sign)]


def test_charge_mean_removes_ringing_on_uneven_steps():
    times, time = [], 0.0
    for n in range(200):
        times.append(time)
        time += (1.0 if n % 3 else 0.37) * 1e-9
    values = ringing(times, lambda t: 22e-6, 3.5e-6, until=1.0)
    means = model.charge_mean(times, values, 4e-9)
    assert max(abs(mean / 22e-6 - 1) for mean in means[10:]) < 1e-9


def test_charge_mean_does_not_jump_where_the_ringing_stops():
    times = [n * 1e-9 for n in range(541)] + [540.01e-9 + n * 0.1e-9 for n in range(600)]
    values = ringing(times, lambda t: 22e-6, 3.5e-6, until=540e-9)
    means = model.charge_mean(times, values, 4e-9)
    assert max(abs(mean / 22e-6 - 1) for mean in means[10:]) < 1e-3


def test_charge_mean_of_a_step_follows_its_window():
    times = [float(n) for n in range(20)]
    values = [0.0] * 10 + [1.0] * 10
    means = model.charge_mean(times, values, 3.0)
    assert means[9] == 0.0
    assert means[10] == pytest.approx(0.5 / 3)
    assert means[11] == pytest.approx(1.5 / 3)
    assert means[13] == pytest.approx(1.0)


@pytest.mark.parametrize("times, values, window", [
    ([0.0, 1.0], [1.0], 1.0),
    ([], [], 1.0),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 1.0),
    ([0.0, 1.0], [1.0, math.nan], 1.0),
    ([0.0, 1.0], [1.0, 1.0], 0.0),
])
def test_charge_mean_rejects_bad_input(times, values, window):
    with pytest.raises(measure.MeasureError):
        model.charge_mean(times, values, window)


def write_itotal(path, times, values):
    path.write_text("".join(f" {time:.10e}  {value:.10e} \n" for time, value in zip(times, values)))


WAKE_RELEASE = 30.05e-9
WAKE_TAU = 60e-9


def wake_table(sign=1.0):
    """ITOTAL rising from PD release, ringing on 1 ns steps until ARM and quiet after it."""
    times = [n * 1e-9 for n in range(541)] + [540.01e-9 + n * 0.1e-9 for n in range(1100)]

    def current(time):
        return sign * 22e-6 * (1 - math.exp(-(time - WAKE_RELEASE) / WAKE_TAU)) if time > WAKE_RELEASE else 0.0
    return times, ringing(times, current, sign * 3.5e-6, until=540e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_current_wakes_as_the_core_does(tmp_path, sign):
    write_itotal(tmp_path / "itotal.txt", *wake_table(sign))
    settled, wake = model.settled_current(tmp_path / "itotal.txt", WAKE_RELEASE)
    assert settled == pytest.approx(22e-6, rel=1e-4)
    assert wake == pytest.approx(WAKE_TAU * math.log(100), abs=4e-9)


def test_settled_current_counts_from_release(tmp_path):
    write_itotal(tmp_path / "itotal.txt", *wake_table())
    _, early = model.settled_current(tmp_path / "itotal.txt", WAKE_RELEASE)
    _, late = model.settled_current(tmp_path / "itotal.txt", WAKE_RELEASE + 20e-9)
    assert early - late == pytest.approx(20e-9)


def test_settled_current_of_a_garbled_table_fails():
    with pytest.raises(deck.SimulationError):
        model.settled_current(CASES / "model_itotal_garbled.txt", WAKE_RELEASE)


def test_settled_current_without_samples_before_start_fails(tmp_path):
    write_itotal(tmp_path / "itotal.txt", [model.START_AT, model.START_AT + 1e-9], [22e-6, 22e-6])
    with pytest.raises(measure.MeasureError):
        model.settled_current(tmp_path / "itotal.txt", WAKE_RELEASE)


def test_settled_current_of_a_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        model.settled_current(tmp_path / "itotal.txt", WAKE_RELEASE)


# COMPARISON

def test_code_difference_is_the_largest_either_way():
    assert model.code_difference([1, 2, 3, 9], [1, 4, 3, 8]) == 2
    assert model.code_difference([1, 4, 3, 8], [1, 2, 3, 9]) == 2


@pytest.mark.parametrize("left, right", [([1, None], [1, 2]), ([1, 2], [None, 2]), ([1, 2], [1]), ([], [])])
def test_code_difference_fails_on_missing_codes(left, right):
    with pytest.raises(measure.MeasureError):
        model.code_difference(left, right)


def test_model_lines_are_read_in_shot_order():
    text = "shot 1 code 7 ovf 0\nshot 0 code 3 ovf 0\nshot 2 none\nitotal = 3e-05\n"
    assert model.read_model_codes(text, 3) == [3, 7, None]


@pytest.mark.parametrize("text", ["shot 0 code 3 ovf 0\n", "shot 0 code x ovf 0\nshot 1 none\n"])
def test_model_lines_missing_or_garbled_fail(text):
    with pytest.raises(measure.MeasureError):
        model.read_model_codes(text, 2)


# MODEL IN ICARUS

def ideal(lsb, aperture=0.0, clock=0.0):
    return {"itotal_settled": 30e-6, "wake_time": 200e-9, "launch_delay": 150e-12, "hit_delay": 150e-12,
            "entry_delay": 0.0, "aperture": aperture, "stage_delay": [lsb] * 32, "clock_delay": [clock] * 32}


def convert(tmp_path, parameters, intervals):
    model.write_parameters(tmp_path / "parameters.txt", parameters)
    shots = [(model.SHOTS_AT + n * sweep.SHOT_PERIOD, interval) for n, interval in enumerate(intervals)]
    return model.run_model(tmp_path, tmp_path / "parameters.txt", shots)


def test_model_codes_follow_its_parameters(tmp_path):
    lsb = 200e-12
    intervals = [1.01e-9, 3.05e-9, 7.3e-9]
    assert convert(tmp_path, ideal(lsb), intervals) == [5, 15, 31]


def test_model_aperture_and_tree_shift_codes_the_right_way(tmp_path):
    lsb = 200e-12
    assert convert(tmp_path, ideal(lsb, aperture=100e-12), [1.05e-9]) == [4]
    assert convert(tmp_path, ideal(lsb, clock=100e-12), [1.05e-9]) == [5]
    assert convert(tmp_path, ideal(lsb, clock=300e-12), [1.05e-9]) == [6]


def test_model_stop_before_start_reads_zero_in_every_shot(tmp_path):
    assert convert(tmp_path, ideal(LSB), [-300e-12, -300e-12, 1.01e-9, -100e-12]) == [0, 0, 4, 0]


def test_model_bench_windows_follow_the_shot_period():
    text = (model.ROOT / "benches/model_tb.sv").read_text()
    found = re.search(r"SHOT_PERIOD\s*=\s*([\d_.]+)", text)
    assert float(found[1].replace("_", "")) * 1e-12 == pytest.approx(sweep.SHOT_PERIOD, rel=1e-9)


def test_model_refuses_a_short_parameter_file(tmp_path):
    (tmp_path / "parameters.txt").write_text("itotal_settled 0 3e-05\n")
    with pytest.raises(model.deck.SimulationError):
        model.run_model(tmp_path, tmp_path / "parameters.txt", [(model.START_AT, 1e-9)])


# FINE SWEEP

def test_fine_figures_of_an_ideal_and_a_wide_code():
    intervals = [n * LSB / 16 for n in range(-32, 34 * 16)]
    codes = [min(max(math.floor(x / LSB), 0), 31) for x in intervals]
    figures = model.fine_figures(intervals, codes)
    assert figures["fine_dnl_lsb"] < 0.1
    assert figures["fine_lsb_ps"] == pytest.approx(250, rel=0.01)

    widened = [min(max(math.floor(x / LSB - (0.5 if x > 10.2 * LSB else 0.0)), 0), 31) for x in intervals]
    assert model.fine_figures(intervals, widened)["fine_dnl_lsb"] == pytest.approx(0.5, abs=0.1)


def test_fine_figures_need_every_transition():
    intervals = [n * LSB / 4 for n in range(40)]
    with pytest.raises(measure.MeasureError):
        model.fine_figures(intervals, [min(math.floor(x / LSB), 31) for x in intervals])


# TRANSISTOR SHOTS

@pytest.mark.parametrize("offset, first, last", [(-0.3, -1.3, 30.7), (0.2, -1.0, 31.0)])
def test_transistor_shots_run_from_stop_ahead_to_full_scale(offset, first, last):
    plan = model.transistor_plan(LSB, offset, 8)
    assert len(plan) == 9
    assert plan[0] / LSB == pytest.approx(first)
    assert plan[-1] / LSB == pytest.approx(last)
    assert plan[1] - plan[0] == pytest.approx(4 * LSB)


def test_transistor_shots_follow_the_lsb():
    assert model.transistor_plan(2 * LSB, 0.0, 8) == pytest.approx([2 * x for x in model.transistor_plan(LSB, 0.0, 8)])
