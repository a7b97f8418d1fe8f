#!/usr/bin/env python3
"""Types out xschem/bedro_bias.sch: the reference units, R1 segments and stacks are regular."""

import sys

from schematic import Schematic

R1_SEGMENTS = 4
R1_LENGTH = "350u"

sheet = Schematic("bedro_bias_gen.py")
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("opin", "vbp"), ("opin", "vbn"),
             ("opin", "bias_ok")])

# pmos mirror 1:1, the unit that bedro_mirror copies
sheet.text(-60, -420, "pmos unit: two halves of three 3u/10u in series, w/l 0.2, the same unit as the copies")
for column, (name, drain) in enumerate([("MP1A", "vbp"), ("MP1B", "vbp"), ("MP2A", "vbn"), ("MP2B", "vbn")]):
    sheet.stack(160 * column, -380, name, drain, "vbp", "vdd", "vdd", "3u", "10u", 3)

# nmos pair 1:8, M2 bulk at vss
for index, suffix in enumerate("AB"):
    sheet.nmos(200 + 160 * index, 0, f"M1{suffix}", "vbn", "vbn", "vss", "vss", "4u", "4u")
for index in range(16):
    sheet.nmos(600 + 160 * (index % 8), (index // 8) * 120, f"M2{chr(65 + index)}", "vbp", "vbn", "r1_top",
               "vss", "4u", "4u")
sheet.text(200, 60, "nmos unit 4u/4u in weak inversion at 50 nA, K = 8 from 16 against 2 units")

# r1 and its enable switch
nodes = ["r1_top"] + [f"r1_{index}" for index in range(1, R1_SEGMENTS)] + ["r1_foot"]
for index in range(R1_SEGMENTS):
    sheet.rppd(600 + 120 * index, 300, f"R1{chr(65 + index)}", nodes[index], nodes[index + 1], R1_LENGTH)
for index, node in enumerate(nodes):
    sheet.wire_load(600 + 120 * index + 60, 400, node)
sheet.nmos(1200, 300, "MRS", "r1_foot", "en", "vss", "vss", "1u", "0.5u")
sheet.text(1180, 370, "cuts the leakage of the 16 M2 units while disabled, 3.5k on")
sheet.text(600, 460, "r1 four 180k segments: M2 at high vds gives 72 mV across r1 rather than ut ln 8")

# start-up, released by a copy of the reference
sheet.pmos(0, 600, "MSE", "start_src", "en_n", "vdd", "vdd", "0.5u", "0.5u")
sheet.pmos(0, 760, "MST", "vbn", "start_gate", "start_src", "vdd", "0.3u", "4u")
sheet.stack(200, 600, "MSC", "start_gate", "vbp", "vdd", "vdd", "0.5u", "10u", 4)
sheet.nmos(360, 760, "MSR", "start_gate", "en_n", "vss", "vss", "0.5u", "2u")
sheet.cmim(520, 760, "CS", "start_gate", "vss", "10u", "10u")
sheet.wire_load(0, 900, "start_src")
sheet.wire_load(80, 900, "start_gate")
sheet.text(-80, 960, "MST injects into vbn until the 1/16 copy MSC has charged CS to vdd, then draws only leakage")
sheet.text(-80, 990, "CS holds start_gate low through the ramp, en low discharges it for the next start")

# bias_ok detector
sheet.stack(0, 1100, "MDT", "detect_tail", "vbp", "vdd", "vdd", "0.3u", "10u", 4)
for index, suffix in enumerate("ABC"):
    sheet.pmos(200 + 160 * index, 1100, f"MDA{suffix}", "detect_out", "r1_top", "detect_tail", "vdd", "0.5u", "10u")
sheet.pmos(680, 1100, "MDB", "detect_mirror", "vss", "detect_tail", "vdd", "0.5u", "10u")
sheet.stack(200, 1300, "MDM", "detect_out", "detect_mirror", "vss", "vss", "1u", "10u", 4, pmos=False)
sheet.stack(360, 1300, "MDD", "detect_mirror", "detect_mirror", "vss", "vss", "1u", "10u", 4, pmos=False)
sheet.stack(880, 1500, "MDG", "sense", "detect_out", "vss", "vss", "1u", "10u", 2, pmos=False)
sheet.stack(880, 1100, "MDP", "sense", "vbp", "vdd", "vdd", "0.5u", "10u", 4)
sheet.nmos(1040, 1500, "MDR", "sense", "en_n", "vss", "vss", "0.5u", "2u")
for index, node in enumerate(["detect_tail", "detect_out", "detect_mirror", "sense"]):
    sheet.wire_load(1200 + 80 * index, 1800, node)
sheet.text(-80, 1660, "pair 3:1 with gates on r1_top and vss tips over at n ut ln 3, about half the voltage across r1")
sheet.text(-80, 1690, "tail (1/27) and pull-up (1/16) are small copies of I, stacks stay saturated at ff and 70 C")
sheet.text(1040, 1570, "reset devices small for gate leakage while disabled")

# nand with start_gate, then the output inverter
sheet.pmos(1500, 1100, "MIP1", "ok_n", "sense", "vdd", "vdd", "0.3u", "1u")
sheet.pmos(1340, 1100, "MIP3", "ok_n", "start_gate", "vdd", "vdd", "0.3u", "1u")
sheet.nmos(1500, 1260, "MIN1", "ok_n", "sense", "ok_mid", "vss", "0.3u", "1u")
sheet.nmos(1500, 1340, "MIN3", "ok_mid", "start_gate", "vss", "vss", "0.3u", "1u")
sheet.pmos(1700, 1100, "MIP2", "bias_ok", "ok_n", "vdd", "vdd", "1u", "0.5u")
sheet.nmos(1700, 1260, "MIN2", "bias_ok", "ok_n", "vss", "vss", "0.5u", "0.5u")
sheet.wire_load(1900, 1100, "ok_mid")
sheet.wire_load(1980, 1100, "ok_n")
sheet.text(1480, 1410, "long nand inputs limit crowbar on slow edges, start_gate keeps bias_ok low until start-up ends")

# enable switches
sheet.pmos(1500, 600, "MEP", "en_n", "en", "vdd", "vdd", "0.5u", "0.5u")
sheet.nmos(1500, 760, "MEN", "en_n", "en", "vss", "vss", "0.3u", "0.5u")
sheet.pmos(1700, 600, "MXP", "vbp", "en", "vdd", "vdd", "0.5u", "0.5u")
sheet.nmos(1700, 760, "MXN", "vbn", "en_n", "vss", "vss", "0.3u", "0.5u")
sheet.wire_load(1900, 600, "en_n")
sheet.text(1480, 500, "enable switches at minimum area, off at vgs = 0 while running")

sys.stdout.write(sheet.text_out())
