import sys
from pathlib import Path

from tdc import deck, measure, sweep

FIRST_START = 545e-9 + sweep.SHOT_PHASE   # READY rises on the CLK edge at 545 ns
READY_WINDOW = 5e-9
CODE = 30
NEIGHBOUR = 0.25                            # LSB either side of the interval


def plan(lsb):
    """START time and interval of the shots: first, low and high neighbours, repeat, 100 ns apart."""
    interval = measure.mid_code_interval(lsb, CODE)
    intervals = [interval, interval - NEIGHBOUR * lsb, interval + NEIGHBOUR * lsb, interval]
    return [(FIRST_START + n * sweep.SHOT_PERIOD, value) for n, value in enumerate(intervals)]


def main():
    try:
        env = deck.environment()
        folder = Path(env["dir"])
        lsb, offset, probe_code, probe_cpu = sweep.probe(env, folder)
        shots = plan(lsb)
        log, cpu = deck.run(folder, "shots", sweep.shots_deck(env, folder, shots))
        ready = measure.need(measure.read_values(log), "ready_at")
        measure.check_first_start(ready, shots[0][0], READY_WINDOW)
        codes, _ = sweep.read_codes(folder / "shots.txt", shots, float(env["vdd"]))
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
    print(f"cpu_minutes = {(probe_cpu + cpu) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
