#!/usr/bin/env python3
import argparse
import os
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tdc import measure, post, transfer  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
SUPPLIES = ["1.71", "1.8", "1.89"]
DRIFT_RUNS = [(process, corner, vdd) for process, corner in (("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot"))
              for vdd in SUPPLIES]
LINES = {"1.71": "-", "1.8": "-.", "1.89": "--"}
TEMPERATURES = [-20, 0, 27, 55, 85]
DRIFT_LIMIT_PCT = 2.0
SIZE = (6, 4)
DPI = 100


DRAWN = [("bias_core", "bias core"), ("delay_line", "line"), ("sampler", "sampler")]


def spec_folder(run):
    folder = Path(run) / "ulltick" / "spec"
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder} is not a signoff build folder of ulltick")
    return folder


def drawn_netlists(bench_run):
    """Which drawn blocks the run simulated extracted, from the cells that signoff wrote."""
    text = (bench_run / "cells.spice").read_text(errors="replace")
    extracted = [name for cell, name in DRAWN if f"* {cell}, extracted" in text]
    if extracted:
        return "extracted " + (" and ".join(extracted) if len(extracted) < 3
                               else f"{extracted[0]}, {extracted[1]} and {extracted[2]}")
    if ".subckt bias_core " in text:
        return "schematic bias core"
    raise measure.MeasureError(f"{bench_run} simulated no bias core")


def post_values(bench_run):
    return measure.read_values((bench_run / "post.log").read_text(errors="replace"))


def new_figure(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, title, output):
    figure.suptitle(textwrap.fill(title, 90), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)")


def tidy(axes):
    axes.grid(True, alpha=0.3)
    axes.tick_params(labelsize=8)


# LSB OVER TEMPERATURE

def drift_lsb(spec, corner, vdd, kinds):
    """LSB at each temperature of one drift run, in ps."""
    bench_run = spec / "drift" / f"{corner}_vdd_{vdd}"
    kinds.add(drawn_netlists(bench_run))
    values = post_values(bench_run)
    return [measure.need(values, f"lsb_ps_at_{temperature}".replace("-", "m")) for temperature in TEMPERATURES]


def lsb_temperature(spec, label, output):
    figure, (top, bottom) = new_figure(2)
    kinds = set()
    for process, corner, vdd in DRIFT_RUNS:
        lsb = drift_lsb(spec, corner, vdd, kinds)
        reference = lsb[TEMPERATURES.index(27)]
        drift = [100 * (value / reference - 1) for value in lsb]
        style = dict(color=COLOURS[process], linestyle=LINES[vdd], marker="o", markersize=3)
        top.plot(TEMPERATURES, lsb, label=f"{process}, {vdd} V", **style)
        bottom.plot(TEMPERATURES, drift, **style)
    bottom.axhspan(-DRIFT_LIMIT_PCT, DRIFT_LIMIT_PCT, color="0.85", zorder=0, label="limit, +-2 %")
    top.set_ylabel("LSB (ps)", fontsize=8)
    bottom.set_ylabel("change from 27 C (%)", fontsize=8)
    bottom.set_xlabel("temperature (C)", fontsize=8)
    handles, labels = top.get_legend_handles_labels()
    band, band_label = bottom.get_legend_handles_labels()
    bottom.legend(handles + band, labels + band_label, fontsize=6, ncol=4, loc="lower left")
    bottom.set_ylim(-4, 3)
    for axes in (top, bottom):
        tidy(axes)
    finish(figure, f"LSB over temperature (drift bench), {label}, {' and '.join(sorted(kinds))}", output)


def lsb_supply(spec, label, output):
    figure, (axes,) = new_figure(1)
    kinds = set()
    for process, corner in (("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot")):
        lsb = [drift_lsb(spec, corner, vdd, kinds)[TEMPERATURES.index(27)] for vdd in SUPPLIES]
        axes.plot([float(vdd) for vdd in SUPPLIES], lsb, color=COLOURS[process], marker="o", markersize=4,
                  label=f"{process} models, 27 C")
    axes.set_xlabel("supply (V)", fontsize=8)
    axes.set_ylabel("LSB (ps)", fontsize=8)
    axes.legend(fontsize=7)
    tidy(axes)
    finish(figure, f"LSB at 27 C over the supply (drift bench), {label}, {' and '.join(sorted(kinds))}", output)


# CODE TRANSFER

def sweep_run(spec, corner):
    bench_run = spec / "sweep" / corner
    intervals, codes = transfer.read(bench_run / "sweep.csv")
    return bench_run, intervals, codes


def code_transfer(spec, label, output):
    figure, (axes,) = new_figure()
    kinds = set()
    for corner in CORNERS:
        bench_run, intervals, codes = sweep_run(spec, corner)
        kinds.add(drawn_netlists(bench_run))
        shown = [(interval * 1e9, code) for interval, code in zip(intervals, codes) if code is not None]
        axes.step([x for x, _ in shown], [y for _, y in shown], where="post", label=corner)
    axes.set_xlabel("START to STOP interval (ns)", fontsize=8)
    axes.set_ylabel("code", fontsize=8)
    axes.legend(fontsize=8)
    tidy(axes)
    finish(figure, f"Code transfer (sweep bench), {label}, {' and '.join(sorted(kinds))}", output)


# DNL AND INL

def plot_dnl_inl(tables, title, output, span):
    """DNL and INL against k for each corner's (intervals, codes), with the step's resolution shaded."""
    figure, (top, bottom) = new_figure(2)
    step = 0.0
    for offset, (corner, (intervals, codes)) in zip((-0.2, 0.0, 0.2), tables.items()):
        found = measure.transitions(intervals, codes)
        dnl = measure.code_dnl(found)
        inl = measure.transition_inl(found)
        step = max(step, (intervals[1] - intervals[0]) / measure.endpoint_lsb(found))
        top.plot([k + offset for k in dnl], list(dnl.values()), "o", markersize=3, label=corner)
        bottom.plot([k + offset for k in inl], list(inl.values()), "o", markersize=3, label=corner)
    # A transition is placed midway between two shots, so it is known to half a step.
    top.axhspan(-step, step, color="0.9", zorder=0, label="sweep resolution")
    bottom.axhspan(-step / 2, step / 2, color="0.9", zorder=0)
    top.set_ylabel("DNL of code k (LSB)", fontsize=8)
    bottom.set_ylabel("INL of transition k (LSB)", fontsize=8)
    bottom.set_xlabel("k", fontsize=8)
    top.legend(fontsize=7, ncol=4)
    for axes in (top, bottom):
        axes.set_ylim(-span, span)
        tidy(axes)
    finish(figure, title.format(step=f"{step:.2g}"), output)


def dnl_inl_sweep(spec, label, output):
    kinds, tables = set(), {}
    for corner in CORNERS:
        bench_run, intervals, codes = sweep_run(spec, corner)
        kinds.add(drawn_netlists(bench_run))
        tables[corner] = (intervals, codes)
    plot_dnl_inl(tables, f"Sweep DNL and INL, endpoint fit, {{step}} LSB shot step, {label}, {' and '.join(sorted(kinds))}",
                 output, 1.0)


def dnl_inl_model(folder, label, output):
    """DNL and INL of the model's fine sweep, from the model_fine bench's code table at each corner."""
    tables = {corner: transfer.read(Path(folder) / "spec" / "model_fine" / corner / "model_codes.csv", "model")
              for corner in CORNERS}
    plot_dnl_inl(tables, f"Model DNL and INL, endpoint fit, {{step}} LSB step, {label}", output, 0.5)


# WAKE-UP

def release_time(bench_run):
    command = (bench_run / "post.log.cmd").read_text()
    match = re.search(rf"--release\s+({measure.NUMBER})", command)
    if not match:
        raise measure.MeasureError(f"{bench_run}: no --release in the wake post command")
    return float(match[1])


def wake_itotal(spec, label, output):
    figure, (axes,) = new_figure()
    kinds = set()
    for corner in CORNERS:
        bench_run = spec / "wake" / corner
        kinds.add(drawn_netlists(bench_run))
        release = release_time(bench_run)
        times, total, _, _ = post.wake_table(bench_run / "wake.txt")
        wake_ns = measure.need(post_values(bench_run), "wake_ns")
        settled = total[-1] * 1e6
        shown = [(1e9 * (time - release), 1e6 * value) for time, value in zip(times, total)
                 if release - 20e-9 <= time <= release + 600e-9]
        line, = axes.plot([x for x, _ in shown], [y for _, y in shown], label=f"{corner}, wake {wake_ns:.0f} ns")
        axes.axhspan(0.99 * settled, 1.01 * settled, color=line.get_color(), alpha=0.25, zorder=0)
        axes.axvline(wake_ns, color=line.get_color(), linestyle=":")
    axes.set_xlabel("time from PD release (ns)", fontsize=8)
    axes.set_ylabel("ITOTAL (uA)", fontsize=8)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_xlim(-20, 600)
    tidy(axes)
    finish(figure, f"ITOTAL after PD release, 1 % bands (wake bench), {label}, {' and '.join(sorted(kinds))}", output)


PLOTS = {"lsb_supply": lsb_supply, "lsb_temperature": lsb_temperature, "code_transfer": code_transfer, "dnl_inl_sweep": dnl_inl_sweep,
         "wake_itotal": wake_itotal}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/datasheet_plots.py")
    parser.add_argument("run", help="signoff build folder of a whole run (holds ulltick/spec)")
    parser.add_argument("--label", required=True, help="the run as the titles name it, e.g. 'CI run of 27f22b7'")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--model-fine", help="signoff output folder of the model_fine bench (make model-fine)")
    parser.add_argument("--model-label", help="that run as the title names it")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        spec = spec_folder(args.run)
        for name, plot in PLOTS.items():
            plot(spec, args.label, out / f"{name}.png")
        if args.model_fine:
            dnl_inl_model(args.model_fine, args.model_label or args.label, out / "dnl_inl_model.png")
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
