import argparse
import os
from pathlib import Path

import gdstk

from devices import (BAR_GAP, BAR_H, DIFF, ENDCAP, IMPLANT, LI1, LICON, LVTN, MCON, MET1, MET1_LABEL,
                     MET1_PIN, MET2, MET3, NPC, NSDM, NWELL, PAD_H, PAD_W, POLY, PSDM, SD, TAP, VIA2, Canvas,
                     Mos, licon_column, snap, via1)

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
LAUNCH_FLOP = "sky130_fd_sc_hd__dfrtp_1"
SKEW_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
WELL_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

# STAGE DEVICES (W, L in um)
# Every dimension of the stage follows from these sizes, so the devices can be scaled together.
def stage_sizes(path=ROOT / "cells" / "delay_stage.spice"):
    """(W, L) of the stage's devices, from the schematic, so a resize is one edit there."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("X"):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            devices[words[0]] = (float(values["w"]), float(values["l"]))
    return {"starve_p": devices["XP1S"], "switch_p": devices["XP1"], "switch_n": devices["XN1"],
            "starve_n": devices["XN1S"], "hold": devices["XM1PD"]}


SIZES = stage_sizes()

PITCH = 9.2                 # one stage, one sampler flip-flop slot
STAGES = 34                 # input dummy, stages 1 to 32, output dummy
TAP_NAMES = ["LINE_IN"] + [f"T{k}" for k in range(32)] + ["LINE_END"]

# LAYOUT RULES USED BY THE STAGE (um)
CONTACT = 0.17
GATE_CLEAR = 0.14           # contact centre to gate edge
POLY_CONTACT_CLEAR = 0.275  # poly contact centre to diffusion
DIFF_SPACE = 0.27
SWITCH_GAP = 0.6            # N to P switch diffusion, the gate contacts and signal links between
STRAP_W = 0.14              # VBN, PD and VBP straps, and the tap wires
TRACK_H = 0.26
STRAP_H = 0.48
CONTACT_PITCH = 0.46

# ROWS OF THE STAGE (um above the stage's origin)
VSS_Y = 0.4                 # p-tap strip and met1 strap
VDD_Y = 14.8                # n-tap strip and met1 strap
WELL_TOP = 15.3


def stage_rows():
    """Heights of the stage's rows, from the device sizes."""
    ln = SIZES["starve_n"][1]
    w_switch = max(SIZES["switch_n"][0], SIZES["switch_p"][0])
    rows = {"starve_n": VSS_Y + 0.205 + DIFF_SPACE}
    rows["vbn"] = rows["starve_n"] + SD + 0.165      # gate contacts low, clear of the hold devices' contacts
    # SN is one diffusion from the starving NMOS's drain into the switch's source, tall enough
    # for the poly spacing between the two gates
    rows["switch_n"] = rows["starve_n"] + SD + ln + ENDCAP + 0.21
    rows["pd"] = rows["switch_n"] - 0.3
    rows["signal"] = rows["switch_n"] + w_switch + POLY_CONTACT_CLEAR     # nearer the NMOS: p-diffusion needs 0.235
    rows["switch_p"] = rows["switch_n"] + w_switch + SWITCH_GAP
    # The starving PMOS sits 0.3 um higher than the poly spacing needs, which takes half of its
    # gate's coupling to MID and OUT for a slightly longer SP.
    rows["starve_p"] = rows["switch_p"] + w_switch + 2 * ENDCAP + 0.51
    rows["bar"] = rows["starve_p"] + SIZES["starve_p"][0] / 2 + BAR_GAP + BAR_H / 2
    rows["well"] = rows["switch_p"] - 0.18
    return {name: snap(y) for name, y in rows.items()}


ROWS = stage_rows()
LINE_Y = 4.0                # the stages' origin

# COLUMNS: each inverter is placed by its drain, which MID or OUT joins
OUT_X = 8.6                 # over the sampler's flip-flop input; the hold device overhangs the slot edge
# 4.3 um between the drains splits the links about evenly, OUT's a little longer. The second
# starving NMOS's gate contact must also clear the first hold device's VSS wire.
MID_X = snap(OUT_X - max(4.3, SIZES["starve_n"][0] + SIZES["switch_n"][1] + SIZES["hold"][1] / 2 + 1.37))
TAP_DROP_Y = snap(ROWS["switch_n"] + 0.75 * SIZES["switch_n"][0])    # via from OUT's NMOS drain to its tap wire

# PORT ROW
TAP_X = OUT_X               # tap port within the slot
CELL_Y = 0.24               # standard cell origin, so the ground rail starts at the bottom edge
CELL_H = 2.72
FLOP_D = (1.51, 0.95)       # contact on the flip-flop's D (li1), clear of its inner met1
LOAD_X = TAP_X - FLOP_D[0]  # XLOAD_IN under the input dummy, its D under the tap wire
SKEW_X = -5.005             # XSKEW1 right of XLAUNCH, then XSKEW2, its X under the line's START riser
LAUNCH_X = SKEW_X - 9.2     # XLAUNCH
LAUNCH_Q = (8.98, 1.9)
BUFFER_A = (0.6, 1.04)      # clkbuf_4 pins, clear of its own met1
BUFFER_X = (1.645, 1.92)

# RAIL GENERATOR CHANNELS (um above LINE_Y)
N_TRACKS = {"IBIAS": 4.1, "FOOT_N": 4.6, "FOOT_M": 5.1, "NB": 5.6, "PDB": 6.1, "PD": 6.9,
            "SENSE": 7.4, "BOOST": 7.9, "VBP": 8.4}
P_TRACKS = {"VBP": 8.9, "IBIAS": 9.4, "PDB": 9.9, "PD": 10.4, "HEAD": 10.9, "SENSE": 11.4,
            "BOOST": 11.9}
GEN_ROW_N = 1.2
GEN_ROW_P = 12.3
TRUNKS = ["PDB", "SENSE", "BOOST", "PD", "IBIAS", "VBP"]    # left to right
TRUNK_PITCH = 0.6
LINE_STRAPS = {"IBIAS": ROWS["vbn"], "PD": ROWS["pd"], "VBP": ROWS["bar"]}
TAP_W = 0.4                 # met3 of the riser from XSKEW2 to the input dummy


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


def via1_stack(c, x, y, mcon=False):
    """met2 down to met1 at one point, and to li1 below when asked."""
    via1(c, x, y)
    c.rect(MET2, x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)
    if mcon:
        c.square(MCON, x, y, 0.17)


def tap_strip(c, kind, x0, x1, y, narrow=None):
    """A tap strip with its met1 strap: n-tap in the n-well (VDD), p-tap in the substrate (VSS).
    Over the x range narrow the strap is only 0.2 um wide, where a signal wire crosses it.
    The implant runs IMPLANT past both ends, so an open end is enclosed (nsd.5a, psd.5a);
    where strips abut, it overlaps the neighbour's implant of the same kind."""
    c.rect(TAP, x0, y - 0.205, x1, y + 0.205)
    c.rect(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y - 0.33, x1 + IMPLANT, y + 0.33)
    c.rect(LI1, x0, y - 0.085, x1, y + 0.085)
    count = int((x1 - x0) / CONTACT_PITCH + 1e-6)
    for k in range(count):
        x = x0 + CONTACT_PITCH * (k + 0.5)
        c.square(LICON, x, y, 0.17)
        if not (narrow and narrow[0] - 0.15 < x < narrow[1] + 0.15):
            c.square(MCON, x, y, 0.17)
    if narrow:
        hline(c, MET1, x0, narrow[0], y, STRAP_H)
        hline(c, MET1, narrow[0], narrow[1], y, 0.2)
        hline(c, MET1, narrow[1], x1, y, STRAP_H)
    else:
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


# STAGE GEOMETRY
def contact_column(c, x, y0, y1):
    """Contacts on diffusion from y0 to y1 at x under li1; returns the li1's bottom and top."""
    rows = [snap(y) for y in licon_column(y0, y1)]
    for y in rows:
        c.square(LICON, x, y, CONTACT)
    bottom, top = min(rows) - 0.165, max(rows) + 0.165
    c.rect(LI1, x - 0.085, bottom, x + 0.085, top)
    return bottom, top


def contact_row(c, y, x0, x1):
    """Contacts on diffusion from x0 to x1 at y under li1."""
    for x in licon_column(x0, x1):
        c.square(LICON, snap(x), y, CONTACT)
    c.rect(LI1, x0, y - 0.085, x1, y + 0.085)


def poly_contact(c, x, y, wide_x=True):
    """Contact on a poly pad, with its NPC and li1; the pad and li1 are long in x or in y."""
    long, short = 0.165, 0.135
    px, py = (long, short) if wide_x else (short, long)
    c.rect(POLY, x - px, y - py, x + px, y + py)
    c.square(LICON, x, y, CONTACT)
    c.square(NPC, x, y, 0.37)
    lx, ly = (0.165, 0.085) if wide_x else (0.085, 0.165)
    c.rect(LI1, x - lx, y - ly, x + lx, y + ly)


def mcon_pad(c, x, y):
    """li1 up to met1 at one point, the met1 long in y."""
    c.square(MCON, x, y, CONTACT)
    c.rect(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)


# DELAY STAGE
def draw_switches(c, x_drain):
    """One inverter's switch pair and power-down hold, as a column at its drain's x.

    The lvt PMOS sits above the NMOS on one poly line, whose contact is in the gap between them,
    left of the drain strip. The hold device shares the NMOS drain. Returns the left edge of the
    NMOS gate and the x of the PMOS source."""
    wsn, lsn = SIZES["switch_n"]
    wsp, lsp = SIZES["switch_p"]
    wh, lh = SIZES["hold"]
    y_n, y_p, y_signal = ROWS["switch_n"], ROWS["switch_p"], ROWS["signal"]
    gate_x1 = x_drain - GATE_CLEAR
    source_n = snap(gate_x1 - lsn - GATE_CLEAR)
    source_p = snap(gate_x1 - lsp - GATE_CLEAR)

    # diffusion, the hold device's narrower part at the bottom
    hold_x0 = x_drain + 0.2
    hold_source = snap(hold_x0 + lh + GATE_CLEAR)
    drain_x1 = x_drain + 0.125
    c.rect(DIFF, source_n - 0.145, y_n, drain_x1, y_n + wsn)
    c.rect(DIFF, drain_x1, y_n, hold_source + 0.145, y_n + wh)
    c.rect(DIFF, source_p - 0.145, y_p, x_drain + 0.145, y_p + wsp)
    c.rect(LVTN, source_p - 0.325, y_p - 0.18, x_drain + 0.325, y_p + wsp + 0.18)

    # common gate and its contact
    contact_x = x_drain - 0.42
    c.rect(POLY, gate_x1 - lsn, y_n - ENDCAP, gate_x1, y_signal)
    c.rect(POLY, gate_x1 - lsp, y_signal, gate_x1, y_p + wsp + ENDCAP)
    poly_contact(c, contact_x, y_signal)

    # Drain contacts on the inner halves only, where the strip crosses the gap anyway, so less
    # of it runs along the gate
    bottom = contact_column(c, x_drain, y_n + wsn / 2, y_n + wsn)[0]
    top = contact_column(c, x_drain, y_p, y_p + wsp / 2)[1]
    c.rect(LI1, x_drain - 0.085, bottom, x_drain + 0.085, top)

    # SP contacts on the outer half only, away from the gate and the links in the gap
    contact_column(c, source_p, y_p + wsp / 2, y_p + wsp)

    # hold device: gate contact below it, source to the VSS strip by li1 right of that contact
    pd_x = snap(hold_x0 + lh / 2)
    c.rect(POLY, hold_x0, ROWS["pd"], hold_x0 + lh, y_n + wh + ENDCAP)
    poly_contact(c, pd_x, ROWS["pd"], wide_x=False)
    mcon_pad(c, pd_x, ROWS["pd"])
    source_bottom, source_top = contact_column(c, hold_source, y_n, y_n + wh)
    vss_x = pd_x + 0.34
    c.rect(LI1, hold_source - 0.085, source_bottom, vss_x + 0.085, source_top)
    vline(c, LI1, vss_x, VSS_Y, source_top, 0.17)
    return gate_x1 - lsn, source_p


def draw_starving_n(c, x_gate, contact_right):
    """Starving NMOS under the switches, gate across the row, VSS row below. Its drain runs on
    into the NMOS switch's source, left of that switch's gate at x_gate, so SN needs no contact.
    The gate contact is at the right end, or at the left end where a tap wire passes the right."""
    wn, ln = SIZES["starve_n"]
    x1 = snap(x_gate - 0.075)
    x0 = snap(x1 - wn)
    y0 = ROWS["starve_n"]
    c.rect(DIFF, x0, y0, x1, ROWS["switch_n"])
    contact_row(c, y0 + SD / 2, x0, x1)
    c.rect(LI1, x0, VSS_Y, x1, y0 + SD / 2)
    c.rect(POLY, x0 - ENDCAP, y0 + SD, x1 + ENDCAP, y0 + SD + ln)
    gate_x = x1 + POLY_CONTACT_CLEAR if contact_right else x0 - POLY_CONTACT_CLEAR
    c.rect(POLY, min(gate_x, x0), ROWS["vbn"] - 0.165, max(gate_x, x1), ROWS["vbn"] + 0.165)
    poly_contact(c, gate_x, ROWS["vbn"], wide_x=False)
    mcon_pad(c, gate_x, ROWS["vbn"])


def starving_p_half():
    """Half the width of the starving PMOS's diffusion."""
    return SD / 2 + SIZES["starve_p"][1] + SD


def draw_starving_p(c, x_center, x_source):
    """Starving PMOS of two fingers above the switches, SP in the middle, VDD outside, gate bar on top."""
    wp, lp = SIZES["starve_p"]
    finger = wp / 2
    y0 = ROWS["starve_p"]
    y1 = y0 + finger
    half = starving_p_half()
    c.rect(DIFF, x_center - half, y0, x_center + half, y1)
    for side in (-1, 1):
        gate = x_center + side * (0.145 + lp / 2)
        c.rect(POLY, gate - lp / 2, y0 - ENDCAP, gate + lp / 2, y1 + BAR_GAP + BAR_H)
        vdd_x = x_center + side * (0.29 + lp)
        bottom = contact_column(c, vdd_x, y0, y1)[0]
        for y in licon_column(bottom + 0.06, VDD_Y - 0.3, pitch=0.37, margin=0.0):
            c.square(MCON, vdd_x, y, CONTACT)
        c.rect(LI1, vdd_x - 0.085, bottom, vdd_x + 0.085, VDD_Y)
        c.rect(MET1, vdd_x - 0.115, bottom, vdd_x + 0.115, VDD_Y)
    c.rect(POLY, x_center - 0.145 - lp, y1 + BAR_GAP, x_center + 0.145 + lp, y1 + BAR_GAP + BAR_H)
    poly_contact(c, x_center, ROWS["bar"], wide_x=False)
    c.square(MCON, x_center, ROWS["bar"], CONTACT)
    via1_stack(c, x_center, ROWS["bar"])

    # SP down to the PMOS switch source, with a step when the device sits left of it
    bottom = contact_column(c, x_center, y0, y1)[0]
    step_y = ROWS["switch_p"] + SIZES["switch_p"][0] + 0.235
    vline(c, LI1, x_center, step_y - 0.085, bottom, 0.17)
    c.rect(LI1, x_center - 0.085, step_y - 0.085, x_source + 0.085, step_y + 0.085)
    vline(c, LI1, x_source, ROWS["switch_p"] + 0.7 * SIZES["switch_p"][0], step_y + 0.085, 0.17)


def draw_stage(cell):
    c = Canvas(cell)
    y_signal = ROWS["signal"]
    half_p = starving_p_half()

    sources = [draw_switches(c, x) for x in (MID_X, OUT_X)]
    draw_starving_n(c, sources[0][0], contact_right=True)
    draw_starving_n(c, sources[1][0], contact_right=False)

    # The starving PMOS sits over its switch's source unless the slot edge or its neighbour
    # pushes it left, so both fit at every size.
    right = min(sources[1][1], PITCH - DIFF_SPACE / 2 - half_p)
    left = min(sources[0][1], right - 2 * half_p - DIFF_SPACE)
    assert left - half_p >= right + half_p + DIFF_SPACE - PITCH, "starving PMOS do not fit the pitch"
    draw_starving_p(c, left, sources[0][1])
    draw_starving_p(c, right, sources[1][1])

    # IN, MID and OUT links; IN and OUT meet the neighbours' by abutment
    hline(c, LI1, 0, MID_X - 0.42, y_signal, 0.17)
    hline(c, LI1, MID_X, OUT_X - 0.42, y_signal, 0.17)
    hline(c, LI1, OUT_X, PITCH, y_signal, 0.17)

    # OUT to its tap wire
    c.square(MCON, OUT_X, TAP_DROP_Y, CONTACT)
    via1_stack(c, OUT_X, TAP_DROP_Y)

    # straps, implants and well along the row
    tap_strip(c, "p", 0, PITCH, VSS_Y, narrow=(OUT_X - 0.4, OUT_X + 0.4))
    tap_strip(c, "n", 0, PITCH, VDD_Y)
    hline(c, MET1, 0, PITCH, ROWS["vbn"], STRAP_W)
    hline(c, MET1, 0, PITCH, ROWS["pd"], STRAP_W)
    hline(c, MET2, 0, PITCH, ROWS["bar"], STRAP_W)
    w_switch = max(SIZES["switch_n"][0], SIZES["switch_p"][0])
    nsdm_x1 = max(PITCH, OUT_X + 0.61 + SIZES["hold"][1])
    c.rect(NSDM, 0, VSS_Y + 0.33, nsdm_x1, ROWS["switch_n"] + w_switch + IMPLANT)
    c.rect(PSDM, 0, ROWS["switch_p"] - IMPLANT, PITCH, VDD_Y - 0.33)
    c.rect(NWELL, 0, ROWS["well"], PITCH, WELL_TOP)


# RAIL GENERATOR
def generator_devices():
    """The rail generator's rows, left to right, as (name, Mos)."""
    n_row = [
        ("XPDN", Mos("n", "nfet_01v8", 0.42, 0.15, 1, ("PDB", "PD", "VSS", "VSS"))),
        ("XFOOT_N", Mos("n", "nfet_01v8", 2, 0.15, 4, ("FOOT_N", "PDB", "VSS", "VSS"))),
    ]
    # The mirror's two devices sit side by side, each one finger of its full width, between
    # footers alike. Split into narrower fingers they fall in another width bin of the kit's
    # models than the starving devices, and the line's drift grew by about one point.
    for name, drain, source in (("XND", "IBIAS", "FOOT_N"), ("XNM", "VBP", "FOOT_M")):
        n_row.append((name, Mos("n", "nfet_01v8", 1.58, 1, 1, (drain, "IBIAS", source, "VSS"))))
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

    for row, y, tracks in ((n_row, LINE_Y + GEN_ROW_N, N_TRACKS), (p_row, LINE_Y + GEN_ROW_P, P_TRACKS)):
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
        if net in LINE_STRAPS:
            # a line strap close to a track of its net joins it on met2, one further off gets a via
            strap = LINE_Y + LINE_STRAPS[net]
            nearest = min(levels, key=lambda y: abs(strap - y))
            if abs(strap - nearest) < 0.5:
                c.rect(MET2, x - 0.2, min(strap, nearest), x + 0.2, max(strap, nearest))
            else:
                levels.append(strap)
                c.rect(MET2, x - PAD_W / 2, strap - PAD_H / 2, x + PAD_W / 2, strap + PAD_H / 2)
        vline(c, MET1, x, min(levels) - 0.16, max(levels) + 0.16, 0.26)
        for y in levels:
            via1(c, x, y)

    # line straps: VBP on met2 throughout, VBN and PD down to met1 at the line's edge
    for net, y in LINE_STRAPS.items():
        hline(c, MET2, trunk_x[net] - 0.2, 0, LINE_Y + y, STRAP_W)
        if net != "VBP":
            via1_stack(c, -0.3, LINE_Y + y)
            hline(c, MET1, -0.3, 0, LINE_Y + y, STRAP_W)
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
    c.rect(NWELL, line_end, LINE_Y + ROWS["well"], line_end + 0.4, LINE_Y + WELL_TOP)
    tap_strip(c, "p", line_end, line_end + CONTACT_PITCH, LINE_Y + VSS_Y)   # under the last hold device's overhang

    # TAP WIRES
    # Every stage output, the two dummies' included, gets the same wire down to the port row,
    # so each stage drives the same load.
    tap_bottom = CELL_Y + FLOP_D[1]
    for slot, net in enumerate(TAP_NAMES):
        x = snap(slot * PITCH + TAP_X)
        vline(c, MET2, x, 0, LINE_Y + TAP_DROP_Y, STRAP_W)
        if net.startswith("T"):
            label(top, c, net, MET2, x - STRAP_W / 2, 0, x + STRAP_W / 2, 0.5)
        elif net == "LINE_IN":
            # named, not a port, so the tap-delay bench can probe it in a copy with a layout fault
            via1_stack(c, x, tap_bottom, mcon=True)
            top.add(gdstk.Label(net, (x, snap(tap_bottom / 2)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    # RAIL GENERATOR
    gen_x0, trunk_x = draw_generator(c, -2.4 - TRUNK_PITCH * len(TRUNKS))
    for net in ("PD", "IBIAS"):
        y = LINE_Y + LINE_STRAPS[net]
        label(top, c, net, MET2, trunk_x[net] + 0.3, y - STRAP_W / 2, trunk_x[net] + 0.9, y + STRAP_W / 2)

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
    cells = kit_cells(library, [FLOP, LAUNCH_FLOP, SKEW_BUFFER, WELL_TAP])
    flop_w, launch_w, buffer_w, tap_w = 7.36, 9.2, 2.76, 0.46
    skew2_x = SKEW_X + buffer_w
    for name, x in ((WELL_TAP, LAUNCH_X - tap_w), (LAUNCH_FLOP, LAUNCH_X), (SKEW_BUFFER, SKEW_X),
                    (SKEW_BUFFER, skew2_x), (WELL_TAP, skew2_x + buffer_w),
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

    # START SKEW: XLAUNCH's Q to XSKEW1, XSKEW1 to XSKEW2, on met1 over the buffers
    q = (LAUNCH_X + LAUNCH_Q[0], CELL_Y + LAUNCH_Q[1])
    for source, buffer_x in ((q, SKEW_X), ((SKEW_X + BUFFER_X[0], CELL_Y + BUFFER_X[1]), skew2_x)):
        a = (buffer_x + BUFFER_A[0], CELL_Y + BUFFER_A[1])
        for point in (source, a):
            c.square(MCON, *point, 0.17)
        hline(c, MET1, source[0] - 0.145, a[0] + 0.145, source[1])
        vline(c, MET1, a[0], a[1] - 0.145, source[1], 0.29)
    label(top, c, "LAUNCHED", MET1, q[0] + 0.1, q[1] - 0.13, q[0] + 0.5, q[1] + 0.13)

    # XSKEW2's output up to the input dummy
    out_x = (skew2_x + BUFFER_X[0], CELL_Y + BUFFER_X[1])
    stack(c, *out_x, mcon=True)
    signal_y = LINE_Y + ROWS["signal"]
    vline(c, MET3, out_x[0], out_x[1] - 0.2, signal_y + 0.2, TAP_W)
    stack(c, out_x[0], signal_y, mcon=True)
    hline(c, LI1, out_x[0] - 0.085, 0, signal_y, 0.17)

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
