import argparse
import os
from pathlib import Path

import gdstk

from devices import MCON, MET1, MET2, MET3, VIA1, VIA2, Canvas, snap
from devices import via1 as cut_via1

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
PREFIX = "sky130_fd_sc_hd__"
TOP = "sampler"

MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

# FLOORPLAN (um)
SITE = 0.46
ROW_H = 2.72
SLOT_SITES = 20
PITCH = SLOT_SITES * SITE       # one tap flip-flop slot, 9.2 um
SLOTS = 32
WIDTH = SLOTS * PITCH
STOP_ROW = (0.0, False)         # (y of the cell origin, flipped)
TREE_ROW = (2 * ROW_H, True)    # shares VPWR with the stop row and VGND with the tap row
TAP_ROW = (2 * ROW_H, False)
TOP_EDGE = 3 * ROW_H + 0.24
BOTTOM_EDGE = -1.2

# ROUTING (um)
L3_SUB = 7.8                    # met3 centre lines
L3_TRUNK = 7.0
L2_SUB = 5.2
L2_TRUNK = 2.4
L1_TRUNK = 1.6
HIT_TRACK = 0.8
ARM_BUS = -0.7                  # met2, under the stop row
RISER_W = 0.3
TRACK_W = 0.34
STRAP_W = 0.6

# Contact points in each cell's own frame, on the LEF pin shapes and clear of the cell's met1
CONTACTS = {
    ("dfxtp_1", "CLK"): (0.265, 1.2),
    ("dfxtp_1", "D"): (1.51, 1.0),
    ("dfxtp_1", "Q"): (7.05, 2.0),
    ("clkbuf_4", "A"): (0.6, 1.04),
    ("clkbuf_4", "X"): (1.645, 1.92),
    ("dfrtp_1", "CLK"): (0.265, 1.45),
    ("dfrtp_1", "D"): (1.645, 0.8),
    ("dfrtp_1", "RESET_B"): (7.19, 1.1),
    ("dfrtp_1", "Q"): (8.98, 1.9),
}
FEED_X = -0.3       # input via of a level-1 or level-2 buffer, over the fill on its left


# KIT CELLS
def read_lef(path, names):
    """Sizes and pin shapes of the named macros: {name: [width, {pin: [(layer, x0, y0, x1, y1)]}]}."""
    macros, macro, pin, layer = {}, None, None, None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            name = words[1].removeprefix(PREFIX)
            macro = name if name in names else None
            if macro:
                macros[macro] = [0.0, {}]
        elif macro is None:
            continue
        elif words[0] == "SIZE":
            macros[macro][0] = float(words[1])
        elif words[0] == "PIN":
            pin = words[1]
            macros[macro][1][pin] = []
        elif words[0] == "OBS":
            pin = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin:
            macros[macro][1][pin].append((layer, *map(float, words[1:5])))
        elif words[0] == "END" and words[1:] == [PREFIX + macro]:
            macro = None
    return macros


def check_contacts(macros):
    for (cell, pin), (x, y) in CONTACTS.items():
        layer, half = ("met1", 0.075) if pin == "RESET_B" else ("li1", 0.085)
        inside = any(l == layer and x0 <= x - half and x + half <= x1 and y0 <= y - half and y + half <= y1
                     for l, x0, y0, x1, y1 in macros[cell][1][pin])
        if not inside:
            raise SystemExit(f"sampler.py: the {cell} {pin} contact at ({x}, {y}) is off the LEF pin")


# WIRING PRIMITIVES
def contact(c, x, y):
    """li1 pin up to met2."""
    c.square(MCON, x, y, 0.17)
    via1(c, x, y)


def via1(c, x, y):
    """The kit's via1 with its met1 pad, and a met2 pad as wide as a riser."""
    cut_via1(c, x, y)
    c.rect(MET2, x - 0.15, y - 0.19, x + 0.15, y + 0.19)


def via2(c, x, y):
    c.square(VIA2, x, y, 0.2)
    c.rect(MET2, x - 0.15, y - 0.19, x + 0.15, y + 0.19)
    c.rect(MET3, x - 0.165, y - TRACK_W / 2, x + 0.165, y + TRACK_W / 2)


def riser(c, x, y0, y1):
    lo, hi = min(y0, y1), max(y0, y1)
    c.rect(MET2, x - RISER_W / 2, lo - 0.19, x + RISER_W / 2, hi + 0.19)


def track(c, y, x0, x1):
    c.rect(MET3, x0 - 0.165, y - TRACK_W / 2, x1 + 0.165, y + TRACK_W / 2)


def jog(c, y, x0, x1):
    """met1 in a clkbuf_4, which has no met1 of its own between the rails."""
    lo, hi = min(x0, x1), max(x0, x1)
    c.rect(MET1, lo - 0.145, y - 0.13, hi + 0.145, y + 0.13)


def fork(c, x, y_from, y_track, reach):
    """Riser at x to a met3 track that runs reach to each side of it. Returns both ends."""
    riser(c, x, y_from, y_track)
    via2(c, x, y_track)
    track(c, y_track, x - reach, x + reach)
    return [x - reach, x + reach]


def port(c, cell, name, x, y0, y1):
    c.rect(MET2, x - RISER_W / 2, y0, x + RISER_W / 2, y1)
    c.rect(MET2_PIN, x - RISER_W / 2, y0, x + RISER_W / 2, y1)
    cell.add(gdstk.Label(name, (snap(x), snap((y0 + y1) / 2)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))


def build(out):
    names = ["dfxtp_1", "dfrtp_1", "clkbuf_4", "tapvpwrvgnd_1", "fill_1", "fill_2", "fill_4"]
    macros = read_lef(KIT / "lef" / "sky130_fd_sc_hd.lef", names)
    check_contacts(macros)
    sites = {name: round(macros[name][0] / SITE) for name in names}

    kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT / "gds" / "sky130_fd_sc_hd.gds")).cells}
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    lib.add(top)
    copied = set()
    for name in names:
        for cell in [kit[PREFIX + name]] + kit[PREFIX + name].dependencies(True):
            if cell.name not in copied:
                lib.add(cell)
                copied.add(cell.name)
    c = Canvas(top)

    def place(name, x, row):
        y, flipped = row
        top.add(gdstk.Reference(kit[PREFIX + name], (snap(x), y), x_reflection=flipped))
        return x + sites[name] * SITE

    def fill(x, row, count):
        for size in (4, 2, 1):
            while count >= size:
                x = place(f"fill_{size}", x, row)
                count -= size
        return x

    def pin(name, key, x, row):
        """Absolute place of a cell's contact, the cell's origin at x in the row."""
        cx, cy = CONTACTS[(name, key)]
        y, flipped = row
        return snap(x + cx), snap(y - cy if flipped else y + cy)

    # TAP ROW: flip-flop, well tap and fill in every slot
    flops = []
    for k in range(SLOTS):
        x = place("dfxtp_1", k * PITCH, TAP_ROW)
        x = place("tapvpwrvgnd_1", x, TAP_ROW)
        fill(x, TAP_ROW, SLOT_SITES - sites["dfxtp_1"] - 1)
        flops.append(k * PITCH)

    # TREE ROW: a well tap at the start of every slot, each buffer centred in its slot
    buffer_x = (PITCH - sites["clkbuf_4"] * SITE) / 2
    level3 = [4 * m + 1 for m in range(8)]     # centred under flip-flops 4m to 4m+3
    level2 = [7, 23]
    level1 = [15]
    for k in range(SLOTS):
        x = place("tapvpwrvgnd_1", k * PITCH, TREE_ROW)
        if k in level3 + level2 + level1:
            x = fill(x, TREE_ROW, round(buffer_x / SITE) - 1)
            x = place("clkbuf_4", x, TREE_ROW)
        fill(x, TREE_ROW, round(((k + 1) * PITCH - x) / SITE))

    # STOP ROW: the stop flip-flop fills slot 15, under XTREE1
    stop_x = level1[0] * PITCH
    for k in range(SLOTS):
        if k == level1[0]:
            place("dfrtp_1", stop_x, STOP_ROW)
            continue
        x = place("tapvpwrvgnd_1", k * PITCH, STOP_ROW)
        fill(x, STOP_ROW, SLOT_SITES - 1)

    # T PORTS, Q STUBS
    for k, x in enumerate(flops):
        dx, dy = pin("dfxtp_1", "D", x, TAP_ROW)
        contact(c, dx, dy)
        riser(c, dx, dy, TOP_EDGE - 0.19)
        port(c, top, f"T{k}", dx, TOP_EDGE - 0.4, TOP_EDGE)
        qx, qy = pin("dfxtp_1", "Q", x, TAP_ROW)
        contact(c, qx, qy)
        port(c, top, f"Q{k}", qx, qy - 0.25, qy + 0.25)

    # CLOCK TREE
    # Every branch of a level is the same shape, from the buffer's root to the pin it drives. Level 3
    # rises straight from its output pin. Levels 2 and 1 first jog on met1 to the x of the inputs they
    # drive, because the root must sit at the midpoint of the fork's ends.
    clock_pins = {pin("dfxtp_1", "CLK", x, TAP_ROW) for x in flops}
    buffers = {k: k * PITCH + buffer_x for k in level3 + level2 + level1}
    for k in level3:
        ix, iy = pin("clkbuf_4", "A", buffers[k], TREE_ROW)
        contact(c, ix, iy)
        ox, oy = pin("clkbuf_4", "X", buffers[k], TREE_ROW)
        contact(c, ox, oy)
        for end in fork(c, ox, oy, L3_TRUNK, PITCH):
            via2(c, end, L3_TRUNK)
            for leaf in fork(c, end, L3_TRUNK, L3_SUB, PITCH / 2):
                via2(c, leaf, L3_SUB)
                cy = pin("dfxtp_1", "CLK", 0.0, TAP_ROW)[1]
                assert (snap(leaf), cy) in clock_pins
                riser(c, leaf, L3_SUB, cy)
                contact(c, leaf, cy)

    for k in level2 + level1:
        ix, iy = pin("clkbuf_4", "A", buffers[k], TREE_ROW)
        ox, oy = pin("clkbuf_4", "X", buffers[k], TREE_ROW)
        feed = buffers[k] + FEED_X
        root = ix if k in level2 else feed      # level 2 drives level-3 inputs, level 1 the level-2 feeds
        c.square(MCON, ox, oy, 0.17)
        jog(c, oy, ox, root)
        via1(c, root, oy)
        if k in level2:
            c.square(MCON, ix, iy, 0.17)
            jog(c, iy, feed, ix)
            via1(c, feed, iy)
            for end in fork(c, root, oy, L2_TRUNK, 4 * PITCH):
                via2(c, end, L2_TRUNK)
                for leaf in fork(c, end, L2_TRUNK, L2_SUB, 2 * PITCH):
                    via2(c, leaf, L2_SUB)
                    riser(c, leaf, L2_SUB, iy)
                    assert any(abs(leaf - pin("clkbuf_4", "A", buffers[m], TREE_ROW)[0]) < 1e-6 for m in level3)
        else:
            contact(c, ix, iy)
            for end in fork(c, root, oy, L1_TRUNK, 8 * PITCH):
                via2(c, end, L1_TRUNK)
                riser(c, end, L1_TRUNK, iy)

    # STOP FLIP-FLOP: STOP to CLK, ARM to D and RESET_B, HIT from Q to XTREE1
    sx, sy = pin("dfrtp_1", "CLK", stop_x, STOP_ROW)
    contact(c, sx, sy)
    riser(c, sx, sy, BOTTOM_EDGE + 0.19)
    port(c, top, "STOP", sx, BOTTOM_EDGE, BOTTOM_EDGE + 0.4)

    dx, dy = pin("dfrtp_1", "D", stop_x, STOP_ROW)
    rx, ry = pin("dfrtp_1", "RESET_B", stop_x, STOP_ROW)
    contact(c, dx, dy)
    via1(c, rx, ry)
    riser(c, dx, dy, ARM_BUS)
    riser(c, rx, ry, ARM_BUS)
    c.rect(MET2, dx - RISER_W / 2, ARM_BUS - RISER_W / 2, rx + RISER_W / 2, ARM_BUS + RISER_W / 2)
    arm_x = snap((dx + rx) / 2)
    riser(c, arm_x, ARM_BUS, BOTTOM_EDGE + 0.19)
    port(c, top, "ARM", arm_x, BOTTOM_EDGE, BOTTOM_EDGE + 0.4)

    hx, hy = pin("dfrtp_1", "Q", stop_x, STOP_ROW)
    contact(c, hx, hy)
    riser(c, hx, hy, BOTTOM_EDGE + 0.19)
    via2(c, hx, HIT_TRACK)
    ix, iy = pin("clkbuf_4", "A", buffers[level1[0]], TREE_ROW)
    track(c, HIT_TRACK, ix, hx)
    via2(c, ix, HIT_TRACK)
    riser(c, ix, HIT_TRACK, iy)
    port(c, top, "HIT", hx, BOTTOM_EDGE, BOTTOM_EDGE + 0.4)

    # RAILS AND STRAPS
    # The kit's layouts of the fill cells, clkbuf_4 and dfrtp_1 have no met1 on their rails (a router's
    # followpins supply it), so every rail is drawn here end to end and out to the met2 straps.
    rails = {"VSS": [0.0, 2 * ROW_H], "VDD": [ROW_H, 3 * ROW_H]}
    straps = {"VSS": (-0.8, WIDTH + 0.8), "VDD": (-1.8, WIDTH + 1.8)}
    for net, ys in rails.items():
        left, right = straps[net]
        for y in ys:
            c.rect(MET1, left - STRAP_W / 2, y - 0.24, right + STRAP_W / 2, y + 0.24)
        for x in (left, right):
            c.rect(MET2, x - STRAP_W / 2, ys[0] - 0.24, x + STRAP_W / 2, ys[-1] + 0.24)
            for y in ys:
                for dx in (-0.16, 0.16):
                    c.square(VIA1, x + dx, y, 0.15)
            mid = (ys[0] + ys[-1]) / 2
            c.rect(MET2_PIN, x - STRAP_W / 2, mid - 0.5, x + STRAP_W / 2, mid + 0.5)
            top.add(gdstk.Label(net, (snap(x), snap(mid)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"sampler: {x1 - x0:.2f} x {y1 - y0:.2f} um ({(x1 - x0) * (y1 - y0):.0f} um2) -> {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/sampler.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "sampler.gds"))
    args = parser.parse_args(argv)
    build(args.out)


if __name__ == "__main__":
    main()
