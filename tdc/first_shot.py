import sys
from pathlib import Path

from tdc import deck, measure, sweep

FIRST_START = 545e-9 + sweep.SHOT_PHASE   # READY rises on the CLK edge at 545 ns
READY_WINDOW = 5e-9
CODE = 30
NEIGHBOUR = 0.25                            # LSB either side of the interval


def plan(lsb, shift=0.0):
    """START time and interval of the shots: first, low and high neighbours, repeat, 100 ns apart."""
    interval = measure.mid_code_interval(lsb, CODE) + shift * lsb
    intervals = [interval, interval - NEIGHBOUR * lsb, interval + NEIGHBOUR * lsb, interval]
    return [(FIRST_START + n * sweep.SHOT_PERIOD, value) for n, value in enumerate(intervals)]


def main():
    try:
        env = deck.environment()
        folder = Path(env["dir"])
        lsb, offset, probe_code, probe_cpu = sweep.probe(env, folder)
        # The ideal mid-code interval can sit on a transition of the corner's own converter. The
        # neighbours tell which side, and one more run half an LSB away settles it.
        shift, cpu = 0.0, probe_cpu
        for _ in range(2):
            shots = plan(lsb, shift)
            log, run_cpu = deck.run(folder, "shots", sweep.shots_deck(env, folder, shots))
            cpu += run_cpu
            ready = measure.need(measure.read_values(log), "ready_at")
            measure.check_first_start(ready, shots[0][0], READY_WINDOW)
            codes, _ = sweep.read_codes(folder / "shots.txt", shots, float(env["vdd"]))
            step = measure.mid_code_shift(codes)
            if step == 0.0:
                break
            shift += step
        figures = measure.first_shot_figures(codes)
    except (deck.SimulationError, measure.MeasureError, OSError) as error:
        print(f"first_shot: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"probe_lsb_ps = {lsb * 1e12:.4g}")
    print(f"probe_offset_lsb = {offset:.3g}")
    print(f"interval_ps = {shots[0][1] * 1e12:.1f}")
    print(f"first_start_after_ready_ns = {(shots[0][0] - ready) * 1e9:.3g}")
    print(f"interval_shift_lsb = {shift:.3g}")
    print(f"cpu_minutes = {cpu / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
