import math
import re

FULL_SCALE = 31
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    pass


def _finite(values, what):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError(f"{what}: no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{what}: a value is not finite")
    return values


def split_by_bit(offsets, captured, what):
    """Offsets whose flop read 0 and those whose flop read 1, each list non-empty."""
    offsets = _finite(offsets, what)
    if len(offsets) != len(captured):
        raise MeasureError(f"{what}: {len(offsets)} offsets but {len(captured)} captured bits")
    zeros = [offset for offset, bit in zip(offsets, captured) if not bit]
    ones = [offset for offset, bit in zip(offsets, captured) if bit]
    if not ones or not zeros:
        raise MeasureError(f"{what}: the bits do not bracket the flops' decision")
    return zeros, ones


# SWEEP

def check_sweep(intervals, codes):
    intervals = _finite(intervals, "intervals")
    if len(intervals) != len(codes):
        raise MeasureError(f"{len(intervals)} intervals but {len(codes)} codes")
    if any(later <= earlier for earlier, later in zip(intervals, intervals[1:])):
        raise MeasureError("intervals must rise strictly")
    for code in codes:
        if code is not None and (code != int(code) or not 0 <= code <= FULL_SCALE):
            raise MeasureError(f"code {code!r} is outside 0 to {FULL_SCALE}")
    return intervals, [None if code is None else int(code) for code in codes]


def transitions(intervals, codes):
    """Interval of each code transition k (code k or above first reached), midway between the two shots around it.

    A transition that no pair of shots brackets is None.
    """
    intervals, codes = check_sweep(intervals, codes)
    shots = [(interval, code) for interval, code in zip(intervals, codes) if code is not None]
    found = {}
    for k in range(1, FULL_SCALE + 1):
        found[k] = None
        for (before, low), (after, high) in zip(shots, shots[1:]):
            if low < k <= high:
                found[k] = 0.5 * (before + after)
                break
    return found


def monotonic_errors(codes):
    """Steps where the code falls while the interval grows."""
    valid = [code for code in codes if code is not None]
    return sum(later < earlier for earlier, later in zip(valid, valid[1:]))


def missing_codes(codes):
    seen = {int(code) for code in codes if code is not None}
    return sum(code not in seen for code in range(FULL_SCALE + 1))


def endpoint_lsb(found):
    """LSB of the line through the first and last transitions that the sweep located."""
    located = sorted(k for k, time in found.items() if time is not None)
    if len(located) < 2:
        raise MeasureError(f"only {len(located)} code transitions located, so no LSB")
    first, last = located[0], located[-1]
    return (found[last] - found[first]) / (last - first)


def code_error(found, lsb, step):
    """Largest distance, in LSB, of a located transition from k times the LSB, plus half the sweep step.

    The ideal transitions count from zero interval at the START and STOP pins, so an offset between the two
    paths counts as error.
    """
    if not lsb > 0:
        raise MeasureError(f"LSB {lsb!r} is not positive")
    located = {k: time for k, time in found.items() if time is not None}
    if not located:
        raise MeasureError("no code transition located")
    return max(abs(time - k * lsb) for k, time in located.items()) / lsb + 0.5 * step / lsb


def sweep_figures(intervals, codes, step):
    """The sweep's figures: intervals and step in seconds, codes as read (None for a shot with no result)."""
    found = transitions(intervals, codes)
    lsb = endpoint_lsb(found)
    return {
        "missing_codes": missing_codes(codes),
        "code_error_lsb": code_error(found, lsb, step),
        "monotonic_errors": monotonic_errors(codes),
        "lsb_ps": lsb * 1e12,
        "offset_lsb": found[1] / lsb - 1 if found[1] is not None else math.nan,
        "failed_shots": sum(code is None for code in codes),
    }


def sweep_plan(lsb, offset, shot_step=0.5, low=-2.0, high=34.0):
    """Intervals from low to high LSB about zero interval, widened by the offset so that both ends are reached."""
    lsb, offset = _finite([lsb, offset], "sweep plan")
    if not lsb > 0:
        raise MeasureError("LSB must be positive")
    start = (low + min(0.0, offset)) * lsb
    count = int(round((high - low + abs(offset)) / shot_step)) + 1
    return [start + n * shot_step * lsb for n in range(count)]


def transition_inl(found):
    """INL of each located transition k in LSB, against the line through the first and last located transitions."""
    lsb = endpoint_lsb(found)
    located = sorted(k for k, time in found.items() if time is not None)
    first = located[0]
    return {k: (found[k] - found[first]) / lsb - (k - first) for k in located}


def code_dnl(found):
    """DNL of each code k whose transitions k and k + 1 were both located, in LSB of the endpoint fit."""
    lsb = endpoint_lsb(found)
    return {k: (found[k + 1] - found[k]) / lsb - 1
            for k in sorted(found) if found[k] is not None and found.get(k + 1) is not None}


# FIRST SHOT AFTER WAKE-UP

def mid_code_interval(lsb, code):
    """Interval in the middle of code k of an ideal converter, whose transition k sits at k LSB."""
    (lsb,) = _finite([lsb], "LSB")
    if not lsb > 0:
        raise MeasureError("LSB must be positive")
    if code != int(code) or not 0 <= code <= FULL_SCALE:
        raise MeasureError(f"code {code!r} is outside 0 to {FULL_SCALE}")
    return (code + 0.5) * lsb


def first_shot_figures(codes):
    """Figures of the shots first, low neighbour, high neighbour, repeat, all after READY.

    The neighbours lie a fraction of an LSB either side of the interval. They must give the repeat's code, or the
    interval sits on a transition and the comparison means nothing.
    """
    if len(codes) != 4:
        raise MeasureError(f"{len(codes)} codes, not 4 (first, low, high, repeat)")
    for n, code in enumerate(codes):
        if code is None:
            raise MeasureError(f"shot {n} gave no code")
        if code != int(code) or not 0 <= code <= FULL_SCALE:
            raise MeasureError(f"code {code!r} is outside 0 to {FULL_SCALE}")
    first, low, high, repeat = (int(code) for code in codes)
    if not low == high == repeat:
        raise MeasureError(f"codes {low}, {repeat}, {high} about the repeated interval: it is not mid-code")
    return {"code_difference": abs(first - repeat), "first_code": first, "repeat_code": repeat,
            "low_code": low, "high_code": high}


def mid_code_shift(codes):
    """LSB to move the interval by so that it sits mid-code, from the shots first, low, high, repeat.

    A high neighbour above the repeat puts a transition just above the interval, and a low neighbour
    below it one just below, so the interval moves half an LSB away. Both at once is no converter.
    """
    if len(codes) != 4 or any(code is None for code in codes):
        raise MeasureError(f"codes {codes}: need first, low, high and repeat")
    _, low, high, repeat = codes
    if low != repeat and high != repeat:
        raise MeasureError(f"codes {low}, {repeat}, {high} about the repeated interval: both neighbours differ")
    if high != repeat:
        return -0.5
    if low != repeat:
        return 0.5
    return 0.0


def check_first_start(ready, start, window):
    """The first START must follow READY, and by no more than window."""
    ready, start, window = _finite([ready, start, window], "READY and START times")
    if not 0 < start - ready <= window:
        raise MeasureError(f"first START {(start - ready) * 1e9:.3g} ns after READY, not within 0 to {window * 1e9:.3g} ns")


# LINE

def tap_delays(tap_times):
    """Delays between consecutive taps of one START edge, with or without the line input ahead of tap 0."""
    times = _finite(tap_times, "tap times")
    if len(times) not in (FULL_SCALE + 1, FULL_SCALE + 2):
        raise MeasureError(f"{len(times)} tap times, not {FULL_SCALE + 1} or {FULL_SCALE + 2}")
    delays = [later - earlier for earlier, later in zip(times, times[1:])]
    if min(delays) <= 0:
        raise MeasureError("taps must fire in order")
    return delays


def mean_tap_delay(tap_times):
    delays = tap_delays(tap_times)
    return sum(delays) / len(delays)


def dnl(tap_times):
    """Largest |DNL| in LSB, with the LSB as the mean tap-to-tap delay."""
    delays = tap_delays(tap_times)
    mean = sum(delays) / len(delays)
    return max(abs(delay / mean - 1) for delay in delays)


def drift_pct(lsb_by_temp, reference=27.0):
    """Largest change of the LSB from its value at the reference temperature, in percent."""
    if reference not in lsb_by_temp:
        raise MeasureError(f"no LSB at {reference:g} C")
    values = _finite(lsb_by_temp.values(), "LSB over temperature")
    if len(values) < 2 or min(values) <= 0:
        raise MeasureError("drift needs two or more positive LSB values")
    base = lsb_by_temp[reference]
    return 100 * max(abs(value / base - 1) for value in values)


# WAKE

def wake_time(times, current, release, floor, tolerance=0.01):
    """Time from release until the current stays within tolerance of its final value.

    A current that settles below floor never woke, so the whole run length is returned.
    """
    times = _finite(times, "times")
    current = _finite(current, "current")
    if len(times) != len(current) or len(times) < 2:
        raise MeasureError("times and current must pair up, two points or more")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("times must not fall")
    if not times[0] <= release < times[-1]:
        raise MeasureError("release lies outside the run")
    settled = current[-1]
    if abs(settled) < floor:
        return times[-1] - release
    last_out = release
    for time, value in zip(times, current):
        if time >= release and abs(value - settled) > tolerance * abs(settled):
            last_out = time
    return last_out - release


# NOISE

def band_rms(frequencies, density, low, high):
    """RMS over low to high of a noise density given per root hertz, taking its square as a power law between points."""
    frequencies = _finite(frequencies, "frequencies")
    density = _finite(density, "noise density")
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasureError("frequencies and density must pair up, two points or more")
    if min(frequencies) <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must be positive and rise strictly")
    if min(density) < 0:
        raise MeasureError("noise density is negative")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty or outside the sweep")
    power = [value * value for value in density]

    def at(frequency):
        for n in range(len(frequencies) - 1):
            if frequencies[n] <= frequency <= frequencies[n + 1]:
                return _power_law(frequencies[n], power[n], frequencies[n + 1], power[n + 1], frequency)
        raise MeasureError(f"{frequency:g} Hz is outside the sweep")

    points = [(low, at(low))]
    points += [(frequency, value) for frequency, value in zip(frequencies, power) if low < frequency < high]
    points.append((high, at(high)))
    total = 0.0
    for (f1, p1), (f2, p2) in zip(points, points[1:]):
        total += _power_law_area(f1, p1, f2, p2)
    return math.sqrt(total)


def _power_law(f1, p1, f2, p2, frequency):
    if p1 <= 0 or p2 <= 0:
        return p1 + (p2 - p1) * (frequency - f1) / (f2 - f1)
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    return p1 * (frequency / f1) ** slope


def _power_law_area(f1, p1, f2, p2):
    if p1 <= 0 or p2 <= 0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * math.log(f2 / f1)
    return p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def line_jitter(stages, stage_jitter, lsb, relative_current_noise):
    """Jitter after a number of stages: each stage's own part adds in power, the bias part moves every stage at once.

    Returns (total, own part, bias part). The bias part takes the tap delay as inversely proportional to the current.
    """
    stage_jitter, lsb, relative_current_noise = _finite([stage_jitter, lsb, relative_current_noise], "jitter inputs")
    if stages < 1 or min(stage_jitter, lsb, relative_current_noise) < 0:
        raise MeasureError("jitter needs one stage or more and no negative input")
    own = math.sqrt(stages) * stage_jitter
    bias = stages * lsb * relative_current_noise
    return math.hypot(own, bias), own, bias


# LOGS

def read_values(text):
    """{name: [values]} of the lines 'name = number' of an ngspice log. Lines of other shapes are passed over."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        number = re.match(rf"({NUMBER})(?:,|$|\s)", match[2])
        if not number:
            continue
        found.setdefault(match[1].lower(), []).append(float(number[1]))
    return found


def need(values, name):
    if name not in values:
        raise MeasureError(f"no value named {name}")
    return values[name][-1]
