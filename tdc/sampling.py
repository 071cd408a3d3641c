import argparse
import sys
from pathlib import Path

from tdc import deck, measure, model

TAPS = model.TAPS
STOP_AT = 1e-9                  # ARM settles by 0.8 ns
STOP_CROSSING = STOP_AT + model.EDGE / 2
COARSE_STEP = 45e-12
COARSE_FIRST = -300e-12         # D ahead of STOP; the extracted tree puts the decisions 0.8 to 1.4 ns after STOP
SETTLE = 2.5e-9                 # STOP to reading Q: the slowest decision, 1.5 ns at ss_cold, and its clock-to-Q
MARGIN = 10e-12                 # each side of the coarse window, for flops that differ from the rest
ROUNDS = 7                      # 0.51 ps from the 65 ps coarse window
TMAX = 5e-12                    # the decisions of 2 ps to within one bisection step, in half the time
TAP_RAMP = 450e-12              # 0 to 100 % of a tap edge at tt: the model bench's line run gives 269 ps from 20 to 80 %


def coarse_window(offsets, captured):
    """Offsets of D ahead of STOP that bracket every flop's decision, from one run of staggered D edges.

    A flop reads 1 when D came early enough, so the window runs from the latest offset that read 0
    to the earliest that read 1, widened by MARGIN."""
    zeros, ones = measure.split_by_bit(offsets, captured, "coarse offsets")
    return max(zeros) - MARGIN, min(ones) + MARGIN


def bisect(brackets, captured):
    """Each flop's bracket halved on the bit it captured with D at the bracket's middle.

    Brackets are (late, early) offsets of D ahead of STOP: the flop read 0 at late and 1 at early."""
    if len(brackets) != len(captured):
        raise measure.MeasureError(f"{len(brackets)} brackets but {len(captured)} captured bits")
    halved = []
    for (late, early), bit in zip(brackets, captured):
        middle = 0.5 * (late + early)
        halved.append((late, middle) if bit else (middle, early))
    return halved


def decisions(brackets, start):
    """Middle of each bracket, after checking that no flop's decision left the starting window."""
    late, early = start
    for k, (low, high) in enumerate(brackets):
        if not (low > late and high < early):
            raise measure.MeasureError(f"flop {k} decided outside the window {late * 1e12:.1f} to {early * 1e12:.1f} ps")
    return [0.5 * (low + high) for low, high in brackets]


def spread(thresholds):
    """Largest minus smallest decision offset."""
    thresholds = measure._finite(thresholds, "thresholds")
    if len(thresholds) != TAPS:
        raise measure.MeasureError(f"{len(thresholds)} decisions, not {TAPS}")
    return max(thresholds) - min(thresholds)


def captured_bits(env, folder, name, offsets):
    """Bits that the 32 flops hold after one STOP edge, each D crossing mid-rail at its offset ahead of STOP."""
    crossings = [STOP_CROSSING - offset for offset in offsets]
    log, cpu = deck.run(folder, name, model.tree_deck(env, name, crossings, TAP_RAMP, SETTLE, STOP_AT, TMAX))
    _, bits = model.tree_parameters(measure.read_values(log), STOP_AT, float(env["vdd"]))
    return bits, cpu


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m tdc.sampling").parse_args(argv)
    try:
        env = deck.environment()
        folder = Path(env["dir"])
        offsets = [COARSE_FIRST - k * COARSE_STEP for k in range(TAPS)]
        bits, cpu = captured_bits(env, folder, "coarse", offsets)
        start = coarse_window(offsets, bits)
        brackets = [start] * TAPS
        for round_number in range(ROUNDS):
            middles = [0.5 * (late + early) for late, early in brackets]
            bits, round_cpu = captured_bits(env, folder, f"round{round_number}", middles)
            cpu += round_cpu
            brackets = bisect(brackets, bits)
        thresholds = decisions(brackets, start)
        figure = spread(thresholds)
    except (deck.SimulationError, measure.MeasureError, OSError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    with open(folder / "decisions.csv", "w") as stream:
        stream.write("flop,decision_ps\n")
        stream.writelines(f"{k},{value * 1e12:.3f}\n" for k, value in enumerate(thresholds))
    print(f"spread_ps = {figure * 1e12:.4g}")
    print(f"earliest_ps = {min(thresholds) * 1e12:.4g}")
    print(f"latest_ps = {max(thresholds) * 1e12:.4g}")
    print(f"resolution_ps = {(brackets[0][1] - brackets[0][0]) * 1e12:.3g}")
    print(f"cpu_minutes = {cpu / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
