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

# nmos sinks: dummy, ibias1, ibias2, dummy, gates below and sources up to the tie
BOTTOM = -10.4
NMOS_Y = -9.0
TIE_Y = -4.4
SINKS = [("dummy", 3.0), ("ibias1", 10.0), ("ibias2", 17.0), ("dummy", 24.0)]

for net, x in SINKS:
    place("nmos", {"model": "sg13_lv_nmos", "w": "4u", "l": "4u", "ng": "1"}, x, NMOS_Y)
    gate_head(x + 0.34, NMOS_Y - 0.18, 4.0, -1)
    box(METAL1, x + 0.07, NMOS_Y + 3.9, x + 0.23, TIE_Y + 0.5)

    if net == "dummy":
        box(METAL1, x + 0.07, NMOS_Y - 0.6, x + 4.61, NMOS_Y - 0.34)
        for strip in (0.07, 4.45):
            box(METAL1, x + strip, NMOS_Y - 0.45, x + strip + 0.16, NMOS_Y + 0.1)
        continue

    box(METAL1, x + 4.36, NMOS_Y + 1.7, x + 4.7, NMOS_Y + 2.3)
    via1(x + 4.53, NMOS_Y + 2.0)
    box(METAL2, x + 4.33, BOTTOM, x + 4.73, NMOS_Y + 2.2)
    port(net, 2, x + 4.33, BOTTOM, x + 4.73, BOTTOM + 0.4)

box(METAL1, 10.34, NMOS_Y - 0.6, 21.34, NMOS_Y - 0.34)

# substrate ties between the sinks and the n-well, and above the copies
TOP_TIE_Y = 5 * PITCH + 7.0
for y in (TIE_Y, TOP_TIE_Y):
    place("ptap1", {"w": "38.6u", "l": "1u"}, -3.6, y)
    via1(VSS_X, y + 0.5)

# spines and buses
box(METAL2, VDD_X - 0.25, -2.3, VDD_X + 0.25, 5 * PITCH + 5.3)
box(METAL2, VBP_X - 0.2, PITCH + 3.27, VBP_X + 0.2, 4 * PITCH + 3.67)
box(METAL2, VSS_X - 0.2, BOTTOM, VSS_X + 0.2, TOP_TIE_Y + 0.8)
for x in (ITHR_X, ICHG_X):
    box(METAL2, x - 0.2, BOTTOM, x + 0.2, 4 * PITCH + 1.7)

# vss shield between the output buses against ithr-ichg coupling
box(METAL2, SHIELD_X - 0.2, BOTTOM, SHIELD_X + 0.2, 4 * PITCH + 1.9)
via1(SHIELD_X, TIE_Y + 0.5)

# ports
port("vdd", 2, VDD_X - 0.25, 5 * PITCH + 4.8, VDD_X + 0.25, 5 * PITCH + 5.3)
port("vss", 2, VSS_X - 0.2, BOTTOM, VSS_X + 0.2, BOTTOM + 0.4)
port("vbp", 2, VBP_X - 0.2, 4 * PITCH + 3.27, VBP_X + 0.2, 4 * PITCH + 3.67)
port("vbn", 1, 15.0, NMOS_Y - 0.6, 16.0, NMOS_Y - 0.34)
port("ithr", 2, ITHR_X - 0.2, BOTTOM, ITHR_X + 0.2, BOTTOM + 0.4)
port("ichg", 2, ICHG_X - 0.2, BOTTOM, ICHG_X + 0.2, BOTTOM + 0.4)

layout.write(output)
