import argparse
import os
from pathlib import Path

import gdstk

from devices import (LI1, LICON, MCON, MET1, MET1_LABEL, MET1_PIN, MET2, MET3, NSDM, NWELL, PSDM,
                     TAP, VIA2, Canvas, Mos, snap, via1)

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
LAUNCH_FLOP = "sky130_fd_sc_hd__dfrtp_1"
WELL_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

PITCH = 9.2                 # one stage, one sampler flip-flop slot
HALF = PITCH / 2            # one starved inverter
STAGES = 34                 # input dummy, stages 1 to 32, output dummy
TAP_NAMES = ["LINE_IN"] + [f"T{k}" for k in range(32)] + ["LINE_END"]

# ROW HEIGHTS IN THE STAGE (um above the stage's origin)
VSS_Y = 0.4                 # p-tap strip and met1 strap
ROW_D = 1.2                 # starving NMOS
VBN_Y = 4.1
VSS2_Y = 4.6                # met2 VSS strap for the power-down devices
ROW_C = 5.2                 # NMOS switches and power-down devices
PD_Y = 6.9
LOCAL_Y = 7.4               # each inverter's own output collector
SIGNAL_Y = 7.9              # IN at the left edge, OUT at the right edge
WELL_Y = 7.3
ROW_B = 8.4                 # lvt PMOS switches
ROW_A = 10.2                # starving PMOS
VBP_Y = 14.1
VDD_Y = 14.8                # n-tap strip and met1 strap
WELL_TOP = 15.3

TRACK_H = 0.26
STRAP_H = 0.48
CONTACT_PITCH = 0.46
TAP_X = 8.6                 # tap wire within the slot
TAP_W = 0.4                 # met3

# PORT ROW
CELL_Y = 0.24               # standard cell origin, so the ground rail starts at the bottom edge
CELL_H = 2.72
LINE_Y = 4.0                # the stages' origin
FLOP_D = (1.51, 0.95)       # contact on the flip-flop's D (li1), clear of its inner met1
LOAD_X = TAP_X - FLOP_D[0]  # XLOAD_IN under the input dummy, its D under the tap wire
LAUNCH_X = -9.58            # XLAUNCH, Q under the LAUNCHED riser
LAUNCH_Q = (8.98, 1.9)

# RAIL GENERATOR CHANNELS (um above LINE_Y)
# IBIAS and PD sit at the heights of the line's VBN and PD straps, so they run straight on into them.
N_TRACKS = {"IBIAS": VBN_Y, "FOOT_N": 4.6, "FOOT_M": 5.1, "NB": 5.6, "PDB": 6.1, "PD": PD_Y,
            "SENSE": 7.4, "BOOST": 7.9, "VBP": 8.4}
P_TRACKS = {"VBP": 8.9, "IBIAS": 9.4, "PDB": 9.9, "PD": 10.4, "HEAD": 10.9, "SENSE": 11.4,
            "BOOST": 11.9}
GEN_ROW_P = 12.3
TRUNKS = ["PDB", "SENSE", "BOOST", "PD", "IBIAS", "VBP"]    # left to right
TRUNK_PITCH = 0.6


# DRAWING HELPERS
def hline(c, layer, x0, x1, y, h=TRACK_H):
    c.rect(layer, x0, y - h / 2, x1, y + h / 2)


def vline(c, layer, x, y0, y1, w):
    c.rect(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def via2(c, x, y):
    c.square(VIA2, x, y, 0.2)
    c.rect(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    c.square(MET3, x, y, 0.4)


def stack(c, x, y, mcon=False):
    """met3 down to met1 at one point, and to li1 below when asked."""
    via2(c, x, y)
    c.rect(MET2, x - 0.185, y - 0.16, x + 0.185, y + 0.16)
    via1(c, x, y)
    if mcon:
        c.square(MCON, x, y, 0.17)


def tap_strip(c, kind, x0, x1, y):
    """A tap strip with its met1 strap: n-tap in the n-well (VDD), p-tap in the substrate (VSS)."""
    c.rect(TAP, x0, y - 0.205, x1, y + 0.205)
    c.rect(NSDM if kind == "n" else PSDM, x0, y - 0.33, x1, y + 0.33)
    c.rect(LI1, x0, y - 0.085, x1, y + 0.085)
    count = int((x1 - x0) / CONTACT_PITCH + 1e-6)
    for k in range(count):
        x = x0 + CONTACT_PITCH * (k + 0.5)
        c.square(LICON, x, y, 0.17)
        c.square(MCON, x, y, 0.17)
    hline(c, MET1, x0, x1, y, STRAP_H)


def contact_span(mos, y, terminal, gate=False):
    """Bottom and top of the met1 that covers one terminal's contacts."""
    if gate:
        return terminal.y, terminal.y + 0.29
    return terminal.y, 2 * y + mos.wf - terminal.y     # the contact column is centred on the finger


def drop(c, mos, y, terminal, to_y, gate=False, via=True):
    """met1 from a terminal to a met2 track (via1 there) or to a strap (no via)."""
    bottom, top = contact_span(mos, y, terminal, gate)
    reach = to_y + 0.16 if to_y > top else to_y - 0.16
    vline(c, MET1, terminal.x, min(bottom, reach), max(top, reach), terminal.width)
    if via:
        via1(c, terminal.x, to_y)


def place(c, mos, x, y):
    """Draws a device; returns its terminals as (net, terminal, is_gate)."""
    terminals = mos.draw(c, x, y)
    return [(t.net, t, k == len(terminals) - 1) for k, t in enumerate(terminals)]


# DELAY STAGE
def draw_inverter(c, x):
    """One current-starved inverter in a column HALF wide: input at the left edge, output at the right."""
    xps = Mos("p", "pfet_01v8", 3, 1, 2, ("SP", "VBP", "VDD", "VDD"))
    xp = Mos("p", "pfet_01v8_lvt", 0.84, 0.35, 1, ("OUT", "IN", "SP", "VDD"))
    xpd = Mos("n", "nfet_01v8", 0.42, 0.15, 1, ("OUT", "PD", "VSS", "VSS"))
    xn = Mos("n", "nfet_01v8", 0.84, 0.15, 1, ("OUT", "IN", "SN", "VSS"))
    xns = Mos("n", "nfet_01v8", 2, 1, 1, ("SN", "VBN", "VSS", "VSS"))

    ps_source, ps_drain, ps_source2, ps_gate = xps.draw(c, x + 0.15, ROW_A)
    p_source, p_drain, p_gate = xp.draw(c, x + 1.44, ROW_B)
    pd_source, pd_drain, pd_gate = xpd.draw(c, x + 0.15, ROW_C)
    n_source, n_drain, n_gate = xn.draw(c, x + 2.28, ROW_C)
    ns_source, ns_drain, ns_gate = xns.draw(c, x + 0.99, ROW_D)

    # starving PMOS
    for source in (ps_source, ps_source2):
        drop(c, xps, ROW_A, source, VDD_Y, via=False)
    drop(c, xps, ROW_A, ps_gate, VBP_Y, gate=True)
    top = contact_span(xps, ROW_A, ps_drain)[1]
    vline(c, MET1, ps_drain.x, p_source.y, top, ps_drain.width)

    # starving NMOS
    drop(c, xns, ROW_D, ns_source, VSS_Y, via=False)
    drop(c, xns, ROW_D, ns_source, VSS2_Y)
    drop(c, xns, ROW_D, ns_gate, VBN_Y, gate=True)
    top = contact_span(xn, ROW_C, n_source)[1]
    vline(c, MET1, ns_drain.x, ns_drain.y, top, ns_drain.width)

    # switches and power-down hold
    drop(c, xpd, ROW_C, pd_source, VSS2_Y)
    drop(c, xpd, ROW_C, pd_gate, PD_Y, gate=True)
    drop(c, xpd, ROW_C, pd_drain, LOCAL_Y)
    drop(c, xn, ROW_C, n_gate, SIGNAL_Y, gate=True)
    drop(c, xn, ROW_C, n_drain, LOCAL_Y)
    drop(c, xp, ROW_B, p_gate, SIGNAL_Y, gate=True)
    drop(c, xp, ROW_B, p_drain, LOCAL_Y)
    via1(c, p_drain.x, SIGNAL_Y)

    # The input and the output share one track, which stops short of the middle, so stages join
    # by abutment. The output's drains meet on a collector track below it.
    hline(c, MET2, x, n_gate.x + 0.16, SIGNAL_Y)
    hline(c, MET2, p_drain.x - 0.16, x + HALF, SIGNAL_Y)
    hline(c, MET2, pd_drain.x - 0.16, n_drain.x + 0.16, LOCAL_Y)


def draw_stage(cell):
    c = Canvas(cell)
    draw_inverter(c, 0.0)
    draw_inverter(c, HALF)

    # straps and wells along the row
    for y in (VBN_Y, VSS2_Y, PD_Y, VBP_Y):
        hline(c, MET2, 0, PITCH, y)
    tap_strip(c, "p", 0, PITCH, VSS_Y)
    tap_strip(c, "n", 0, PITCH, VDD_Y)
    c.rect(NWELL, 0, WELL_Y, PITCH, WELL_TOP)


# RAIL GENERATOR
def generator_devices():
    """The rail generator's rows, left to right, as (name, Mos)."""
    n_row = [
        ("XPDN", Mos("n", "nfet_01v8", 0.42, 0.15, 1, ("PDB", "PD", "VSS", "VSS"))),
        ("XFOOT_N", Mos("n", "nfet_01v8", 2, 0.15, 4, ("FOOT_N", "PDB", "VSS", "VSS"))),
    ]
    # mirror interdigitated ABBA, footers alike on both sides
    for name, drain, source in (("XND", "IBIAS", "FOOT_N"), ("XNM", "VBP", "FOOT_M"),
                                ("XNM", "VBP", "FOOT_M"), ("XND", "IBIAS", "FOOT_N")):
        n_row.append((name, Mos("n", "nfet_01v8", 0.79, 1, 1, (drain, "IBIAS", source, "VSS"))))
    n_row += [
        ("XFOOT_M", Mos("n", "nfet_01v8", 2, 0.15, 4, ("FOOT_M", "PDB", "VSS", "VSS"))),
        ("XNB", Mos("n", "nfet_01v8", 1.58, 1, 6, ("NB", "IBIAS", "FOOT_M", "VSS"))),
        ("XNB_SW", Mos("n", "nfet_01v8", 2, 0.15, 1, ("VBP", "BOOST", "NB", "VSS"))),
        ("XSN", Mos("n", "nfet_01v8", 0.63, 4, 1, ("SENSE", "IBIAS", "VSS", "VSS"))),
        ("XBOOSTN", Mos("n", "nfet_01v8", 0.42, 0.15, 1, ("BOOST", "SENSE", "VSS", "VSS"))),
    ]
    p_row = [
        ("XPDP", Mos("p", "pfet_01v8_hvt", 0.84, 0.15, 1, ("PDB", "PD", "VDD", "VDD"))),
        ("XHEAD", Mos("p", "pfet_01v8", 1.5, 0.15, 16, ("HEAD", "PD", "VDD", "VDD"))),
        ("XPD", Mos("p", "pfet_01v8", 1.58, 1, 3, ("VBP", "VBP", "HEAD", "VDD"))),
        ("XVBN_UP", Mos("p", "pfet_01v8_hvt", 0.84, 0.15, 1, ("IBIAS", "PDB", "VDD", "VDD"))),
        ("XVBP_UP", Mos("p", "pfet_01v8_hvt", 0.84, 0.15, 1, ("VBP", "PDB", "VDD", "VDD"))),
        ("XSP", Mos("p", "pfet_01v8", 0.5, 1, 1, ("SENSE", "VBP", "VDD", "VDD"))),
        ("XBOOSTP", Mos("p", "pfet_01v8_hvt", 0.42, 0.15, 1, ("BOOST", "SENSE", "VDD", "VDD"))),
    ]
    return n_row, p_row


def draw_generator(c, x1):
    """Draws the rail generator with its right edge at x1; returns its left edge and its trunks."""
    n_row, p_row = generator_devices()
    width = max(sum(m.width for _, m in row) for row in (n_row, p_row))
    x0 = snap(x1 - width)

    for row, y, tracks in ((n_row, LINE_Y + ROW_D, N_TRACKS), (p_row, LINE_Y + GEN_ROW_P, P_TRACKS)):
        x = x0
        for _, mos in row:
            for net, terminal, gate in place(c, mos, x, y):
                if net in ("VDD", "VSS"):
                    strap = VDD_Y if net == "VDD" else VSS_Y
                    drop(c, mos, y, terminal, LINE_Y + strap, gate, via=False)
                else:
                    drop(c, mos, y, terminal, LINE_Y + tracks[net], gate)
            x += mos.width

    # channel tracks and the trunks that join the two channels
    trunk_x = {net: x1 + 0.8 + TRUNK_PITCH * k for k, net in enumerate(TRUNKS)}
    for tracks in (N_TRACKS, P_TRACKS):
        for net, y in tracks.items():
            hline(c, MET2, x0, trunk_x.get(net, x1 - 0.5) + 0.2, LINE_Y + y)
    for net, x in trunk_x.items():
        levels = [LINE_Y + N_TRACKS[net], LINE_Y + P_TRACKS[net]]
        if net == "VBP":
            levels.append(LINE_Y + VBP_Y)
        vline(c, MET1, x, min(levels) - 0.16, max(levels) + 0.16, 0.26)
        for y in levels:
            via1(c, x, y)

    # line straps
    hline(c, MET2, trunk_x["VBP"] - 0.2, 0, LINE_Y + VBP_Y)
    hline(c, MET2, trunk_x["PD"] - 0.2, 0, LINE_Y + PD_Y)
    hline(c, MET2, trunk_x["IBIAS"] - 0.2, 0, LINE_Y + VBN_Y)
    c.rect(NWELL, x0 - 0.5, LINE_Y + GEN_ROW_P - 0.3, 0, LINE_Y + WELL_TOP)
    return x0, trunk_x


# STANDARD CELLS
def kit_cells(library, names):
    kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT)).cells}
    cells = {}
    for name in names:
        cell = kit[name]
        cells[name] = cell
        for dependency in [cell] + cell.dependencies(True):
            if dependency.name not in {c.name for c in library.cells}:
                library.add(dependency)
    return cells


def label(cell, c, net, layer, x0, y0, x1, y1):
    pin, text = (MET1_PIN, MET1_LABEL) if layer == MET1 else (MET2_PIN, MET2_LABEL)
    c.rect(pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text[0], texttype=text[1]))


def build(out):
    library = gdstk.Library("ulltick_delay_line", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("delay_line")
    stage = gdstk.Cell("delay_stage")
    library.add(top, stage)
    draw_stage(stage)
    c = Canvas(top)

    # LINE
    for k in range(STAGES):
        top.add(gdstk.Reference(stage, (snap(k * PITCH), LINE_Y)))
    line_end = STAGES * PITCH
    c.rect(NWELL, line_end, LINE_Y + WELL_Y, line_end + 0.4, LINE_Y + WELL_TOP)

    # TAP WIRES
    # Every stage output, the two dummies' included, gets the same wire down to the port row,
    # so each stage drives the same load.
    tap_bottom = CELL_Y + FLOP_D[1]
    for slot, net in enumerate(TAP_NAMES):
        x = snap(slot * PITCH + TAP_X)
        via2(c, x, LINE_Y + SIGNAL_Y)
        vline(c, MET3, x, tap_bottom - 0.2, LINE_Y + SIGNAL_Y + 0.2, TAP_W)
        stack(c, x, tap_bottom, mcon=(net == "LINE_IN"))
        vline(c, MET2, x, 0, tap_bottom, 0.3)
        if net.startswith("T"):
            label(top, c, net, MET2, x - 0.15, 0, x + 0.15, 0.5)
        elif net == "LINE_IN":
            # named, not a port, so the tap-delay bench can probe it in a copy with a layout fault
            top.add(gdstk.Label(net, (x, snap(tap_bottom / 2)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    # RAIL GENERATOR
    gen_x0, trunk_x = draw_generator(c, -2.4 - TRUNK_PITCH * len(TRUNKS))
    label(top, c, "PD", MET2, trunk_x["PD"] + 0.3, LINE_Y + PD_Y - 0.13, trunk_x["PD"] + 0.9, LINE_Y + PD_Y + 0.13)
    label(top, c, "IBIAS", MET2, trunk_x["IBIAS"] + 0.3, LINE_Y + VBN_Y - 0.13,
          trunk_x["IBIAS"] + 0.9, LINE_Y + VBN_Y + 0.13)

    # SUPPLY SPINES AND STRAPS
    vdd_x, vss_x = gen_x0 - 3.2, gen_x0 - 1.6
    tap_strip(c, "p", vss_x - 0.5, 0, LINE_Y + VSS_Y)
    tap_strip(c, "n", vdd_x - 0.5, 0, LINE_Y + VDD_Y)
    c.rect(NWELL, vdd_x - 1.0, LINE_Y + VDD_Y - 0.6, 0, LINE_Y + WELL_TOP)
    vline(c, MET1, vdd_x, CELL_Y + CELL_H - 0.24, LINE_Y + VDD_Y + 0.24, 1.0)
    vline(c, MET2, vss_x, 0, LINE_Y + VSS_Y + 0.24, 1.0)
    for y in (CELL_Y, LINE_Y + VSS_Y):
        for dx in (-0.25, 0.25):
            via1(c, vss_x + dx, y)
    label(top, c, "VDD", MET1, vdd_x - 0.5, LINE_Y + 2.0, vdd_x + 0.5, LINE_Y + 3.0)
    label(top, c, "VSS", MET2, vss_x - 0.5, CELL_Y + 0.6, vss_x + 0.5, CELL_Y + 1.6)

    # PORT ROW
    cells = kit_cells(library, [FLOP, LAUNCH_FLOP, WELL_TAP])
    flop_w, launch_w, tap_w = 7.36, 9.2, 0.46
    for name, x in ((WELL_TAP, LAUNCH_X - tap_w), (LAUNCH_FLOP, LAUNCH_X), (WELL_TAP, LAUNCH_X + launch_w),
                    (WELL_TAP, LOAD_X - tap_w), (FLOP, LOAD_X), (WELL_TAP, LOAD_X + flop_w)):
        top.add(gdstk.Reference(cells[name], (snap(x), CELL_Y)))
    rail_end = LOAD_X + flop_w + tap_w
    hline(c, MET1, vss_x - 0.5, rail_end, CELL_Y, STRAP_H)
    hline(c, MET1, vdd_x - 0.5, rail_end, CELL_Y + CELL_H, STRAP_H)

    # XLOAD_IN, clock held low
    clock_x = LOAD_X + 0.265
    c.square(MCON, clock_x, CELL_Y + 1.1, 0.17)
    c.rect(MET1, clock_x - 0.115, CELL_Y, clock_x + 0.115, CELL_Y + 1.245)

    # XLAUNCH
    start_x = LAUNCH_X + 0.265
    c.square(MCON, start_x, CELL_Y + 1.3, 0.17)
    c.rect(MET1, start_x - 0.13, CELL_Y + 1.1, start_x + 0.13, CELL_Y + 1.5)
    label(top, c, "START", MET1, start_x - 0.13, CELL_Y + 1.1, start_x + 0.13, CELL_Y + 1.5)
    arm_d = (LAUNCH_X + 1.645, CELL_Y + 0.75)
    arm_reset = (LAUNCH_X + 4.15, CELL_Y + 0.75)
    c.square(MCON, *arm_d, 0.17)
    via1(c, *arm_d)
    c.rect(MET1, arm_reset[0] - 0.13, arm_reset[1] - 0.16, arm_reset[0] + 0.13, CELL_Y + 0.965)  # onto RESET_B, which is too narrow for a via
    via1(c, *arm_reset)
    c.rect(MET2, arm_d[0] - 0.16, arm_d[1] - 0.13, arm_reset[0] + 0.16, arm_d[1] + 0.13)
    label(top, c, "ARM", MET2, arm_d[0] + 0.4, arm_d[1] - 0.13, arm_d[0] + 1.4, arm_d[1] + 0.13)
    q = (LAUNCH_X + LAUNCH_Q[0], CELL_Y + LAUNCH_Q[1])
    stack(c, *q, mcon=True)
    vline(c, MET3, q[0], q[1] - 0.2, LINE_Y + SIGNAL_Y + 0.2, TAP_W)
    via2(c, q[0], LINE_Y + SIGNAL_Y)
    hline(c, MET2, q[0], 0, LINE_Y + SIGNAL_Y)
    label(top, c, "LAUNCHED", MET2, q[0] + 0.2, LINE_Y + SIGNAL_Y - 0.13, -0.05, LINE_Y + SIGNAL_Y + 0.13)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"delay_line: {x1 - x0:.2f} x {y1 - y0:.2f} um, stage {PITCH} x {stage.bounding_box()[1][1]:.2f} um -> {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/delay_line.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "delay_line.gds"))
    args = parser.parse_args(argv)
    build(args.out)


if __name__ == "__main__":
    main()
