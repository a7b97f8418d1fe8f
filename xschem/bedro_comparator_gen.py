#!/usr/bin/env python3
"""Types out xschem/bedro_comparator.sch from its device table."""

import sys

from schematic import Schematic

SIZES = {"input": ("0.83u", "10u"), "nmos_mirror": ("0.39u", "10u"), "pmos_mirror": ("0.34u", "10u"),
         "tail": ("0.27u", "4u")}

sheet = Schematic("bedro_comparator_gen.py")
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("iopin", "ibias"),
             ("opin", "out")])
sheet.text(600, -740, "symmetrical single-stage ota of AGSPICE section 2 (Evolvable system based on genetic "
                      "algorithms integrated with SPICE, applied to a CMOS operational transconductance amplifier, "
                      "title translated from Portuguese), here with a pmos input pair")


def pmos(x, y, name, drain, gate, source, bulk, size):
    sheet.pmos(x, y, name, drain, gate, source, bulk, *SIZES[size])


def nmos(x, y, name, drain, gate, source, size):
    sheet.nmos(x, y, name, drain, gate, source, "vss", *SIZES[size])


# tail mirror
for column, (name, drain) in enumerate([("M10a", "ibias"), ("M10b", "ibias"), ("M9a", "tail"), ("M9b", "tail")]):
    pmos(120 * column, -600, name, drain, "ibias", "vdd", "vdd", "tail")
sheet.text(0, -680, "tail mirror 1 to 1 at gm/id 17, vdsat near 0.12 V for the ss_cold headroom")

# input pair, inp on m2 so that out rises when inp passes inn
for column, (name, drain, gate) in enumerate([("M1a", "n1", "inn"), ("M1b", "n1", "inn"),
                                              ("M2a", "n2", "inp"), ("M2b", "n2", "inp")]):
    pmos(120 * column, -400, name, drain, gate, "tail", "tail", "input")
sheet.text(0, -480, "input pair gm/id 22 with 16.6 um2 a side for offset, bulk on tail for headroom")
sheet.text(0, -460, "inp drives m2, so out rises as inp passes inn")

# nmos loads and output mirrors, each a stack of two
for column, (prefix, drain, gate) in enumerate([("M3", "n1", "n1"), ("M4", "n2", "n2"),
                                                ("M5", "n5", "n1"), ("M6", "out", "n2")]):
    middle = f"s{prefix[1]}"
    nmos(120 * column, -200, f"{prefix}a", drain, gate, middle, "nmos_mirror")
    nmos(120 * column, -100, f"{prefix}b", middle, gate, "vss", "nmos_mirror")
sheet.text(0, -20, "nmos loads and mirrors at B = 1 and gm/id 17, two 10 um devices in series for va6 and offset")

# pmos output mirror
for column, (name, drain) in enumerate([("M7a", "n5"), ("M7b", "n5"), ("M8a", "out"), ("M8b", "out")]):
    pmos(600 + 120 * column, -400, name, drain, "n5", "vdd", "vdd", "pmos_mirror")
sheet.text(600, -480, "pmos mirror 1 to 1 at gm/id 17, l 10 um for va8")

for index, net in enumerate(["tail", "n1", "n2", "n5", "s3", "s4", "s5", "s6"]):
    sheet.wire_load(600 + 80 * index, -150, net)

sys.stdout.write(sheet.text_out())
