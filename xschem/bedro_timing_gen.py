#!/usr/bin/env python3
"""Types out xschem/bedro_timing.sch, whose trim array is regular."""

import sys

from schematic import Schematic

R2_SEGMENTS = 6
R2_LENGTH = "980e-6"
CMIN_SIDE = "49.7e-6"
UNIT_SIDE = "7.0e-6"
VTH_SIDE = "36.5e-6"

sheet = Schematic("bedro_timing_gen.py")
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ichg"), ("iopin", "vth"), ("iopin", "vc1"),
             ("iopin", "vc2"), ("ipin", "q"), ("ipin", "qn"), ("ipin", "rstb")]
            + [("ipin", f"trim{bit}") for bit in range(5)])

# threshold resistor and its filter
sheet.text(-300, -680, "r2: about 3 Mohm of rppd in six segments, vth = ithr * r2 near 0.3 V")
for segment in range(R2_SEGMENTS):
    top = "vth" if segment == 0 else f"r2n{segment}"
    bottom = "vss" if segment == R2_SEGMENTS - 1 else f"r2n{segment + 1}"
    sheet.rppd(-300 + 80 * segment, -600, f"R2{chr(ord('A') + segment)}", top, bottom, R2_LENGTH)
    if segment:
        sheet.wire_load(-340 + 80 * segment, -500, top)
sheet.cmim(220, -600, "CVTH", "vth", "vss", VTH_SIDE, VTH_SIDE)
sheet.text(240, -560, "2 pf on vth against kt/c and the copy noise")

# steering and discharge
sheet.text(-300, -440, "steering pmos with bulk on ichg, so body effect does not eat the copy headroom")
sheet.pmos(-300, -380, "MS1", "vc1", "qn", "ichg", "ichg", "4u", "0.5u")
sheet.pmos(-150, -380, "MS2", "vc2", "q", "ichg", "ichg", "4u", "0.5u")
sheet.text(0, -440, "discharge switches narrow and short for the least leak from the ramp")
sheet.nmos(0, -380, "MD1", "vc1", "qn", "vss", "vss", "0.3u", "0.13u")
sheet.nmos(150, -380, "MD2", "vc2", "q", "vss", "vss", "0.3u", "0.13u")
sheet.nmos(300, -380, "MD3", "vc2", "rstb", "vss", "vss", "0.3u", "0.13u")
sheet.text(320, -340, "c2 also cleared in reset")

# timing capacitors and binary trim
sheet.text(-300, -260, "cmin about 3.6 pf a side, unit 2 % of cmin, bit k adds 2^k units")
sheet.text(-300, -240, "off leakage of the lv nmos grows with w and, through its halo, with l: at ff and 70 C a 2u/0.13u switch "
                       "leaks 0.95 na and a 1u/10u one 1.2 na, a 0.3u/0.13u one 0.14 na, so every switch on a ramp is 0.3u/0.13u")
for side, y in ((1, -200), (2, 0)):
    node = f"vc{side}"
    sheet.cmim(-300, y, f"C{side}", node, "vss", CMIN_SIDE, CMIN_SIDE)
    for bit in range(5):
        x = -150 + 150 * bit
        bottom = f"t{side}b{bit}"
        sheet.cmim(x, y, f"CT{side}{bit}", node, bottom, UNIT_SIDE, UNIT_SIDE, 2 ** bit)
        sheet.nmos(x + 60, y + 90, f"MT{side}{bit}", bottom, f"trim{bit}", "vss", "vss", "0.3u", "0.13u")
        sheet.wire_load(x + 110, y + 30, bottom)
sheet.text(-300, 180, "an off bit floats on its switch drain, so the switch leak sets how much of it the ramp still sees")

sys.stdout.write(sheet.text_out())
