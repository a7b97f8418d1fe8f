#!/usr/bin/env python3
"""Types out xschem/bedro_mirror.sch, whose copies are regular stacks."""

import sys

from schematic import Schematic

STACK = 3
UNIT_W = "3u"
UNIT_L = "10u"

sheet = Schematic("bedro_mirror_gen.py")
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vbp"), ("ipin", "vbn"), ("opin", "ithr"),
             ("opin", "ichg"), ("opin", "ibias1"), ("opin", "ibias2")])

# pmos copies, row d a b b a d
sheet.text(-300, -700, "ithr (a) and ichg (b): each two halves of three 3u/10u in series, w/l 0.2 as the "
                       "reference unit, 180 um2 a copy at gm/id near 11 for a ratio sigma below 0.65 %")
for column, half in enumerate(["d1", "a1", "b1", "b2", "a2", "d2"]):
    x = -300 + 150 * column
    if half[0] == "d":
        for level in range(STACK):
            sheet.pmos(x, -600 + 80 * level, f"MP{half.upper()}{level}", "vdd", "vdd", "vdd", "vdd",
                       UNIT_W, UNIT_L)
    else:
        drain = "ithr" if half[0] == "a" else "ichg"
        sheet.stack(x, -600, f"MP{half.upper()}", drain, "vbp", "vdd", "vdd", UNIT_W, UNIT_L, STACK)
sheet.text(-300, -340, "d: dummies, every terminal at vdd")

# nmos sinks, row d 1 2 d
sheet.text(-300, -200, "comparator tail sinks: one reference nmos unit 4u/4u each, 50 na in weak inversion")
for column, (name, drain, gate) in enumerate([("MND1", "vss", "vss"), ("MN1", "ibias1", "vbn"),
                                              ("MN2", "ibias2", "vbn"), ("MND2", "vss", "vss")]):
    sheet.nmos(-300 + 150 * column, -100, name, drain, gate, "vss", "vss", "4u", "4u")

sys.stdout.write(sheet.text_out())
