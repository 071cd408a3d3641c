import argparse
import csv
import sys
from pathlib import Path

from tdc import deck, measure

CLOCK_PERIOD = 10e-9
WAKE_START = 30e-9              # PD released here
FIRST_SHOT = 640e-9             # single-edge probe, after 50 wake cycles and the bias settling
READY_AT = 545e-9               # the CLK edge on which READY rises
SHOT_PERIOD = 80e-9                # START to re-arm takes 68.4 ns at ss_cold
SHOT_PHASE = 2.3e-9             # keeps START off the CLK edges
EDGE_TMAX = 1e-9                # lifts the 100 ps step cap over the wake-up
PULSE_WIDTH = 4e-9              # shorter than the longest interval
EDGE = 100e-12
PROBE_INTERVAL = 16 * 250e-12
TAP = "xdut.t{}"
DONE_DELAY = 5e-9               # sample CODE mid-way through the DONE cycle
FIRST_CODE = 30
NEIGHBOUR = 0.25                # LSB either side of the first shot's interval
READY_WINDOW = 5e-9


# DECKS

# KLU with device bypass cuts the CPU time of the long decks by about a third with the same codes.
# It stays out of signoff's own options, because KLU breaks .noise.
SOLVER = ".options klu bypass=1"

def pulses(name, vdd, edges):
    """A pin driven through 50 ohm with a pulse of PULSE_WIDTH and EDGE ramps at each edge time."""
    points = ["0 0"]
    for time in edges:
        points += [f"{time:.6e} 0", f"{time + EDGE:.6e} {vdd}", f"{time + EDGE + PULSE_WIDTH:.6e} {vdd}",
                   f"{time + 2 * EDGE + PULSE_WIDTH:.6e} 0"]
    return f"v{name} {name}_source 0 pwl({' '.join(points)})\nr{name} {name}_source {name} 50\n"


def stimulus(vdd, shots):
    """Sources for PD, RST_N, CLK, START and STOP; shots are (START time, interval)."""
    stops = sorted(start + interval for start, interval in shots)
    return "\n".join([
        f"vvdd vdd 0 {vdd}",
        f"vpd pd_source 0 pwl(0 {vdd} {WAKE_START:.6e} {vdd} {WAKE_START + EDGE:.6e} 0)",
        "rpd pd_source pd 50",
        f"vrst rst_source 0 pwl(0 0 {WAKE_START - 10e-9:.6e} 0 {WAKE_START - 10e-9 + EDGE:.6e} {vdd})",
        "rrst rst_source rst_n 50",
        f"vclk clk_source 0 pulse(0 {vdd} {CLOCK_PERIOD / 2:.6e} {EDGE:.6e} {EDGE:.6e} {CLOCK_PERIOD / 2 - EDGE:.6e} {CLOCK_PERIOD:.6e})",
        "rclk clk_source clk 50",
        pulses("start", vdd, [start for start, _ in shots]),
        pulses("stop", vdd, stops),
        "xdut vdd 0 pd clk rst_n start stop code0 code1 code2 code3 code4 done ready ovf ulltick",
        *(f"cload_{pin} {pin} 0 10f" for pin in ("code0", "code1", "code2", "code3", "code4", "done", "ready", "ovf")),
    ])


def header(env, folder, title):
    netlist = Path(env["netlist"]).read_text()
    (Path(folder) / "top.spice").write_text(deck.top_level(folder, netlist))
    return f"{title}\n.include {env['header']}\n.include {env['netlist']}\n.include top.spice\n"


def edge_deck(env, folder):
    vdd = float(env["vdd"])
    start = FIRST_SHOT + SHOT_PHASE
    measures = [f"meas tran tap{k} when v({TAP.format(k)})={vdd / 2} rise=1 from={start:.6e}" for k in range(32)]
    return header(env, folder, "ulltick sweep: single edge") + stimulus(vdd, [(start, PROBE_INTERVAL)]) + f"""
{SOLVER}
.control
save {' '.join(f'v({TAP.format(k)})' for k in range(32))} v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(ovf)
tran 100p {start + 60e-9:.6e} 0 {EDGE_TMAX:.1e}
{chr(10).join(measures)}
meas tran done_at when v(done)={vdd / 2} rise=1 from={start:.6e}
let sample = done_at + {DONE_DELAY:.3e}
meas tran probe_code0 find v(code0) at=sample
meas tran probe_code1 find v(code1) at=sample
meas tran probe_code2 find v(code2) at=sample
meas tran probe_code3 find v(code3) at=sample
meas tran probe_code4 find v(code4) at=sample
.endc
.end
"""


def shots_deck(env, folder, shots, table="shots.txt"):
    vdd = float(env["vdd"])
    end = shots[-1][0] + SHOT_PERIOD
    return header(env, folder, "ulltick sweep: repeated shots") + stimulus(vdd, shots) + f"""
{SOLVER}
.control
save v(ready) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(ovf)
tran 1n {end:.6e}
linearize v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(ovf)
wrdata {table} v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(ovf)
setplot tran1
meas tran ready_at when v(ready)={vdd / 2} rise=1
.endc
.end
"""


# RESULTS

def code_at(columns, index, vdd):
    bits = [columns[2 + bit][index] > vdd / 2 for bit in range(5)]
    return sum(bit << place for place, bit in enumerate(bits))


def read_codes(path, shots, vdd):
    """The code of each shot from the first DONE pulse inside its period, or None where it gave none.

    Also returns the count of DONE pulses inside the shots' periods.
    """
    columns = deck.read_table(path, 7)
    times, done = columns[0], columns[1]
    rises = [times[n] for n in range(1, len(times)) if done[n - 1] <= vdd / 2 < done[n]]
    codes, results = [], 0
    for start, _ in shots:
        inside = [time for time in rises if start <= time < start + SHOT_PERIOD]
        results += len(inside)
        if not inside:
            codes.append(None)
            continue
        sample = inside[0] + DONE_DELAY
        index = min(range(len(times)), key=lambda n: abs(times[n] - sample))
        codes.append(code_at(columns, index, vdd))
    return codes, results


# SHOT PLAN

def first_shots(lsb, shift=0.0):
    """The first full-scale shot after READY, its low and high neighbours and its repeat, one period apart."""
    interval = measure.mid_code_interval(lsb, FIRST_CODE) + shift * lsb
    intervals = [interval, interval - NEIGHBOUR * lsb, interval + NEIGHBOUR * lsb, interval]
    return [(READY_AT + SHOT_PHASE + n * SHOT_PERIOD, value) for n, value in enumerate(intervals)]


def plan(lsb, intervals):
    """The four first shots, then one shot for each sweep interval."""
    first = first_shots(lsb)
    begin = first[-1][0] + SHOT_PERIOD
    return first, [(begin + n * SHOT_PERIOD, interval) for n, interval in enumerate(intervals)]


def probe(env, folder):
    """The corner's own LSB from one edge's taps, and its offset from the code of one known interval."""
    log, cpu = deck.run(folder, "edge", edge_deck(env, folder))
    values = measure.read_values(log)
    taps = [measure.need(values, f"tap{k}") for k in range(32)]
    lsb = measure.mean_tap_delay(taps)
    code = sum((measure.need(values, f"probe_code{bit}") > float(env["vdd"]) / 2) << bit for bit in range(5))
    offset = PROBE_INTERVAL / lsb - code - 0.5
    return lsb, offset, code, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.sweep")
    parser.add_argument("--thin", type=int, default=1, help="keep every Nth shot")
    args = parser.parse_args(argv)
    try:
        env = deck.environment()
        folder = Path(env["dir"])
        vdd = float(env["vdd"])
        lsb, offset, probe_code, probe_cpu = probe(env, folder)
        print(f"probe_lsb_ps = {lsb * 1e12:.4g}")
        print(f"probe_code = {probe_code}")
        print(f"probe_offset_lsb = {offset:.3g}")

        # Half an LSB past each end keeps a shot with STOP ahead of START and one past overflow,
        # since the probe's offset has come within 0.25 LSB of the sweep's own fit. Shots further
        # out convert the same and only cost CPU time.
        intervals = measure.sweep_plan(lsb, offset, low=-0.5, high=32.5)[:: args.thin]
        first, shots = plan(lsb, intervals)
        log, cpu = deck.run(folder, "shots", shots_deck(env, folder, first + shots))
        ready = measure.need(measure.read_values(log), "ready_at")
        codes, results = read_codes(folder / "shots.txt", shots, vdd)
        first_codes, _ = read_codes(folder / "shots.txt", first, vdd)
        with open(folder / "sweep.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["interval_ps", "code"])
            writer.writerows([f"{interval * 1e12:.3f}", "" if code is None else code] for interval, code in zip(intervals, codes))
        figures = measure.sweep_figures(intervals, codes, 0.5 * lsb * args.thin)

        # The ideal mid-code interval can sit on a transition of the corner's own converter. The
        # neighbours tell which side, and a short run of the first shots alone, half an LSB away, settles it.
        measure.check_first_start(ready, first[0][0], READY_WINDOW)
        shift, runs, first_ready = measure.mid_code_shift(first_codes), 1, ready
        if shift:
            first = first_shots(lsb, shift)
            log, first_cpu = deck.run(folder, "first_shots", shots_deck(env, folder, first, "first_shots.txt"))
            cpu += first_cpu
            runs += 1
            first_ready = measure.need(measure.read_values(log), "ready_at")
            measure.check_first_start(first_ready, first[0][0], READY_WINDOW)
            first_codes, _ = read_codes(folder / "first_shots.txt", first, vdd)
        first_figures = measure.first_shot_figures(first_codes)
    except (deck.SimulationError, measure.MeasureError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ready_ns = {ready * 1e9:.4g}")
    print(f"shots = {len(shots)}")
    print(f"results = {results}")
    for name, value in first_figures.items():
        print(f"first_shot_{name} = {value}")
    print(f"first_shot_interval_ps = {first[0][1] * 1e12:.1f}")
    print(f"first_shot_after_ready_ns = {(first[0][0] - first_ready) * 1e9:.3g}")
    print(f"first_shot_shift_lsb = {shift:.3g}")
    print(f"shot_runs = {runs}")
    print(f"cpu_minutes = {(probe_cpu + cpu) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
