"""Layout of the bias core, drawn from its schematic at build time.

    python3 layout/bias_core.py [--out build/gds/bias_core.gds]

The script reads cells/bias_core.spice and cells/ota5t.spice, flattens bias_core, and places:

- the delta-Vgs pair (xref_a and xref_b*) as a common centroid with xref_a in the centre and a
  ring of dummy units round it;
- every unit of the resistor strings xr1_*, xr5_*, xr2_*, xr4_* in one array, interdigitated,
  with dummies at both ends;
- the OTA input pairs and load mirrors interdigitated ABBA;
- every other MOS device in plain rows, every other resistor and the MIM capacitors in rows
  of their own.

MOS devices are drawn here. Resistors and MIM capacitors come from Magic's kit generators, run
in batch into build/gen. Wiring follows one fixed scheme: each terminal drops on met1 into a
channel next to its row, each net has one met2 track in that channel, and a net that meets more
than one channel, or is a port, has a met1 trunk in a column left of the rows.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk

from devices import (GRID, MET1, MET1_LABEL, MET1_PIN, MET2, MET3, MET4, PAD_H, RING_W, VIA1,
                     VIA2, VIA3, Canvas, Group, Mos, Terminal, draw_ring, snap, via1)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = [ROOT / "cells" / "bias_core.spice", ROOT / "cells" / "ota5t.spice"]
TOP = "bias_core"
GEN_DIR = ROOT / "build" / "gen"

GROUP_GAP = 1.8      # between the outer edges (n-well included) of two groups in a row
ROW_WIDTH = 80.0     # plain rows are filled up to this width

# WIRING (um)
TRACK_H = 0.26
TRACK_PITCH = 0.5
CHANNEL_MARGIN = 0.6
TRUNK_W = 0.26
TRUNK_PITCH = 0.6
TRUNK_GAP = 1.0             # last trunk to the rows

RES_PITCH = 1.27            # resistor units abut on their rpm
RES_DUMMIES = 2             # dummy units at each end of the array
RES_CLEAR = 0.6             # resistor outline to the inner edge of its ring (psdm.1 across the ring)
MIM_GAP = 2.5


# SCHEMATIC
def read_subcircuits(paths):
    """Subcircuits as {name: (ports, [(instance, nodes, model, params)])}, names in lower case."""
    lines = []
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+") and lines:
                lines[-1] += " " + text.lstrip()[1:]
            else:
                lines.append(text)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subcircuits[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current and head[0] in "xcr":
            positional = [w for w in words if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            subcircuits[current][1].append((words[0], positional[1:-1], positional[-1].lower(), params))
    return subcircuits


def flatten(subcircuits, name):
    """Kit devices of one cell as dicts: name (path), leaf, parent, model, nets, params."""
    ports, _ = subcircuits[name]
    devices = []

    def walk(cell, path, netmap):
        for instance, nodes, model, params in subcircuits[cell][1]:
            mapped = [netmap.get(n.lower(), f"{path}{n.lower()}") for n in nodes]
            if model in subcircuits:
                inner_ports = [p.lower() for p in subcircuits[model][0]]
                walk(model, f"{path}{instance.lower()}.", dict(zip(inner_ports, mapped)))
            elif model.startswith("sky130_fd_pr__"):
                devices.append({"name": f"{path}{instance.lower()}", "leaf": instance.lower(),
                                "parent": path, "model": model.removeprefix("sky130_fd_pr__"),
                                "nets": mapped, "params": {k: float(v) for k, v in params.items()}})
            # wire-estimate capacitors (model-less C lines) are not drawn
    walk(name, "", {p.lower(): p for p in ports})
    return ports, devices


# KIT GENERATORS
def generate(requests):
    """Runs Magic's generators once for every (key, gencell arguments) not built yet; returns {key: cell}."""
    GEN_DIR.mkdir(parents=True, exist_ok=True)
    missing = [(key, args) for key, args in requests if not (GEN_DIR / f"{key}.gds").exists()]
    if missing:
        lines = ["proc gen {top file args} {",
                 "    load $top -silent", "    box 0 0 0 0",
                 "    set before [cellname list allcells]",
                 "    eval magic::gencell $args",
                 "    foreach c [cellname list allcells] {",
                 "        if {[lsearch -exact $before $c] < 0 && [string match sky130_fd_pr__* $c]} { load $c; gds write $file }",
                 "    }", "}"]
        for key, args in missing:
            lines.append(f"gen top_{key} {GEN_DIR / (key + '.gds')} {args}")
        lines.append("quit -noprompt")
        script = GEN_DIR / "gen.tcl"
        script.write_text("\n".join(lines) + "\n")
        rc = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       cwd=GEN_DIR, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    cells = {}
    for key, _ in requests:
        path = GEN_DIR / f"{key}.gds"
        if not path.exists():
            sys.exit(f"bias_core.py: Magic wrote no {path}")
        library = gdstk.read_gds(str(path))
        top = library.top_level()[0]
        top.name = f"ulltick_{key}"
        # drop the generator's outline layer, which the decks do not need
        top.filter([(235, 4)], remove=True)
        cells[key] = top
    return cells


def res_key(l):
    return f"res_hpo035_l{l:g}".replace(".", "p")


def mim_key(w, l):
    return f"mim_w{w:g}_l{l:g}".replace(".", "p")


# WIRING
class Channel:
    def __init__(self):
        self.drops = []     # Terminal objects entering this channel
        self.y0 = 0.0
        self.tracks = {}    # net -> track index


def plan_tracks(channel, trunk_nets, left_x):
    """Left-edge packing of one track per net; nets with a trunk run to the column on the left."""
    spans = {}
    for t in channel.drops:
        lo, hi = spans.get(t.net, (t.x, t.x))
        spans[t.net] = (min(lo, t.x), max(hi, t.x))
    intervals = []
    for net, (lo, hi) in spans.items():
        if net in trunk_nets:
            lo = left_x
        intervals.append((lo, hi, net))
    intervals.sort()
    ends = []
    for lo, hi, net in intervals:
        for k, end in enumerate(ends):
            if end + 1.0 < lo:
                ends[k] = hi
                channel.tracks[net] = k
                break
        else:
            channel.tracks[net] = len(ends)
            ends.append(hi)
    channel.count = len(ends)
    channel.spans = {net: (left_x if net in trunk_nets else lo, hi) for net, (lo, hi) in spans.items()}
    channel.height = 2 * CHANNEL_MARGIN + max(1, channel.count) * TRACK_PITCH


# PLACEMENT
def mos_of(device, nf=None, w=None):
    p = device["params"]
    nf = nf or int(p.get("nf", 1))
    w = w if w is not None else p["w"]
    kind = "p" if device["model"].startswith("pfet") else "n"
    return Mos(kind, device["model"], w / nf, p["l"], nf, device["nets"])


def split_fingers(device, count):
    """A device as `count` parallel single-finger devices of equal width (netgen merges them)."""
    p = device["params"]
    return [mos_of(device, nf=1, w=p["w"] / count) for _ in range(count)]


def build(out):
    subcircuits = read_subcircuits(SCHEMATICS)
    ports, devices = flatten(subcircuits, TOP)
    vdd, vss = ports[0], ports[1]
    mos = [d for d in devices if "fet" in d["model"]]
    resistors = [d for d in devices if d["model"].startswith("res_")]
    caps = [d for d in devices if d["model"].startswith("cap_mim")]
    used = set()

    rows = []   # each: {"kind": "mos"|"cells", "groups" or "items", ...}

    # DELTA-VGS COMMON CENTROID
    unit = next((d for d in mos if d["leaf"] == "xref_a"), None)
    others = sorted([d for d in mos if re.fullmatch(r"xref_b\d+", d["leaf"]) and unit
                     and d["parent"] == unit["parent"]], key=lambda d: int(d["leaf"][6:]))
    if unit and others:
        side = max(1, math.isqrt(len(others) + 1))
        if side * side != len(others) + 1:
            side = len(others) + 1
            grid_rows = 1
        else:
            grid_rows = side
        cols = (len(others) + 1) // grid_rows
        centre = (grid_rows // 2) * cols + cols // 2
        order = list(others)
        cells = []
        for k in range(grid_rows * cols):
            cells.append(unit if k == centre else order.pop(0))
        body = unit["nets"][3]
        dummy_nets = [body, body, body, body]
        p = unit["params"]

        def dummy():
            return Mos("p" if unit["model"].startswith("pfet") else "n", unit["model"],
                       p["w"] / int(p.get("nf", 1)), p["l"], int(p.get("nf", 1)), dummy_nets)
        cc_rows = [[dummy() for _ in range(cols + 2)]]
        for r in range(grid_rows):
            cc_rows.append([dummy()] + [mos_of(d) for d in cells[r * cols:(r + 1) * cols]] + [dummy()])
        cc_rows.append([dummy() for _ in range(cols + 2)])
        for r, row in enumerate(cc_rows):
            rows.append({"kind": "mos", "groups": [Group(row[0].kind, body, row, f"cc{r}")]})
        used.update(d["name"] for d in [unit] + others)

    # OTA PAIRS AND LOAD MIRRORS, ABBA
    ota_groups = []
    for parent in sorted({d["parent"] for d in mos if d["leaf"] in ("xpair_p", "xpair_n")}):
        for names in (("xpair_p", "xpair_n"), ("xload_d", "xload_o")):
            pair = [next((d for d in mos if d["parent"] == parent and d["leaf"] == n), None) for n in names]
            if None in pair:
                continue
            count = max(2, int(pair[0]["params"].get("nf", 1)))
            fingers = [split_fingers(d, count) for d in pair]
            sequence = []
            for k in range(count):
                order = (0, 1) if k % 2 == 0 else (1, 0)
                for i in order:
                    sequence.append(fingers[i][k])
            kind = sequence[0].kind
            ota_groups.append((parent, Group(kind, pair[0]["nets"][3], sequence, parent + names[0])))
            used.update(d["name"] for d in pair)

    # PLAIN ROWS
    # Devices stay with their subcircuit instance (a cluster), so the nets inside one instance,
    # such as an OTA's mirror and tail, stay in one channel with no trunk. The reference's
    # clusters sit between the common centroid and the resistor array, the converters' between
    # the array and the capacitors.
    clusters = {}
    for parent, group in ota_groups:
        clusters.setdefault(parent, []).append(group)
    keyed = {}
    for d in (d for d in mos if d["name"] not in used):
        kind = "p" if d["model"].startswith("pfet") else "n"
        keyed.setdefault((d["parent"], kind, d["nets"][3]), []).append(d)
    for (parent, kind, body), members in sorted(keyed.items(), key=lambda item: (item[0][0], item[0][1], item[0][2] not in (vdd, vss), item[0][2])):
        # a body that is no supply gets a ring and a well for each device
        chunks = [[m] for m in members] if body not in (vdd, vss) else [members]
        for chunk in chunks:
            current = []
            for d in chunk:
                current.append(mos_of(d))
                if sum(m.width for m in current) > ROW_WIDTH / 2:
                    clusters.setdefault(parent, []).append(Group(kind, body, current))
                    current = []
            if current:
                clusters.setdefault(parent, []).append(Group(kind, body, current))
    reference = unit["parent"] if unit else ""
    sections = ([], [])
    for parent in sorted(clusters):
        before = parent == "" or (reference and parent.startswith(reference))
        sections[0 if before else 1].append(clusters[parent])

    def fill(section):
        filled, line, width = [], [], 0.0
        for cluster in section:
            size = sum(g.width + GROUP_GAP for g in cluster)
            if line and width + size > ROW_WIDTH and size <= ROW_WIDTH:
                filled.append({"kind": "mos", "groups": line})
                line, width = [], 0.0
            for g in cluster:
                if line and width + g.width > ROW_WIDTH:
                    filled.append({"kind": "mos", "groups": line})
                    line, width = [], 0.0
                line.append(g)
                width += g.width + GROUP_GAP
        if line:
            filled.append({"kind": "mos", "groups": line})
        return filled
    rows += fill(sections[0])

    # RESISTOR ARRAY: every string unit, interdigitated, dummies at the ends
    strings = {}
    for d in resistors:
        m = re.fullmatch(r"xr(\d+)_(\d+)", d["leaf"])
        if m:
            strings.setdefault((d["parent"], m.group(1)), []).append((int(m.group(2)), d))
    loose = [d for d in resistors if not re.fullmatch(r"xr(\d+)_(\d+)", d["leaf"])]
    unit_l = min((units[0][1]["params"]["l"] for units in strings.values()), default=7.8)
    # A loose resistor longer than the unit is drawn as a series string of equal segments no
    # longer than the unit, at the right end of the array; LVS merges the string back into one.
    segments = []
    for d in loose:
        l = d["params"]["l"]
        count = max(1, math.ceil(l / unit_l - 1e-9))
        nodes = [d["nets"][0]] + [f"{d['name']}#{k}" for k in range(1, count)] + [d["nets"][1]]
        for k in range(count):
            segments.append({"nets": [nodes[k], nodes[k + 1], d["nets"][2]],
                             "params": {"l": round(l / count / GRID) * GRID}})
    requests = {}
    for d in [r for r in resistors if r not in loose] + segments:
        l = d["params"]["l"]
        requests[res_key(l)] = f"sky130::sky130_fd_pr__res_high_po_0p35 x l {l:g} nx 1 guard 0"
    for d in caps:
        w, l = d["params"]["w"], d["params"]["l"]
        requests[mim_key(w, l)] = f"sky130::sky130_fd_pr__cap_mim_m3_1 x w {w:g} l {l:g}"
    kit = generate(sorted(requests.items()))

    if strings:
        keyed_units = []
        for index, ((parent, number), units) in enumerate(sorted(strings.items(), key=lambda s: s[0])):
            units.sort(key=lambda u: u[0])
            for j, (_, d) in enumerate(units):
                keyed_units.append(((j + 0.5) / len(units), index, d))
        keyed_units.sort(key=lambda u: (u[0], u[1]))
        sequence = [d for _, _, d in keyed_units]
        dummy_l = sequence[0]["params"]["l"]
        dummy = {"nets": [vss, vss, vss], "params": {"l": dummy_l}}
        sequence = [dummy] * RES_DUMMIES + sequence + [dummy] * RES_DUMMIES
        rows.append({"kind": "res", "items": sequence + segments, "ring": True})
    elif segments:
        rows.append({"kind": "res", "items": segments, "ring": True})
    rows += fill(sections[1])
    if caps:
        rows.append({"kind": "mim", "items": caps})

    # DRAW ROWS (bottom to top), collecting terminals per channel
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    lib.add(top)
    c = Canvas(top)
    for cell in kit.values():
        lib.add(cell)

    placed = []   # (row, terminals_up, terminals_down, y0, y1)
    y = 0.0
    for row in rows:
        up, down = [], []
        x = 0.0
        if row["kind"] == "mos":
            height = max(g.height for g in row["groups"])
            for g in row["groups"]:
                up += g.draw(c, x, y)
                x += g.width + GROUP_GAP
            row_top = y + height
        elif row["kind"] == "res":
            ring = 0.5 + RING_W
            cells = [kit[res_key(d["params"]["l"])] for d in row["items"]]
            half = max((cell.bounding_box()[1][1] for cell in cells))
            cy = y + ring + RES_CLEAR + half
            side = {}
            previous = None
            for k, (d, cell) in enumerate(zip(row["items"], cells)):
                cx = x + ring + RES_CLEAR + RES_PITCH / 2 + k * RES_PITCH
                top.add(gdstk.Reference(cell, (snap(cx), snap(cy))))
                (x0, y0), (x1, y1) = cell.bounding_box()
                a, b = d["nets"][0], d["nets"][1]
                # the node shared with the unit before goes to the side where that unit left it
                flip = side.get(a) == "bottom" or side.get(b) == "top"
                top_net, bottom_net = (b, a) if flip else (a, b)
                side[top_net], side[bottom_net] = "top", "bottom"
                end = res_end(cell)
                up.append(Terminal(top_net, cx, cy + end, width=0.25))
                down.append(Terminal(bottom_net, cx, cy - end, "bottom", width=0.25))
            rx1 = x + 2 * (ring + RES_CLEAR) + len(cells) * RES_PITCH
            ry1 = cy + half + RES_CLEAR + ring
            if row.get("ring"):
                up.append(draw_ring(c, "n", vss, x + 0.5, y + 0.5, rx1 - 0.5, ry1 - 0.5))
            row_top = ry1
        else:   # MIM capacitors
            height = 0.0
            for d in row["items"]:
                cell = kit[mim_key(d["params"]["w"], d["params"]["l"])]
                (x0, y0), (x1, y1) = cell.bounding_box()
                ox, oy = x - x0, y - y0
                top.add(gdstk.Reference(cell, (snap(ox), snap(oy))))
                up += mim_terminals(c, cell, ox, oy, d["nets"])
                x += (x1 - x0) + MIM_GAP
                height = max(height, (y1 - y0) + 2.5)
            row_top = y + height
        placed.append((up, down, y, row_top))
        y = row_top

    # CHANNELS: one above each row with upward terminals, one below each row with downward ones.
    # The rows were drawn abutting; once the channels are sized, each row's shapes move up by
    # the height of the channels under it.
    channels = []
    for up, down, y0, y1 in placed:
        below, above = Channel(), Channel()
        below.drops, above.drops = down, up
        channels.append((below, above))
    nets_in = {}
    for i, (below, above) in enumerate(channels):
        for ch in (below, above):
            for t in ch.drops:
                nets_in.setdefault(t.net, set()).add(id(ch))
    trunk_nets = sorted({n for n, chs in nets_in.items() if len(chs) > 1} | set(ports),
                        key=lambda n: (n not in ports, ports.index(n) if n in ports else 0, n))
    left_x = -TRUNK_GAP - TRUNK_PITCH * len(trunk_nets)
    trunk_x = {net: -TRUNK_GAP - TRUNK_PITCH * (k + 0.5) for k, net in enumerate(trunk_nets)}
    for below, above in channels:
        for ch in (below, above):
            plan_tracks(ch, trunk_nets, left_x)

    # shift rows upward so each gets its channel below
    shift = 0.0
    shifts = []
    for (below, above), (up, down, y0, y1) in zip(channels, placed):
        if below.drops:
            below.y0 = y0 + shift
            shift += below.height
        shifts.append(shift)
        if above.drops:
            above.y0 = y1 + shift
            shift += above.height
    # move polygons and references by row
    bounds = [(y0, y1) for _, _, y0, y1 in placed]

    def row_of(ymid):
        for k, (y0, y1) in enumerate(bounds):
            if y0 - 1e-6 <= ymid <= y1 + 1e-6:
                return k
        return len(bounds) - 1
    for polygon in top.polygons:
        (_, py0), (_, py1) = polygon.bounding_box()
        polygon.translate(0, shifts[row_of((py0 + py1) / 2)])
    for reference in top.references:
        reference.origin = (reference.origin[0], snap(reference.origin[1] + shifts[row_of(reference.origin[1])]))
    for k, (up, down, _, _) in enumerate(placed):
        for t in up + down:
            t.y = snap(t.y + shifts[k])

    # DRAW CHANNELS
    trunk_span = {}
    for below, above in channels:
        for ch in (below, above):
            if not ch.drops:
                continue
            for net, k in ch.tracks.items():
                ty = snap(ch.y0 + CHANNEL_MARGIN + (k + 0.5) * TRACK_PITCH)
                lo, hi = ch.spans[net]
                if net in trunk_x:
                    lo = trunk_x[net]
                    via1(c, lo, ty)
                    s0, s1 = trunk_span.get(net, (ty, ty))
                    trunk_span[net] = (min(s0, ty), max(s1, ty))
                c.rect(MET2, lo - 0.16, ty - TRACK_H / 2, hi + 0.16, ty + TRACK_H / 2)
                for t in ch.drops:
                    if t.net != net:
                        continue
                    via1(c, t.x, ty)
                    if t.side == "top":
                        c.rect(MET1, t.x - t.width / 2, t.y, t.x + t.width / 2, ty + PAD_H / 2)
                    else:
                        c.rect(MET1, t.x - t.width / 2, ty - PAD_H / 2, t.x + t.width / 2, t.y)
    for net in trunk_nets:
        x = trunk_x[net]
        s0, s1 = trunk_span.get(net, (0.0, 0.0))
        if s1 - s0 < 1.0:
            s1 = s0 + 1.0
        c.rect(MET1, x - TRUNK_W / 2, s0 - PAD_H / 2, x + TRUNK_W / 2, s1 + PAD_H / 2)
        if net in ports:
            mid = snap((s0 + s1) / 2)
            c.rect(MET1_PIN, x - TRUNK_W / 2, mid - 0.3, x + TRUNK_W / 2, mid + 0.3)
            top.add(gdstk.Label(net, (snap(x), mid), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"bias_core: {len(mos)} MOS, {len(resistors)} resistors, {len(caps)} MIM; "
          f"{x1 - x0:.1f} x {y1 - y0:.1f} um -> {out}")


def res_end(cell):
    """Distance from a resistor unit's centre to the middle of its top contact's met1."""
    tops = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == MET1]
    (x0, y0), (x1, y1) = max(tops, key=lambda b: b[1][1])
    return (y0 + y1) / 2


def mim_terminals(c, cell, ox, oy, nets):
    """Tabs that bring a MIM's plates down to met1 above the capacitor.

    The top plate (met4 over capm, the first node) leaves by a met4 tab to a met3 island clear of
    the bottom plate; the bottom plate (met3) drops through via2 under the generator's met4 strip."""
    polygons = [(p.layer, p.datatype, p.bounding_box()) for p in cell.polygons]
    m3 = max((b for l, d, b in polygons if (l, d) == MET3), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    m4 = sorted((b for l, d, b in polygons if (l, d) == MET4), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    plate, strip = m4[-1], m4[0]
    top_plate_net, bottom_net = nets[0], nets[1]
    m3_top = oy + m3[1][1]
    # top plate: met4 tab up, via3 into an island 1.4 um above the bottom plate
    tx = ox + plate[0][0] + 0.6
    iy = m3_top + 1.4 + 0.3
    c.rect(MET4, tx - 0.3, oy + plate[1][1] - 0.3, tx + 0.3, iy + 0.3)
    c.square(VIA3, tx, iy, 0.2)
    c.square(MET3, tx, iy, 0.6)
    c.square(VIA2, tx, iy, 0.2)
    c.square(MET2, tx, iy, 0.6)
    c.square(VIA1, tx, iy, 0.15)
    c.rect(MET1, tx - 0.15, iy - 0.2, tx + 0.15, iy + 0.2)
    # bottom plate: via2 under the strip, near its top end
    bx = ox + (strip[0][0] + strip[1][0]) / 2
    by = m3_top - 0.4
    c.square(VIA2, bx, by, 0.2)
    c.square(MET2, bx, by, 0.6)
    c.square(VIA1, bx, by, 0.15)
    c.rect(MET1, bx - 0.15, by - 0.2, bx + 0.15, by + 0.2)
    return [Terminal(top_plate_net, tx, iy - 0.2, width=0.3), Terminal(bottom_net, bx, by - 0.2, width=0.3)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/bias_core.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "bias_core.gds"))
    args = parser.parse_args(argv)
    build(args.out)


if __name__ == "__main__":
    main()
