import gdstk

# GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVTP = (78, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)

GRID = 0.005

# MOS RULES (um)
SD = 0.29            # contacted source or drain strip between gates
ENDCAP = 0.13        # gate poly past the diffusion
BAR_GAP = 0.155      # diffusion to the gate bar
BAR_H = 0.33         # gate bar height
GATE_X = 0.3         # centre of the gate contact in the device frame
DIFF_X = 0.9         # left edge of the diffusion in the device frame
DEVICE_GAP = 0.5     # diffusion of one device to the frame of the next
RING_CLEAR = 0.6     # device outline to the inner edge of its guard ring
RING_W = 0.41        # tap width of a guard ring
IMPLANT = 0.125      # nsdm or psdm past the diffusion or tap it covers (nsd.5a, psd.5a)
DROP_W = 0.23
PAD_W, PAD_H = 0.26, 0.32   # met1 round a via1


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# GEOMETRY
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            return
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, cx, cy, size):
        cx, cy = snap(cx), snap(cy)     # the centre on the grid keeps the size exact
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


class Terminal:
    """A met1 point that drops into a channel: net, x, the y it starts at, and the side it leaves by."""

    def __init__(self, net, x, y, side="top", width=DROP_W):
        self.net, self.x, self.y, self.side, self.width = net, snap(x), snap(y), side, width


def licon_column(y0, y1, pitch=0.34, size=0.17, margin=0.1):
    """Centres of contacts that fit between y0 and y1."""
    span = y1 - y0 - 2 * margin - size
    count = max(1, int(span / pitch + 1e-6) + 1) if span >= 0 else 1
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


class Mos:
    """One MOS device of nf fingers of width w_finger, drawn in its own frame with the origin at the
    left of the gate contact and the bottom of the diffusion. Strips alternate source, drain."""

    def __init__(self, kind, model, w_finger, l, nf, nets):
        self.kind, self.model = kind, model          # kind: "n" or "p"
        self.wf, self.l, self.nf = w_finger, l, nf
        self.d, self.g, self.s, self.b = nets
        self.diff_x1 = DIFF_X + nf * l + (nf + 1) * SD
        self.width = self.diff_x1 + DEVICE_GAP
        self.top = w_finger + BAR_GAP + BAR_H
        self.bottom = -ENDCAP

    def draw(self, canvas, x, y):
        c, wf, l = canvas, self.wf, self.l
        x0 = x + DIFF_X
        x1 = x + self.diff_x1
        c.rect(DIFF, x0, y, x1, y + wf)
        implant = PSDM if self.kind == "p" else NSDM
        c.rect(implant, x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + wf + IMPLANT)
        if self.model.endswith("_lvt"):
            c.rect(LVTN, x0 - 0.18, y - 0.18, x1 + 0.18, y + wf + 0.18)
        if self.model.endswith("_hvt"):
            c.rect(HVTP, x0 - 0.18, y - 0.18, x1 + 0.18, y + wf + 0.18)
        bar0, bar1 = y + wf + BAR_GAP, y + wf + BAR_GAP + BAR_H
        terminals = []
        for k in range(self.nf + 1):
            sx = x0 + k * (SD + l)
            cx = sx + SD / 2
            if k < self.nf:
                c.rect(POLY, sx + SD, y - ENDCAP, sx + SD + l, bar1)
            rows = licon_column(y, y + wf)
            for cy in rows:
                c.square(LICON, cx, cy, 0.17)
            li0, li1 = min(rows) - 0.085 - 0.08, max(rows) + 0.085 + 0.08
            if li1 - li0 < 0.42:
                li0, li1 = (li0 + li1) / 2 - 0.21, (li0 + li1) / 2 + 0.21
            c.rect(LI1, cx - 0.085, li0, cx + 0.085, li1)
            mcons = licon_column(li0, li1, pitch=0.36, margin=0.0)
            for cy in mcons:
                c.square(MCON, cx, cy, 0.17)
            m_bottom = min(mcons) - 0.085 - 0.06
            terminals.append(Terminal(self.s if k % 2 == 0 else self.d, cx, m_bottom))
        # gate bar and its contact
        gx = x + GATE_X
        c.rect(POLY, gx - 0.2, bar0, x1 - SD, bar1)
        gy = (bar0 + bar1) / 2
        c.square(LICON, gx, gy, 0.17)
        c.square(NPC, gx, gy, 0.37)
        c.rect(LI1, gx - 0.125, bar0, gx + 0.125, bar1)
        c.square(MCON, gx, gy, 0.17)
        terminals.append(Terminal(self.g, gx, gy - 0.085 - 0.06, width=0.26))
        return terminals


class Group:
    """Devices side by side in one guard ring; a PMOS group has its own n-well, tied by its ring."""

    def __init__(self, kind, body, devices, name=""):
        self.kind, self.body, self.devices, self.name = kind, body, devices, name
        self.inner_w = sum(d.width for d in devices) - DEVICE_GAP + 0.1
        self.inner_top = max(d.top for d in devices)
        self.inner_bottom = min(d.bottom for d in devices)
        edge = RING_CLEAR + RING_W + (0.18 if kind == "p" else IMPLANT)
        self.edge = edge
        self.width = self.inner_w + 2 * edge
        self.height = self.inner_top - self.inner_bottom + 2 * edge

    def draw(self, canvas, x, y):
        """x, y: lower-left of the group's outline. Returns the terminals."""
        c = canvas
        ix, iy = x + self.edge, y + self.edge - self.inner_bottom
        terminals = []
        px = ix
        for device in self.devices:
            terminals += device.draw(c, px, iy)
            px += device.width
        # guard ring
        rx0 = ix - RING_CLEAR - RING_W
        ry0 = iy + self.inner_bottom - RING_CLEAR - RING_W
        rx1 = ix + self.inner_w + RING_CLEAR + RING_W
        ry1 = iy + self.inner_top + RING_CLEAR + RING_W
        terminals.append(draw_ring(c, self.kind, self.body, rx0, ry0, rx1, ry1))
        if self.kind == "p":
            c.rect(NWELL, rx0 - 0.18, ry0 - 0.18, rx1 + 0.18, ry1 + 0.18)
        return terminals


def draw_ring(c, kind, net, rx0, ry0, rx1, ry1):
    """A tap ring (n-tap for an n-well, p-tap otherwise) with li1 all round; returns its terminal."""
    w = RING_W
    implant = NSDM if kind == "p" else PSDM
    sides = [(rx0, ry0, rx1, ry0 + w), (rx0, ry1 - w, rx1, ry1),
             (rx0, ry0, rx0 + w, ry1), (rx1 - w, ry0, rx1, ry1)]
    for sx0, sy0, sx1, sy1 in sides:
        c.rect(TAP, sx0, sy0, sx1, sy1)
        c.rect(implant, sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
        c.rect(LI1, sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12)
    # contacts along each side, 0.6 um apart, clear of the corners
    for horizontal, (sx0, sy0, sx1, sy1) in zip([True, True, False, False], sides):
        length = (sx1 - sx0) if horizontal else (sy1 - sy0)
        count = max(1, int((length - 2 * 0.5) / 0.6) + 1)
        start = length / 2 - (count - 1) * 0.3
        for k in range(count):
            t = start + k * 0.6
            if horizontal:
                c.square(LICON, sx0 + t, (sy0 + sy1) / 2, 0.17)
            else:
                c.square(LICON, (sx0 + sx1) / 2, sy0 + t, 0.17)
    # the net's contact at the top-left corner
    cx, cy = rx0 + w / 2, ry1 - w / 2
    c.square(LI1, cx, cy, 0.33)
    c.square(MCON, cx, cy, 0.17)
    return Terminal(net, cx, cy - 0.145, width=0.29)


def via1(c, x, y):
    c.square(VIA1, x, y, 0.15)
    c.rect(MET1, x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)
