#!/usr/bin/env python3
"""Types out xschem/bedro_latch.sch from its device table."""

import sys

from schematic import Schematic

# name, kind, w, l, drain, gate, source, note
DEVICES = [
    ("Mnand_en", "n", "0.3u", "0.13u", "reset", "en", "nand_mid", "nand2, en at the output"),
    ("Mnand_ok", "n", "0.3u", "0.13u", "nand_mid", "bias_ok", "vss", ""),
    ("Mpand_en", "p", "0.3u", "0.13u", "reset", "en", "vdd", "en low cuts the stack for any bias_ok"),
    ("Mpand_ok", "p", "0.3u", "0.13u", "reset", "bias_ok", "vdd", ""),
    ("Mnrst", "n", "0.15u", "0.13u", "rst_n", "reset", "vss", "rst_n"),
    ("Mprst", "p", "0.3u", "0.13u", "rst_n", "reset", "vdd", ""),
    ("Mnrstb", "n", "0.3u", "0.13u", "rstb", "rst_n", "vss", "rstb driver, 15 fF"),
    ("Mprstb", "p", "0.6u", "0.13u", "rstb", "rst_n", "vdd", ""),
    ("Mrdown", "n", "0.15u", "0.5u", "r", "reset", "vss", "pull-down, l 0.5 for leakage"),
    ("Msdown", "n", "0.15u", "0.5u", "s", "reset", "vss", ""),
    ("Mpa_rst", "p", "0.3u", "0.13u", "stack_a1", "reset", "vdd", "nor3 of r, latch_qb and reset"),
    ("Mpa_fb", "p", "0.3u", "0.13u", "stack_a2", "latch_qb", "stack_a1", ""),
    ("Mpa_in", "p", "0.15u", "1u", "latch_q", "r", "stack_a2", "long input, about 1.5 fF"),
    ("Mna_in", "n", "0.15u", "1u", "latch_q", "r", "vss", "long input, limits crowbar"),
    ("Mna_fb", "n", "0.15u", "0.13u", "latch_q", "latch_qb", "vss", ""),
    ("Mna_rst", "n", "0.15u", "0.13u", "latch_q", "reset", "vss", ""),
    ("Mpb_fb", "p", "0.3u", "0.13u", "stack_b", "latch_q", "vdd", "nor2 of s and latch_q"),
    ("Mpb_in", "p", "0.15u", "1u", "latch_qb", "s", "stack_b", "long input, about 1.5 fF"),
    ("Mnb_in", "n", "0.15u", "1u", "latch_qb", "s", "vss", "long input, limits crowbar"),
    ("Mnb_fb", "n", "0.15u", "0.13u", "latch_qb", "latch_q", "vss", ""),
    ("Mnbuf", "n", "0.15u", "0.13u", "buffer_n", "latch_q", "vss", "first buffer stage"),
    ("Mpbuf", "p", "0.3u", "0.13u", "buffer_n", "latch_q", "vdd", ""),
    ("Mnq", "n", "0.3u", "0.13u", "q", "buffer_n", "vss", "q driver, 30 fF"),
    ("Mpq", "p", "0.6u", "0.13u", "q", "buffer_n", "vdd", ""),
    ("Mnqn", "n", "0.3u", "0.13u", "qn", "q", "vss", "qn from the buffered q, never from latch_qb"),
    ("Mpqn", "p", "0.6u", "0.13u", "qn", "q", "vdd", ""),
    ("Mnclk", "n", "0.3u", "0.13u", "clk", "buffer_n", "vss", "clk driver"),
    ("Mpclk", "p", "0.6u", "0.13u", "clk", "buffer_n", "vdd", ""),
]
INTERNAL = ["reset", "nand_mid", "rst_n", "stack_a1", "stack_a2", "stack_b", "latch_q", "latch_qb", "buffer_n"]

sheet = Schematic("bedro_latch_gen.py")
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "r"), ("ipin", "s"), ("ipin", "en"),
             ("ipin", "bias_ok"), ("opin", "q"), ("opin", "qn"), ("opin", "rstb"), ("opin", "clk")])

for index, (name, kind, w, l, drain, gate, source, note) in enumerate(DEVICES):
    x, y = 200 + (index % 8) * 260, (index // 8) * 300
    if kind == "n":
        sheet.nmos(x, y, name, drain, gate, source, "vss", w, l)
    else:
        sheet.pmos(x, y, name, drain, gate, source, "vdd", w, l)
    if note:
        sheet.text(x - 40, y + 60, note)

for index, net in enumerate(INTERNAL):
    sheet.wire_load(200 + index * 120, 1300, net)

sys.stdout.write(sheet.text_out())
