import argparse
import re
import subprocess
import sys
from pathlib import Path

from tdc import deck, measure, sweep

TAPS = measure.FULL_SCALE + 1
ROOT = deck.ROOT
MODEL_SOURCES = [ROOT / "benches/model_tb.sv", ROOT / "model/ulltick_model.sv", ROOT / "rtl/tdc_ctrl.sv"]
EDGE = sweep.EDGE
START_AT = sweep.FIRST_SHOT + sweep.SHOT_PHASE
SHOTS_AT = START_AT + 5e-9      # START 2.3 ns after a CLK rise, as in the sweep
ARM_AT = 540e-9                 # where tdc_ctrl raises ARM in the macro
TREE_ARM_AT = 0.5e-9
STOP_AT = 2e-9                  # the tree runs' 2 ps step cap makes every idle ns before STOP costly
COARSE_STEP = 50e-12            # D crossings 0 to 1.55 ns after STOP, coarse run
FINE_MARGIN = 5e-12
TREE_TMAX = 2e-12               # same captured bits as 1 ps, and clock times within 0.05 ps

# ngspice forces trtol to 1 in the macro's own run, because of its XSPICE devices. The block
# decks set it too, or their tap times step differently and land some 25 ps late.
STEPPING = ".options trtol=1"


# BLOCK DECKS

def kit_cells(env, text):
    netlist = Path(env["netlist"]).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    return deck.kit_subcircuits(text, defined)


def taps(prefix="t"):
    return " ".join(f"{prefix}{k}" for k in range(TAPS))


def line_deck(env):
    """One START edge through the extracted bias core and the line, loaded by the sampler with STOP idle."""
    vdd = float(env["vdd"])
    body = f"""
vvdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} {sweep.WAKE_START:.6e} {vdd} {sweep.WAKE_START + EDGE:.6e} 0)
rpd pd_source pd 50
varm_source arm_source 0 pwl(0 0 {ARM_AT:.6e} 0 {ARM_AT + EDGE:.6e} {vdd})
rarm arm_source arm_drive 50
xarm arm_drive 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2
{deck.load_lines(["arm"])}
{sweep.pulses("start", vdd, [START_AT])}vstop stop 0 0

xbias vdd 0 pd itotal gpos gpos gneg gneg bias_core
xlinebias vdd 0 pd itotal gpos gneg line_out gline gline line_bias
vsense line_out ibias 0
xline vdd 0 pd arm start ibias launched {taps()} delay_line
xsampler vdd 0 arm stop {taps()} hit {taps("q")} sampler
{deck.load_lines(["launched", "hit"] + [f"q{k}" for k in range(TAPS)])}
"""
    measures = [f"meas tran tap{k} when v(t{k})={vdd / 2} rise=1 from={START_AT:.6e}" for k in range(TAPS)]
    return f"""ulltick model: one START edge through the line
.include {env['header']}
.include {env['netlist']}
{kit_cells(env, body)}
{body}
{sweep.SOLVER}
{STEPPING}
.control
save v(xline.line_in) v(launched) {' '.join(f'v(t{k})' for k in range(TAPS))} i(vsense)
tran 100p {START_AT + 20e-9:.6e} 0 {sweep.EDGE_TMAX:.1e}
meas tran line_in when v(xline.line_in)={vdd / 2} rise=1 from={START_AT:.6e}
meas tran launched_at when v(launched)={vdd / 2} rise=1 from={START_AT:.6e}
{chr(10).join(measures)}
meas tran slew_low when v(t16)={0.2 * vdd} rise=1 from={START_AT:.6e}
meas tran slew_high when v(t16)={0.8 * vdd} rise=1 from={START_AT:.6e}
wrdata itotal.txt i(vsense)
.endc
.end
"""


def tree_deck(env, name, crossings, ramp, settle=4e-9, stop_at=STOP_AT, tmax=TREE_TMAX):
    """The sampler alone: one STOP edge, and each tap D crossing mid-rail at its given time."""
    vdd = float(env["vdd"])
    drives = []
    for k, crossing in enumerate(crossings):
        begin = crossing - ramp / 2
        drives.append(f"vd{k} d{k} 0 pwl(0 0 {begin:.6e} 0 {begin + ramp:.6e} {vdd})\nrd{k} d{k} t{k} 50")
    body = f"""
vvdd vdd 0 {vdd}
varm_source arm_source 0 pwl(0 0 {TREE_ARM_AT:.6e} 0 {TREE_ARM_AT + EDGE:.6e} {vdd})
rarm arm_source arm_drive 50
xarm arm_drive 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2
{deck.load_lines(["arm"])}
{sweep.pulses("stop", vdd, [stop_at])}
{chr(10).join(drives)}
xsampler vdd 0 arm stop {taps()} hit {taps("q")} sampler
{deck.load_lines(["hit"] + [f"q{k}" for k in range(TAPS)])}
"""
    end = stop_at + settle
    leaves = [f"meas tran clock{m} when v(xsampler.clock3_{m})={vdd / 2} rise=1 from={stop_at:.6e}" for m in range(8)]
    states = [f"meas tran q{k}_end find v(q{k}) at={end:.6e}" for k in range(TAPS)]
    return f"""ulltick model: one STOP edge through the tree, {name}
.include {env['header']}
.include {env['netlist']}
{kit_cells(env, body)}
{body}
{STEPPING}
.control
save v(hit) {' '.join(f'v(xsampler.clock3_{m})' for m in range(8))} {' '.join(f'v(q{k})' for k in range(TAPS))}
tran 1p {end + 10e-12:.6e} 0 {tmax:.0e}
meas tran hit_at when v(hit)={vdd / 2} rise=1 from={stop_at:.6e}
{chr(10).join(leaves)}
{chr(10).join(states)}
.endc
.end
"""


# PARAMETERS

def line_parameters(values, start):
    """Entry delay, stage delays and launch delay from one START edge whose source ramp began at start."""
    line_in = measure.need(values, "line_in")
    arrivals = [measure.need(values, f"tap{k}") for k in range(TAPS)]
    delays = measure.tap_delays([line_in] + arrivals)
    return {"entry_delay": line_in - start, "stage_delay": delays,
            "launch_delay": measure.need(values, "launched_at") - start}


def tree_parameters(values, stop, vdd):
    """Clock delay of each capture flop, the hit delay and the captured bits of one STOP edge."""
    leaves = [measure.need(values, f"clock{m}") - stop for m in range(8)]
    clock = [leaves[k // 4] for k in range(TAPS)]
    bits = [measure.need(values, f"q{k}_end") > vdd / 2 for k in range(TAPS)]
    return {"clock_delay": clock, "hit_delay": measure.need(values, "hit_at") - stop}, bits


def aperture(offsets, captured):
    """Midpoint of the D-ahead-of-CLK offsets between the last flop that read 0 and the first that read 1.

    Offsets are CLK crossing minus D crossing; a flop reads 1 when D came early enough.
    """
    zeros, ones = measure.split_by_bit(offsets, captured, "aperture offsets")
    if max(zeros) >= min(ones):
        raise measure.MeasureError("captured bits are not ordered by offset")
    return 0.5 * (max(zeros) + min(ones)), min(ones) - max(zeros)


def write_parameters(path, parameters):
    lines = []
    for name in ("itotal_settled", "wake_time", "launch_delay", "hit_delay", "entry_delay", "aperture"):
        lines.append(f"{name} 0 {parameters[name]:.9e}")
    for name in ("stage_delay", "clock_delay"):
        if len(parameters[name]) != TAPS:
            raise measure.MeasureError(f"{len(parameters[name])} values of {name}, not {TAPS}")
        lines += [f"{name} {k} {value:.9e}" for k, value in enumerate(parameters[name])]
    Path(path).write_text("\n".join(lines) + "\n")


def charge_mean(times, values, window):
    """Mean current over each sample's trailing window, as charge over elapsed time.

    The trapezoidal rule rings from step to step, but each pair of neighbouring samples
    still averages to the charge of its step. The charge is therefore summed on the
    simulator's own time points, and the window starts on a sample. A plain mean of the
    samples, or one of a resampled table, keeps part of the ringing and jumps wherever
    the step size changes.
    """
    times = measure._finite(times, "times")
    values = measure._finite(values, "values")
    if len(times) != len(values) or not times:
        raise measure.MeasureError("times and values must pair up")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise measure.MeasureError("times must not fall")
    if not window > 0:
        raise measure.MeasureError("the window must be positive")
    charge = [0.0]
    for n in range(1, len(times)):
        charge.append(charge[-1] + 0.5 * (values[n] + values[n - 1]) * (times[n] - times[n - 1]))
    means, first = [], 0
    for n, time in enumerate(times):
        while time - times[first] > window:
            first += 1
        means.append((charge[n] - charge[first]) / (time - times[first]) if time > times[first] else values[n])
    return means


def settled_current(path, release):
    """ITOTAL before the START edge and its wake time, from the line run's table.

    The line's own delays need the trapezoidal rule of the sweep, so ITOTAL is taken as a
    4 ns charge mean. The table must hold the simulator's own time points (no linearize).
    The wake time is that of this run under the sweep's solver options, for the model's bias
    time constant. Device bypass slows the tail at ff_hot, so the wake_up row reads the wake
    bench instead.
    """
    times, current = deck.read_table(path, 1)
    kept = [(time, value) for time, value in zip(times, current) if time <= START_AT - 1e-9]
    if len(kept) < 2:
        raise measure.MeasureError("no ITOTAL before the START edge")
    times, current = [list(column) for column in zip(*kept)]

    # The sign goes after the mean, because the ringing crosses zero while the core is off.
    current = [abs(value) for value in charge_mean(times, current, 4e-9)]
    return current[-1], measure.wake_time(times, current, release, 0.25 * 30e-6)


# COMPARISON

def code_difference(model_codes, transistor_codes):
    """Largest |model - transistor| code over the shots; a shot without a code on either side fails."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise measure.MeasureError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    for n, (model, transistor) in enumerate(zip(model_codes, transistor_codes)):
        if model is None or transistor is None:
            raise measure.MeasureError(f"shot {n} gave no code ({'model' if model is None else 'transistors'})")
    return max(abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes))


def read_model_codes(text, shots):
    codes = {}
    for line in text.splitlines():
        if match := re.fullmatch(r"shot (\d+) code (\d+) ovf ([01])", line.strip()):
            codes[int(match[1])] = int(match[2])
        elif match := re.fullmatch(r"shot (\d+) none", line.strip()):
            codes[int(match[1])] = None
        elif line.startswith("shot "):
            raise measure.MeasureError(f"unreadable model line: {line.strip()}")
    if sorted(codes) != list(range(shots)):
        raise measure.MeasureError(f"the model reported {len(codes)} of {shots} shots")
    return [codes[n] for n in range(shots)]


def run_model(folder, parameters_path, shots):
    folder = Path(folder)
    (folder / "shots.txt").write_text("".join(f"{start:.9e} {interval:.9e}\n" for start, interval in shots))
    image = folder / "model_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image), *map(str, MODEL_SOURCES)],
                           capture_output=True, text=True)
    if built.returncode:
        raise deck.SimulationError(f"iverilog failed: {built.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(image), f"+ulltick_params={parameters_path}", f"+shots={folder / 'shots.txt'}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode or re.search(r"FATAL|ERROR", ran.stdout + ran.stderr):
        raise deck.SimulationError(f"the model run failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return read_model_codes(ran.stdout, len(shots))


# BENCH

def block_runs(env, folder):
    vdd = float(env["vdd"])
    log, cpu = deck.run(folder, "line", line_deck(env))
    values = measure.read_values(log)
    parameters = line_parameters(values, START_AT)
    slew = measure.need(values, "slew_high") - measure.need(values, "slew_low")
    if not slew > 0:
        raise measure.MeasureError("tap 16 did not rise through 20 % and 80 %")
    ramp = slew / 0.6
    parameters["itotal_settled"], parameters["wake_time"] = settled_current(folder / "itotal.txt", sweep.WAKE_START + EDGE / 2)

    # Coarse D crossings find the aperture within one step; the fine run spreads
    # the 32 flops across that step.
    crossings = [STOP_AT + k * COARSE_STEP for k in range(TAPS)]
    for name in ("coarse", "fine"):
        log, tree_cpu = deck.run(folder, f"tree_{name}", tree_deck(env, name, crossings, ramp))
        cpu += tree_cpu
        tree, bits = tree_parameters(measure.read_values(log), STOP_AT, vdd)
        offsets = [STOP_AT + clock - crossing for clock, crossing in zip(tree["clock_delay"], crossings)]
        window, step = aperture(offsets, bits)
        if name == "coarse":
            low = window - step / 2 - FINE_MARGIN
            spacing = (step + 2 * FINE_MARGIN) / (TAPS - 1)
            crossings = [STOP_AT + tree["clock_delay"][k] - (low + k * spacing) for k in range(TAPS)]
    parameters |= tree
    parameters["aperture"] = window
    return parameters, step, cpu


def transistor_plan(lsb, offset, every):
    """Every Nth interval of the sweep's plan, from STOP one LSB ahead of START to about 31 LSB."""
    return measure.sweep_plan(lsb, offset, low=-1.0, high=33.0)[::every]


def model_offset(parameters, lsb):
    """Offset of the code-1 transition, in LSB, that the model's parameters imply."""
    first = parameters["entry_delay"] + parameters["stage_delay"][0] + parameters["aperture"] - parameters["clock_delay"][0]
    return first / lsb - 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.model")
    parser.add_argument("--thin", type=int, default=8, help="transistor shots: every Nth shot of the sweep")
    parser.add_argument("--fine", type=int, default=0,
                        help="model only, over intervals 1/N LSB apart, for DNL and INL (no transistor run)")
    args = parser.parse_args(argv)
    try:
        env = deck.environment()
        folder = Path(env["dir"])
        parameters, resolution, cpu = block_runs(env, folder)
        write_parameters(folder / "parameters.txt", parameters)
        lsb = sum(parameters["stage_delay"][1:]) / (TAPS - 1)
        offset = model_offset(parameters, lsb)
        print(f"itotal_ua = {parameters['itotal_settled'] * 1e6:.4g}")
        print(f"wake_ns = {parameters['wake_time'] * 1e9:.4g}")
        print(f"lsb_ps = {lsb * 1e12:.4g}")
        print(f"offset_lsb = {offset:.3g}")
        print(f"aperture_ps = {parameters['aperture'] * 1e12:.4g}")
        print(f"aperture_resolution_ps = {resolution * 1e12:.3g}")

        if args.fine:
            intervals = measure.sweep_plan(lsb, offset, shot_step=1 / args.fine)
        else:
            intervals = transistor_plan(lsb, offset, args.thin)
        shots = [(SHOTS_AT + n * sweep.SHOT_PERIOD, interval) for n, interval in enumerate(intervals)]
        model_codes = run_model(folder, folder / "parameters.txt", shots)
        with open(folder / "model_codes.csv", "w") as stream:
            stream.write("interval_ps,model\n")
            stream.writelines(f"{interval * 1e12:.3f},{'' if code is None else code}\n"
                              for interval, code in zip(intervals, model_codes))
        if args.fine:
            figures = fine_figures(intervals, model_codes)
        else:
            log, shots_cpu = deck.run(folder, "shots", sweep.shots_deck(env, folder, shots))
            cpu += shots_cpu
            transistor_codes, _ = sweep.read_codes(folder / "shots.txt", shots, float(env["vdd"]))
            with open(folder / "compare.csv", "w") as stream:
                stream.write("interval_ps,model,transistor\n")
                stream.writelines(f"{interval * 1e12:.3f},{'' if model is None else model},{'' if transistor is None else transistor}\n"
                                  for interval, model, transistor in zip(intervals, model_codes, transistor_codes))
            figures = {"code_diff_lsb": code_difference(model_codes, transistor_codes)}
    except (deck.SimulationError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"shots = {len(shots)}")
    print(f"cpu_minutes = {cpu / 60:.3g}")
    return 0


def fine_figures(intervals, codes):
    """DNL and INL of the model's fine sweep, endpoint fit, in LSB."""
    found = measure.transitions(intervals, codes)
    located = [k for k, time in found.items() if time is not None]
    if len(located) != measure.FULL_SCALE:
        raise measure.MeasureError(f"{len(located)} of {measure.FULL_SCALE} transitions located")
    dnl = measure.code_dnl(found).values()
    inl = measure.transition_inl(found).values()
    return {"fine_dnl_lsb": max(abs(value) for value in dnl), "fine_inl_lsb": max(abs(value) for value in inl),
            "fine_lsb_ps": measure.endpoint_lsb(found) * 1e12}


if __name__ == "__main__":
    sys.exit(main())
