#!/usr/bin/env python3
"""Mismatch budget of the line's stage current at tt, 1.8 V, 27 C.

Every MOS of line_bias and the rail generator of delay_line gets a source in series with its gate,
and a 1 mV step on each gives the stage current's sensitivity. The kit's Pelgrom constants give
each device's sigma Vt, so each device contributes sensitivity x sigma Vt, and a matched group the
root-sum-square of its devices. RX is stepped by 1 % through a series resistor. The op Monte Carlo
of tools/line_current.py is then split by muting the mismatch of one side: the bias core alone,
or line_bias and the rail generator alone.
"""

import argparse
import math
import os
import re
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from branch_tc import COMBINED  # noqa: E402
from line_current import ROOT, deck, run_ngspice  # noqa: E402

RAIL_DEVICES = ("XND", "XNM", "XPD")
STEP = 1e-3
RX_STEP = 0.01
STAGE = "sqrt(abs(i(vstarve_n) * i(vstarve_p)))"


def pelgrom():
    """The kit's Vt matching constants in V um, by device name."""
    text = open(os.path.join(COMBINED, "continuous", "models_global.spice")).read()
    return {name: float(value) for name, value in re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+) = ([0-9.e+-]+)", text)}


def parse_devices(text, keep):
    """MOS lines of a netlist: (line number, name, gate, model, w, l, subcircuit)."""
    devices, subcircuit = [], None
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
        if not words or not words[0].lower().startswith("x") or len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
            continue
        if "fet" not in words[5] or not keep(words[0], subcircuit):
            continue
        size = dict(re.findall(r"(\w+)=([0-9.e+-]+)", line.split("$")[0]))
        devices.append((number, words[0], words[2], words[5].replace("sky130_fd_pr__", ""), float(size["w"]), float(size["l"]), subcircuit))
    return devices


def probe_cells(cells, folder):
    """A copy of the cells with a zero source in series with every probed gate, and RX split at vlaw."""
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(cells, folder)
    probes = []
    for cell, keep in (("line_bias", lambda name, sub: not name.startswith(("xpd_", "xpark", "xboost", "xsense"))),
                       ("delay_line", lambda name, sub: sub == "delay_line" and name in RAIL_DEVICES)):
        path = os.path.join(folder, f"{cell}.spice")
        lines = open(path).read().splitlines()
        for number, name, gate, model, width, length, subcircuit in parse_devices("\n".join(lines), keep):
            words = lines[number].split()
            words[2] = f"g_{name}"
            lines[number] = " ".join(words) + f"\nvg_{name} g_{name} {gate} 0"
            path_name = "v." + ("xlb.xota." if subcircuit == "line_ota" else "xlb." if cell == "line_bias" else "xline.") + f"vg_{name}"
            probes.append({"name": name, "cell": subcircuit, "model": model, "w": width, "l": length, "source": path_name})
        text = "\n".join(lines) + "\n"
        if cell == "line_bias":
            text = text.replace("xrx_11 rx_10 vlaw VSS", "xrx_11 rx_10 rx_end VSS").replace(
                "* SWITCH REPLICA", "rx_step rx_end vlaw 1m\n\n* SWITCH REPLICA", 1)
        open(path, "w").write(text)
    return probes


def run(folder, text):
    result = run_ngspice(folder, "deck", text)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder}")
    return result.stdout


def at_27c(text):
    """The deck's control block cut down to one operating point at 27 C."""
    head = text.split(".control")[0]
    return head + ".control\nset num_threads=1\noption temp=27\n"


def sensitivities(cells, workdir):
    folder = os.path.join(workdir, "sensitivity")
    probe_folder = os.path.join(folder, "cells")
    os.makedirs(folder, exist_ok=True)
    probes = probe_cells(cells, probe_folder)
    text = at_27c(deck("tt", "typical", 1.8, probe_folder))
    for side, gate in (("n", "ibias"), ("p", "xline.vbp")):
        text = text.replace(f"xstarve_{side} d{side} {gate} ", f"vg_starve_{side} g_starve_{side} {gate} 0\nxstarve_{side} d{side} g_starve_{side} ")
    probes += [{"name": "xstarve_n", "cell": "probe", "model": "nfet_01v8", "w": 2.0, "l": 1.0, "source": "vg_starve_n"},
               {"name": "xstarve_p", "cell": "probe", "model": "pfet_01v8", "w": 6.0, "l": 1.0, "source": "vg_starve_p"}]
    lines = [text, "op",
             f"let stage = {STAGE}", "let rx = (1.8 - v(xlb.vlaw)) / abs(@r.xlb.rx_step[i])",
             "echo NOMINAL $&stage $&rx $&i(vline)", "let rxstep = 1m + rx * " + str(RX_STEP),
             "alter r.xlb.rx_step = $&rxstep", "op", f"let stage = {STAGE}", "echo RX $&stage", "alter r.xlb.rx_step = 1m"]
    for probe in probes:
        lines += [f"alter {probe['source']} dc = {STEP}", "op", f"let stage = {STAGE}",
                  f"echo PROBE {probe['name']} $&stage", f"alter {probe['source']} dc = 0"]
    lines += [".endc", ".end", ""]
    output = run(folder, "\n".join(lines))
    stage = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["NOMINAL"]:
            nominal, rx, line_current = map(float, words[1:])
        elif words[:1] in (["RX"], ["PROBE"]):
            stage[words[-2] if words[0] == "PROBE" else "RX"] = float(words[-1])
    for probe in probes:
        probe["sensitivity"] = (stage[probe["name"]] / nominal - 1) / (STEP * 1e3)  # per mV
    return probes, nominal, rx, line_current, (stage["RX"] / nominal - 1) / RX_STEP


def resistor_sigma(lengths, width=0.35):
    """Relative sigma of a series string of res_high_po units from the body term of the kit."""
    text = open(os.path.join(COMBINED, "continuous", "models_global.spice")).read()
    constant = float(re.search(r"sw_mm_sky130_fd_pr__res_high_po = ([0-9.e+-]+)", text).group(1))
    total = sum(lengths)
    return math.sqrt(sum((length / total) ** 2 * constant ** 2 / (width * length) for length in lengths))


GROUPS = [
    ("input diode xin_1..8", r"xin_\d"), ("law units xlaw_1,2", r"xlaw_\d"), ("ITRK copies xtrk_copy_1,2", r"xtrk_copy_\d"),
    ("INEG copy xneg_copy", r"xneg_copy"), ("replica xrep_1..20", r"xrep_\d+"), ("OTA pair", r"xpair_[pn]"),
    ("OTA load", r"xload_[do]"), ("OTA tail", r"xtail"), ("drive xdrive", r"xdrive$"), ("mirror xdrive_d, xpass", r"xdrive_d|xpass"),
    ("output xout_1..9", r"xout_\d"), ("rail XND", r"XND"), ("rail XNM", r"XNM"), ("rail XPD", r"XPD"),
    ("starving pair (probe)", r"xstarve_[np]"),
]


QUIET_PROBE = """.subckt quiet_probe dn ibias dp vbp vdd mismatch_factor=0
xstarve_n dn ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarve_p dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
"""


def quiet(text, line, name):
    """The instance on line, wrapped in a subcircuit that sets mismatch_factor to zero."""
    words = line.split()
    ports = " ".join(f"p{k}" for k in range(len(words) - 2))
    wrapper = f".subckt {name} {ports} mismatch_factor=0\nxin {ports} {words[-1]}\n.ends\n"
    return text.replace(line, wrapper + " ".join(words[:-1]) + f" {name}")


def muted_deck(cells, seed, mute):
    """The op Monte Carlo deck at 27 C with the mismatch of one side, and of the starving pair, muted."""
    text = at_27c(deck("tt", "typical", 1.8, cells, seed))
    rows = text.splitlines()
    if mute == "core":
        text = quiet(text, next(row for row in rows if row.startswith("xbias ")), "quiet_core")
    else:
        text = quiet(text, next(row for row in rows if row.startswith("xlb ")), "quiet_line")
        text = quiet(text, next(row for row in rows if row.startswith("xline ")), "quiet_rail")
    for row in rows:
        if row.startswith("xstarve_"):
            text = text.replace(row + "\n", "")
    vbp = "xline.xin.vbp" if mute == "line" else "xline.vbp"
    text = text.replace("vstarve_p dp 0 0.9", f"vstarve_p dp 0 0.9\n{QUIET_PROBE}xprobe dn ibias dp {vbp} vdd quiet_probe")
    return text + f"op\nlet stage = {STAGE}\necho STAGE $&stage\n.endc\n.end\n"


def monte_carlo(cells, workdir, seeds, mute, jobs):
    def one(seed):
        folder = os.path.join(workdir, f"mc_{mute}_{seed}")
        os.makedirs(folder, exist_ok=True)
        output = run(folder, muted_deck(cells, seed, mute))
        return float(next(line.split()[1] for line in output.splitlines() if line.startswith("STAGE")))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, seeds))


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), type=os.path.abspath)
    parser.add_argument("--workdir", required=True, type=os.path.abspath)
    parser.add_argument("--samples", type=int, default=0, help="op Monte Carlo draws with each side muted")
    parser.add_argument("--seed", type=int, default=30001)
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    os.makedirs(args.workdir, exist_ok=True)

    # SENSITIVITY
    constants = pelgrom()
    probes, nominal, rx, line_current, rx_sensitivity = sensitivities(args.cells, args.workdir)
    print(f"stage current {nominal * 1e6:.2f} uA, I_line {abs(line_current) * 1e6:.2f} uA, RX {rx / 1e3:.1f} kohm")
    print(f"{'group':28} {'n':>3} {'W/L um':>10} {'area um2':>8} {'sigma Vt mV':>11} {'abs dI/I %/mV':>11} {'sigma I/I %':>11}")
    total = 0.0
    for label, pattern in GROUPS:
        members = [p for p in probes if re.fullmatch(pattern, p["name"])]
        if not members:
            continue
        for probe in members:
            probe["sigma_vt"] = constants[probe["model"]] / math.sqrt(probe["w"] * probe["l"])
        share = math.sqrt(sum((p["sensitivity"] * p["sigma_vt"] * 1e3) ** 2 for p in members))
        total += share ** 2
        first = members[0]
        print(f"{label:28} {len(members):3d} {first['w']:>4g}/{first['l']:<5g} {first['w'] * first['l']:8.2f} "
              f"{first['sigma_vt'] * 1e3:11.2f} {100 * statistics.mean(abs(p['sensitivity']) for p in members):11.3f} {100 * share:11.3f}")
    lengths = [float(x) for x in re.findall(r"xrx_\d+ \S+ \S+ VSS sky130_fd_pr__res_high_po_0p35 l=([0-9.]+)",
                                             open(os.path.join(args.cells, "line_bias.spice")).read())]
    sigma_rx = resistor_sigma(lengths)
    share = abs(rx_sensitivity) * sigma_rx
    total += share ** 2
    print(f"{'RX string (body only)':28} {len(lengths):3d} {'0.35 wide':>10} {0.35 * sum(lengths):8.2f} "
          f"{'%.2f %%' % (100 * sigma_rx):>11} {rx_sensitivity:+11.3f} {100 * share:11.3f}")
    print(f"root-sum-square, line_bias and rail generator: {100 * math.sqrt(total):.2f} %")

    # MUTED MONTE CARLO
    if args.samples:
        seeds = range(args.seed, args.seed + args.samples)
        for mute, label in (("core", "line_bias and rail generator only"), ("line", "bias core only")):
            values = monte_carlo(args.cells, args.workdir, seeds, mute, args.jobs)
            print(f"op Monte Carlo, {label}, {len(values)} draws from seed {args.seed}: mean {statistics.mean(values) * 1e6:.2f} uA, "
                  f"sigma {100 * statistics.stdev(values) / statistics.mean(values):.2f} %")


if __name__ == "__main__":
    main()
