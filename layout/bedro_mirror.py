import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bedro_mirror")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


GATPOLY = layer(5)
CONT = layer(6)
METAL1 = layer(8)
METAL1_PIN = layer(8, 2)
METAL1_TEXT = layer(8, 25)
METAL2 = layer(10)
METAL2_PIN = layer(10, 2)
METAL2_TEXT = layer(10, 25)
PSD = layer(14)
VIA1 = layer(19)
NWELL = layer(31)


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(x1, y1, x2, y2))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(name, params, x, y, quarter_turns=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(quarter_turns, False, x, y)))


# text on the pin layer for Magic and on the text layer for the kit's KLayout LVS
def port(name, metal, x1, y1, x2, y2):
    pin, text = (METAL1_PIN, METAL1_TEXT) if metal == 1 else (METAL2_PIN, METAL2_TEXT)
    box(pin, x1, y1, x2, y2)
    centre = pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)
    top.shapes(text).insert(pya.DText(name, centre))
    top.shapes(pin).insert(pya.DText(name, centre))


# gate contact: a poly tab at the middle of the gate's end
def gate_head(x, edge, length, direction=1):
    middle = x + length / 2
    tab = sorted((edge - 0.1 * direction, edge + 0.44 * direction))
    cut = sorted((edge + 0.21 * direction, edge + 0.37 * direction))
    box(GATPOLY, middle - 0.5, tab[0], middle + 0.5, tab[1])
    for left in (middle - 0.25, middle + 0.09):
        box(CONT, left, cut[0], left + 0.16, cut[1])


# pmos copies: six stacks of three 3u/10u, top to bottom d a b b a d
PITCH = 4.5
DEVICE = 10.38
STACK = 3 * DEVICE + 0.3
STRIPS = [0.07 + index * DEVICE for index in range(4)]
ROWS = ["dummy", "ithr", "ichg", "ichg", "ithr", "dummy"]
ITHR_X = 32.8
SHIELD_X = 33.6
ICHG_X = 34.4
VBP_X = -1.8
VDD_X = 0.15
VSS_X = -3.0

for row, net in enumerate(ROWS):
    y = (len(ROWS) - 1 - row) * PITCH
    for index in range(3):
        place("pmos", {"model": "sg13_lv_pmos", "w": "3u", "l": "10u", "ng": "1"}, index * DEVICE, y)
        gate_head(0.34 + index * DEVICE, y + 3.18, 10.0)

    # source pad to the vdd spine
    box(METAL1, -0.02, y + 1.1, 0.32, y + 1.9)
    via1(VDD_X, y + 1.5)

    if net == "dummy":
        box(METAL1, 0.07, y + 3.34, STRIPS[-1] + 0.16, y + 3.6)
        for strip in STRIPS:
            box(METAL1, strip, y + 2.9, strip + 0.16, y + 3.45)
        continue

    box(METAL1, VBP_X - 0.25, y + 3.34, 31.0, y + 3.6)
    via1(VBP_X, y + 3.47)

    # both copies get the same drain stub, crossing the shield and the other copy's bus
    box(METAL1, STRIPS[-1], y + 1.3, ICHG_X + 0.3, y + 1.7)
    via1(ITHR_X if net == "ithr" else ICHG_X, y + 1.5)

box(PSD, -0.3, -0.3, STACK + 0.3, 5 * PITCH + 3.7)
box(NWELL, -1.4, -2.9, STACK + 1.0, 5 * PITCH + 6.1)

# n-well ties above and below, turned so that the tie is 1 um wide (NBL.a)
for y in (-2.5, 5 * PITCH + 4.5):
    place("ntap1", {"w": "1u", "l": "33u"}, 32.0, y, 1)
    via1(VDD_X, y + 0.5)

# nmos sinks in three rows: dummy, stack of three, drains facing across the gap, mirrored stack, dummy
# the sinks swap sides from row to row, so each has one stack in every row
UNIT = 4.38
ROW_PITCH = 5.4
LEFT_X = -3.15
GAP = 2.4
TIE_Y = -4.4
SINK_ROWS = [("ibias1", "ibias2"), ("ibias2", "ibias1"), ("ibias1", "ibias2")]
ROW_Y = [-9.0 - index * ROW_PITCH for index in range(len(SINK_ROWS))]
BOTTOM_TIE_Y = ROW_Y[-1] - 2.3
BOTTOM = BOTTOM_TIE_Y - 1.4

DRAIN_LEFT = LEFT_X + 3 * UNIT + 4.45
RIGHT_X = LEFT_X + 3 * UNIT + 4.68 + GAP
DRAIN_RIGHT = RIGHT_X + 0.07
BUS_X = {"ibias1": DRAIN_LEFT + 0.73, "vbn": DRAIN_LEFT + 1.43, "ibias2": DRAIN_LEFT + 2.13}
DUMMY_X = [LEFT_X, RIGHT_X + 3 * UNIT]
VSS_STRIPS = [LEFT_X + 0.07, LEFT_X + UNIT + 0.07, RIGHT_X + 3 * UNIT + 0.07, RIGHT_X + 4 * UNIT + 0.07]
NMOS = {"model": "sg13_lv_nmos", "w": "4u", "l": "4u", "ng": "1"}

for (left, right), y in zip(SINK_ROWS, ROW_Y):
    for index in range(1, 4):
        place("nmos", NMOS, LEFT_X + index * UNIT, y)
        gate_head(LEFT_X + index * UNIT + 0.34, y - 0.18, 4.0, -1)
    for index in range(3):
        place("nmos", NMOS, RIGHT_X + index * UNIT, y)
        gate_head(RIGHT_X + index * UNIT + 0.34, y - 0.18, 4.0, -1)
    box(METAL1, LEFT_X + UNIT + 1.84, y - 0.6, RIGHT_X + 2 * UNIT + 2.84, y - 0.34)
    via1(BUS_X["vbn"], y - 0.47)

    # dummies share the source diffusion, gate tied to both strips
    for x in DUMMY_X:
        place("nmos", NMOS, x, y)
        gate_head(x + 0.34, y - 0.18, 4.0, -1)
        box(METAL1, x + 0.07, y - 0.6, x + 4.61, y - 0.34)
        for strip in (0.07, 4.45):
            box(METAL1, x + strip, y - 0.45, x + strip + 0.16, y + 0.1)
    box(METAL1, VSS_X - 0.15, y + 1.8, VSS_X + 0.15, y + 2.2)
    via1(VSS_X, y + 2.0)

    # drain stubs to the buses in the gap, the crossing pair on two heights
    box(METAL1, DRAIN_LEFT, y + 0.8, BUS_X[left] + 0.15, y + 1.1)
    via1(BUS_X[left], y + 0.95)
    box(METAL1, min(BUS_X[right] - 0.15, DRAIN_RIGHT), y + 2.9, DRAIN_RIGHT + 0.16, y + 3.2)
    via1(BUS_X[right], y + 3.05)

# source strips run on as vss ladders from tie to tie
for x in VSS_STRIPS:
    box(METAL1, x, BOTTOM_TIE_Y + 0.5, x + 0.16, TIE_Y + 0.5)

# substrate ties between the sinks and the n-well, below the sinks and above the copies
TOP_TIE_Y = 5 * PITCH + 7.0
for y in (BOTTOM_TIE_Y, TIE_Y, TOP_TIE_Y):
    place("ptap1", {"w": "38.6u", "l": "1u"}, -3.6, y)
    via1(VSS_X, y + 0.5)

# spines and buses
box(METAL2, VDD_X - 0.25, -2.3, VDD_X + 0.25, 5 * PITCH + 5.3)
box(METAL2, VBP_X - 0.2, PITCH + 3.27, VBP_X + 0.2, 4 * PITCH + 3.67)
box(METAL2, VSS_X - 0.2, BOTTOM, VSS_X + 0.2, TOP_TIE_Y + 0.8)
for x in (ITHR_X, ICHG_X):
    box(METAL2, x - 0.2, BOTTOM, x + 0.2, 4 * PITCH + 1.7)
for net in ("ibias1", "ibias2"):
    box(METAL2, BUS_X[net] - 0.15, BOTTOM, BUS_X[net] + 0.15, ROW_Y[0] + 3.2)
box(METAL2, BUS_X["vbn"] - 0.15, ROW_Y[-1] - 0.62, BUS_X["vbn"] + 0.15, ROW_Y[0] - 0.32)

# vss shield between the output buses against ithr-ichg coupling
box(METAL2, SHIELD_X - 0.2, BOTTOM, SHIELD_X + 0.2, 4 * PITCH + 1.9)
via1(SHIELD_X, TIE_Y + 0.5)

# ports
port("vdd", 2, VDD_X - 0.25, 5 * PITCH + 4.8, VDD_X + 0.25, 5 * PITCH + 5.3)
port("vss", 2, VSS_X - 0.2, BOTTOM, VSS_X + 0.2, BOTTOM + 0.4)
port("vbp", 2, VBP_X - 0.2, 4 * PITCH + 3.27, VBP_X + 0.2, 4 * PITCH + 3.67)
port("vbn", 1, 6.0, ROW_Y[-1] - 0.6, 7.0, ROW_Y[-1] - 0.34)
port("ibias1", 2, BUS_X["ibias1"] - 0.15, BOTTOM, BUS_X["ibias1"] + 0.15, BOTTOM + 0.4)
port("ibias2", 2, BUS_X["ibias2"] - 0.15, BOTTOM, BUS_X["ibias2"] + 0.15, BOTTOM + 0.4)
port("ithr", 2, ITHR_X - 0.2, BOTTOM, ITHR_X + 0.2, BOTTOM + 0.4)
port("ichg", 2, ICHG_X - 0.2, BOTTOM, ICHG_X + 0.2, BOTTOM + 0.4)

layout.write(output)
