"""Enclosure of diffusion and tap by their implant, nsd.5a and psd.5a of the SkyWater SKY130
periphery rules: nsdm, and psdm, enclose the diffusion or tap under them by 0.125 um.

The sign-off's DRC does not report these: the kit's KLayout deck has no nsd.5a or psd.5a rule,
and Magic derives a tap's kind from its implant, so it never measures the enclosure. This check
stands in for both rules on the drawn blocks.

    klayout -b -rd gds=build/gds/delay_line.gds -r layout/implant_enclosure.py

It prints `nsd.5a = N` and `psd.5a = N`, then the place of each miss, and exits 1 when either
count is above zero. A missing or unreadable file makes KLayout exit 1. The rules' exception for
a butting edge, where nsdm meets psdm across a butted tap, is not made: such an edge would be
counted as a miss, and none of the drawn blocks has one.
"""
import sys

import pya

ENCLOSURE_NM = 125
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)

gds = globals().get("gds")
if not gds:
    raise RuntimeError("no layout given: -rd gds=FILE")
layout = pya.Layout()
layout.read(gds)
if layout.dbu != 0.001:
    raise RuntimeError(f"{gds}: database unit {layout.dbu} um, not 1 nm")
tops = layout.top_cells()
if len(tops) != 1:
    raise RuntimeError(f"{gds}: {len(tops)} top cells, not one")
top = tops[0]


def region(layer):
    """Every shape of one layer in the top cell and below, merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


active = region(DIFF) + region(TAP)
if active.is_empty():
    raise RuntimeError(f"{gds}: no diffusion or tap in {top.name}")
misses = {}
for rule, implant in (("nsd.5a", region(NSDM)), ("psd.5a", region(PSDM))):
    # Edges of the active area under the implant that lie nearer than 0.125 um inside the
    # implant's edge; an edge that coincides with it is distance zero and counts.
    misses[rule] = (active & implant).enclosed_check(implant, ENCLOSURE_NM)

for rule, pairs in misses.items():
    print(f"{rule} = {pairs.count()}")
for rule, pairs in misses.items():
    for pair in pairs.each():
        centre = pair.first.bbox().center()
        print(f"{top.name}: {rule} at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})")
sys.exit(1 if any(pairs.count() for pairs in misses.values()) else 0)
