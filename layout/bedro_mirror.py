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


# pmos copies: seven stacks of three 3u/10u, top to bottom d a b c b a d, c feeding the sink diode
PITCH = 4.5
DEVICE = 10.38
STACK = 3 * DEVICE + 0.3
STRIPS = [0.07 + index * DEVICE for index in range(4)]
ROWS = ["dummy", "ithr", "ichg", "vsink", "ichg", "ithr", "dummy"]
TOP_ROW = (len(ROWS) - 1) * PITCH
VSINK_X = 32.0
ITHR_X = 32.8
SHIELD_X = 33.6
ICHG_X = 34.4
VBP_X = -1.8
VDD_X = 0.15
VSS_X = -3.0

for row, net in enumerate(ROWS):
    y = TOP_ROW - row * PITCH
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

    # all copies get the same drain stub, crossing the buses on their way
    box(METAL1, STRIPS[-1], y + 1.3, ICHG_X + 0.3, y + 1.7)
    via1({"ithr": ITHR_X, "ichg": ICHG_X, "vsink": VSINK_X}[net], y + 1.5)

box(PSD, -0.3, -0.3, STACK + 0.3, TOP_ROW + 3.7)
box(NWELL, -1.4, -2.9, STACK + 1.0, TOP_ROW + 6.1)

# n-well ties above and below, turned so that the tie is 1 um wide (NBL.a)
for y in (-2.5, TOP_ROW + 4.5):
    place("ntap1", {"w": "1u", "l": "33u"}, 32.0, y, 1)
    via1(VDD_X, y + 0.5)

# sink diode r and sinks 1 and 2, each two stacks of six 1u/10u. every stack is folded into a drain row
# over a source row, joined at the right end, and the stacks run r 1 2 2 1 r from the top between dummy
# rows, so all three devices span the same columns and share one centroid
NMOS = {"model": "sg13_lv_nmos", "w": "1u", "l": "10u", "ng": "1"}
FOLD = 1.6
PAIR_PITCH = 3.6
TIE_Y = -4.4
TOP_DUMMY_Y = -6.2
FIRST_PAIR_Y = -8.3
PAIRS = ["vsink", "ibias1", "ibias2", "ibias2", "ibias1", "vsink"]
DRAIN_Y = [FIRST_PAIR_Y - index * PAIR_PITCH for index in range(len(PAIRS))]
BOTTOM_DUMMY_Y = DRAIN_Y[-1] - FOLD - 2.1
BOTTOM_TIE_Y = BOTTOM_DUMMY_Y - 1.8
BOTTOM = BOTTOM_TIE_Y - 1.4
BUS_X = {"ibias1": -0.75, "ibias2": -2.25, "vss": VSS_X}
SINK_SHIELD_X = -1.5
GATE_MIDDLES = [0.34 + index * DEVICE + 5.0 for index in range(3)]


def nmos_row(y):
    for index in range(3):
        place("nmos", NMOS, index * DEVICE, y)


def stub(y, net):
    box(METAL1, BUS_X[net] - 0.15, y + 0.3, 0.23, y + 0.7)
    via1(BUS_X[net], y + 0.5)


# vsink gate line, with its via to the bus on the right
def gate_line(y):
    box(METAL1, 0.07, y - 0.13, VSINK_X + 0.15, y + 0.13)
    via1(VSINK_X, y)


# one poly bridge and contact pair joins the gates of two rows across the gap between them
def gate_bridge(lower_top, upper_bottom):
    middle_y = (lower_top + upper_bottom) / 2
    for middle in GATE_MIDDLES:
        box(GATPOLY, middle - 0.5, lower_top - 0.1, middle + 0.5, upper_bottom + 0.1)
        for left in (middle - 0.25, middle + 0.09):
            box(CONT, left, middle_y - 0.08, left + 0.16, middle_y + 0.08)
    gate_line(middle_y)


for net, y in zip(PAIRS, DRAIN_Y):
    source_y = y - FOLD
    nmos_row(y)
    nmos_row(source_y)
    box(METAL1, STRIPS[-1], source_y, STRIPS[-1] + 0.16, y + 1.0)
    stub(source_y, "vss")
    # the diode's drain strip reaches up to the gate line
    if net == "vsink":
        box(METAL1, 0.07, y + 0.8, 0.23, y + 1.5)
    else:
        stub(y, net)

# gates: own heads above the first pair and below the last, bridges between pairs
for middle in GATE_MIDDLES:
    gate_head(middle - 5.0, DRAIN_Y[0] + 1.18, 10.0)
    gate_head(middle - 5.0, DRAIN_Y[-1] - FOLD - 0.18, 10.0, -1)
gate_line(DRAIN_Y[0] + 1.47)
gate_line(DRAIN_Y[-1] - FOLD - 0.47)
for upper, lower in zip(DRAIN_Y, DRAIN_Y[1:]):
    gate_bridge(lower + 1.18, upper - FOLD - 0.18)

# dummy rows, every terminal on the tie beside them
for y, edge, direction, tie in ((TOP_DUMMY_Y, TOP_DUMMY_Y + 1.18, 1, TIE_Y),
                                (BOTTOM_DUMMY_Y, BOTTOM_DUMMY_Y - 0.18, -1, BOTTOM_TIE_Y + 1.0)):
    nmos_row(y)
    for middle in GATE_MIDDLES:
        gate_head(middle - 5.0, edge, 10.0, direction)
    line = sorted((edge + 0.16 * direction, tie + 0.4 * direction))
    box(METAL1, 0.07, line[0], STRIPS[-1] + 0.16, line[1])
    low, high = sorted((y + 0.5, edge + 0.3 * direction))
    for strip in STRIPS:
        box(METAL1, strip, low, strip + 0.16, high)

# substrate ties between the sinks and the n-well, below the sinks and above the copies
TOP_TIE_Y = TOP_ROW + 7.0
for y in (BOTTOM_TIE_Y, TIE_Y, TOP_TIE_Y):
    place("ptap1", {"w": "38.6u", "l": "1u"}, -3.6, y)
    via1(VSS_X, y + 0.5)

# spines and buses
box(METAL2, VDD_X - 0.25, -2.3, VDD_X + 0.25, TOP_ROW + 5.3)
box(METAL2, VBP_X - 0.2, PITCH + 3.27, VBP_X + 0.2, TOP_ROW - PITCH + 3.67)
box(METAL2, VSS_X - 0.2, BOTTOM, VSS_X + 0.2, TOP_TIE_Y + 0.8)
for x in (ITHR_X, ICHG_X):
    box(METAL2, x - 0.2, BOTTOM, x + 0.2, TOP_ROW - PITCH + 1.7)
for net, y in (("ibias1", DRAIN_Y[1]), ("ibias2", DRAIN_Y[2])):
    box(METAL2, BUS_X[net] - 0.15, BOTTOM, BUS_X[net] + 0.15, y + 0.7)
box(METAL2, VSINK_X - 0.15, DRAIN_Y[-1] - FOLD - 0.7, VSINK_X + 0.15, 3 * PITCH + 1.7)

# vss shields between the output buses against ithr-ichg and ibias1-ibias2 coupling
box(METAL2, SHIELD_X - 0.2, BOTTOM, SHIELD_X + 0.2, TOP_ROW - PITCH + 1.9)
via1(SHIELD_X, TIE_Y + 0.5)
box(METAL2, SINK_SHIELD_X - 0.15, BOTTOM, SINK_SHIELD_X + 0.15, DRAIN_Y[1] + 0.7)
via1(SINK_SHIELD_X, BOTTOM_TIE_Y + 0.5)

# ports
port("vdd", 2, VDD_X - 0.25, TOP_ROW + 4.8, VDD_X + 0.25, TOP_ROW + 5.3)
port("vss", 2, VSS_X - 0.2, BOTTOM, VSS_X + 0.2, BOTTOM + 0.4)
port("vbp", 2, VBP_X - 0.2, TOP_ROW - PITCH + 3.27, VBP_X + 0.2, TOP_ROW - PITCH + 3.67)
for net in ("ibias1", "ibias2"):
    port(net, 2, BUS_X[net] - 0.15, BOTTOM, BUS_X[net] + 0.15, BOTTOM + 0.4)
port("ithr", 2, ITHR_X - 0.2, BOTTOM, ITHR_X + 0.2, BOTTOM + 0.4)
port("ichg", 2, ICHG_X - 0.2, BOTTOM, ICHG_X + 0.2, BOTTOM + 0.4)

layout.write(output)
