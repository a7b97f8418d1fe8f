import os
import re

import pya

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELL_GDS = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
STDCELL_SPICE = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
LEAVES = ["bedro_timing", "bedro_comparator", "bedro_mirror", "bedro_bias", "bedro_latch"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bedro")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


METALS = {1: layer(8), 2: layer(10), 3: layer(30), 4: layer(50), 5: layer(67), 6: layer(126), 7: layer(134)}
VIAS = {1: layer(19), 2: layer(29), 3: layer(49), 4: layer(66), 5: layer(125), 6: layer(133)}
GDS_METAL = {8: 1, 10: 2, 30: 3, 50: 4, 67: 5, 126: 6, 134: 7}
PIN_LAYERS = {level: (layer(number, 2), layer(number, 25)) for number, level in GDS_METAL.items()}
TM1, TM2 = 6, 7


def snap(value):
    return round(value / 0.005) * 0.005


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def metal(level, x1, y1, x2, y2):
    box(METALS[level], x1, y1, x2, y2)


LINE_WIDTH = {1: 0.2, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.5, 6: 1.64, 7: 2.0}


# via from level to level + 1 with its landing pads; the top vias need larger pads
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
PAD = {1: 0.39, 2: 0.39, 3: 0.39, 4: 0.39, 5: 0.62, 6: 2.0, 7: 2.0}


def via(x, y, level):
    half = VIA_SIZE[level] / 2
    box(VIAS[level], x - half, y - half, x + half, y + half)
    for metal_level in (level, level + 1):
        size = PAD[metal_level] / 2
        metal(metal_level, x - size, y - size, x + size, y + size)


def stack(x, y, low, high):
    for level in range(low, high):
        via(x, y, level)


def cut(level, x, y):
    half = VIA_SIZE[level] / 2
    box(VIAS[level], x - half, y - half, x + half, y + half)


# text on the pin layer for Magic and on the text layer for the kit's KLayout LVS
def port(name, level, x1, y1, x2, y2):
    pin, text = PIN_LAYERS[level]
    box(pin, x1, y1, x2, y2)
    centre = pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    top.shapes(text).insert(pya.DText(name, centre))
    top.shapes(pin).insert(pya.DText(name, centre))


# leaves and kit cells are copied in whole, each under its own name
def copy_cell(path, name):
    source = pya.Layout()
    source.read(path)
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return source, cell


def leaf_pins(source, name):
    pins = {}
    cell = source.cell(name)
    for number, level in GDS_METAL.items():
        index = source.find_layer(number, 25)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                pins[text.string] = (level, text.x * source.dbu, text.y * source.dbu)
    return pins


class Instance:
    def __init__(self, cell, pins, trans):
        self.cell, self.local, self.trans = cell, pins, trans
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def pin(self, name):
        level, x, y = self.local[name]
        point = self.trans * pya.DPoint(x, y)
        return level, point.x, point.y

    def at(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return point.x, point.y


gds_folder = os.path.dirname(output)
cells, pins, sizes = {}, {}, {}
for name in LEAVES:
    source, cells[name] = copy_cell(os.path.join(gds_folder, name + ".gds"), name)
    pins[name] = leaf_pins(source, name)
    sizes[name] = cells[name].dbbox()

# floorplan: timing cell top left, comparators and latch in a band under it, logic row at the bottom,
# mirror and bias cell stacked on the right
RING_WIDTH = 1.2
RING_GAP = 0.6
VSS_RING = 0.0
VDD_RING = RING_WIDTH + RING_GAP
CORE = VDD_RING + RING_WIDTH + 1.0

ROW_X = 5.0
ROW_VDD = VDD_RING + RING_WIDTH + 0.1
ROW_VSS = ROW_VDD + 3.78
TRACK_PITCH = 0.5
TRACK_Y = [ROW_VDD + 0.6 + TRACK_PITCH * index for index in range(12)]

timing_box, comparator_box = sizes["bedro_timing"], sizes["bedro_comparator"]
mirror_box, bias_box = sizes["bedro_mirror"], sizes["bedro_bias"]
BAND_Y = TRACK_Y[-1] + 0.85
BAND_TOP = BAND_Y + comparator_box.right
VSS_BUS_Y = BAND_Y - 0.45
TIMING_X = CORE - timing_box.left
TIMING_Y = BAND_TOP + 4.5 - timing_box.bottom
TIMING_BOTTOM = TIMING_Y + timing_box.bottom
# the comparators lie on their sides with the inputs at the outer ends, under the ends of the vc1 and
# vc2 buses. the latch slot between them is centred under the steering switches and keeps the
# latch's n-well 1.7 um from theirs (NBL.b)
MIDDLE = TIMING_X + (pins["bedro_timing"]["vc1"][1] + pins["bedro_timing"]["vc2"][1]) / 2
SLOT = 27.0
CMPA_X = MIDDLE - SLOT / 2 - comparator_box.top
CMPB_X = MIDDLE + SLOT / 2 + comparator_box.top
COLUMN_X = TIMING_X + timing_box.right + 1.5
MIRROR_X = COLUMN_X - mirror_box.left
MIRROR_Y = CORE - mirror_box.bottom
BIAS_X = COLUMN_X + bias_box.top
BIAS_Y = MIRROR_Y + mirror_box.top + 1.5 - bias_box.left

timing = Instance(cells["bedro_timing"], pins["bedro_timing"], pya.DTrans(TIMING_X, TIMING_Y))
cmpa = Instance(cells["bedro_comparator"], pins["bedro_comparator"], pya.DTrans(pya.DTrans.M45, CMPA_X, BAND_Y))
cmpb = Instance(cells["bedro_comparator"], pins["bedro_comparator"], pya.DTrans(pya.DTrans.R90, CMPB_X, BAND_Y))
mirror = Instance(cells["bedro_mirror"], pins["bedro_mirror"], pya.DTrans(MIRROR_X, MIRROR_Y))
bias = Instance(cells["bedro_bias"], pins["bedro_bias"], pya.DTrans(pya.DTrans.R90, BIAS_X, BIAS_Y))
# the latch is turned over so that its qn, q and rstb come in the order of the timing cell's
latch_box = cells["bedro_latch"].dbbox()
LATCH_X = MIDDLE + latch_box.center().x
LATCH_Y = (BAND_Y + BAND_TOP) / 2 - latch_box.center().y
latch = Instance(cells["bedro_latch"], pins["bedro_latch"], pya.DTrans(pya.DTrans.M90, LATCH_X, LATCH_Y))

MACRO_WIDTH = BIAS_X + 1.0 + CORE
MACRO_HEIGHT = TIMING_Y + timing_box.top + 1.0 + CORE

# logic row: kit cells flipped, vdd rail down on the ring and vss rail up, with its nets on metal3
# tracks over the cells, each pin reached through a via1 and a metal2 stub

# via1 place on each pin, in the cell's own coordinates, and the x of its stub where that differs
ACCESS = {
    "sg13g2_inv_1": {"A": (0.467, 1.685), "Y": (0.97, 1.892)},
    "sg13g2_and2_1": {"A": (0.442, 0.682), "B": (0.975, 1.652), "X": (2.025, 2.65)},
    "sg13g2_and3_1": {"A": (0.6, 0.632), "B": (1.325, 1.69), "C": (1.912, 1.675), "X": (2.752, 1.255)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.262)},
    "sg13g2_or2_1": {"A": (1.11, 1.765), "B": (0.77, 2.25, 0.45), "X": (1.975, 2.81)},
    "sg13g2_nand3b_1": {"A_N": (0.935, 1.687), "B": (1.95, 1.687), "C": (1.47, 1.687), "Y": (2.9, 2.68)},
    "sg13g2_a21oi_1": {"A1": (1.45, 1.612), "A2": (1.942, 1.69), "B1": (0.462, 1.612), "Y": (0.965, 1.0)},
    "sg13g2_o21ai_1": {"A1": (0.42, 1.72), "A2": (0.94, 1.72), "B1": (1.44, 1.72), "Y": (1.905, 0.895)},
    "sg13g2_dfrbpq_1": {"D": (0.427, 1.48), "CLK": (6.72, 1.68), "RESET_B": (2.447, 1.737), "Q": (12.502, 2.625)},
    "sg13g2_dlhq_1": {"D": (0.55, 1.735), "GATE": (6.74, 1.785), "Q": (7.617, 2.615)},
    "sg13g2_tiehi": {"L_HI": (1.442, 2.537)},
}

# cells from the left edge, and the track of each net counted up from the vdd rail
ROW = ["xrun", "xclk", "xgate", "x_00_", "x_01_", "xen_synced", "x_03_", "xen_sampled", "x_02_", "x_08_",
       "xready", "xcount_1", "xcount_0", "x_06_", "x_04_", "x_05_", "x_07_", "x_10_", "x_11_", "x_09_",
       "xsync_1", "xsync_0", "x_12_"]

TRACK = {"clk": 0, "_01_": 0, "en_sampled": 0, "_08_": 0, "sync_0": 0,
         "en": 1, "_02_": 1, "_06_": 1, "_11_": 1, "_12_": 1,
         "ready": 2, "gate": 3, "rst_n": 3, "run": 4, "q": 5,
         "_00_": 6, "en_synced": 6, "_04_": 6, "_10_": 6, "sync_1": 6,
         "_03_": 7, "count_1": 7, "_05_": 8, "count_0": 9, "_07_": 10, "_09_": 11}

kit_ports = {}
with open(STDCELL_SPICE) as handle:
    for name, ports in re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", handle.read(), re.M | re.I):
        kit_ports[name] = ports.split()
ready_cells = {}
with open("build/logic/bedro_ready.spice") as handle:
    for line in handle:
        if line.startswith("x"):
            fields = line.split()
            ready_cells[fields[0]] = (fields[-1], dict(zip(kit_ports[fields[-1]], fields[1:-1])))
assert sorted(ready_cells) == sorted(ROW), "the logic row does not hold the synthesised cells"

# each kit cell's width is that of its placement boundary
kit = pya.Layout()
kit.read(STDCELL_GDS)
boundary = kit.find_layer(189, 4)
kit_cells, kit_width = {}, {}
for name in sorted({cell for cell, _ in ready_cells.values()}):
    kit_cells[name] = layout.create_cell(name)
    kit_cells[name].copy_tree(kit.cell(name))
    kit_width[name] = kit.cell(name).dbbox_per_layer(boundary).width()

# every pin of the row on its net, as (via x, via y, stub x)
row_pins = {}
x = ROW_X
for name in ROW:
    cell, nets = ready_cells[name]
    top.insert(pya.DCellInstArray(kit_cells[cell].cell_index(), pya.DTrans(pya.DTrans.M0, x, ROW_VSS)))
    for pin, net in nets.items():
        if net in ("vdd", "vss"):
            continue
        place = ACCESS[cell][pin]
        stub = place[2] if len(place) > 2 else place[0]
        row_pins.setdefault(net, []).append((x + place[0], ROW_VSS - place[1], x + stub))
    x += kit_width[cell]
ROW_END = x


# a row net: its stubs, its track, and the places where lines from outside land on the track
def row_net(net, landings=()):
    y = TRACK_Y[TRACK[net]]
    xs = list(landings)
    for via_x, via_y, stub_x in row_pins[net]:
        cut(1, via_x, via_y)
        if stub_x != via_x:
            metal(2, min(via_x, stub_x) - 0.1, via_y - 0.1, max(via_x, stub_x) + 0.15, via_y + 0.1)
        # short stubs grow past the track to the minimum area
        if via_y <= y:
            metal(2, stub_x - 0.1, via_y - 0.15, stub_x + 0.1, max(y + 0.15, via_y + 0.65))
        else:
            metal(2, stub_x - 0.1, min(y - 0.15, via_y - 0.65), stub_x + 0.1, via_y + 0.15)
        cut(2, stub_x, y)
        xs.append(stub_x)
    metal(3, min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)
    return y


# axis-parallel line between two points, its ends grown past them so that a via there is enclosed
def line(level, x1, y1, x2, y2, width=None):
    half = (width or LINE_WIDTH[level]) / 2
    end = half + (0.05 if level < TM1 else 0.0)
    if y1 == y2:
        metal(level, min(x1, x2) - end, y1 - half, max(x1, x2) + end, y1 + half)
    else:
        assert x1 == x2, "lines run along an axis"
        metal(level, x1 - half, min(y1, y2) - end, x1 + half, max(y1, y2) + end)


def path(level, *points, width=None):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        line(level, x1, y1, x2, y2, width)


# gaps in metal2 and metal3 of a ring loop, where a line crosses it; metal1 and metal4 go on
windows = []


def window(x1, y1, x2, y2, nets=("vdd", "vss")):
    windows.append((pya.DBox(x1, y1, x2, y2), nets))


def xy(pin):
    return pin[1], pin[2]


# vth: from the topmetal2 pad on r2's top end down over r2, along the bottom of the timing cell over
# a vss shield of metal5, and down onto the inverting inputs and the threshold copy of the mirror
vth_x, vth_y = xy(timing.pin("vth"))
VC_BUS_Y = timing.pin("vc1")[2] + 2.75
VTH_RUN = TIMING_BOTTOM + 3.5
VTH_DROP = vth_x + 1.67
SHIELD = (CORE + 0.2, BAND_TOP - 1.5, MIRROR_X + 31.0, VC_BUS_Y - 0.6)
line(TM2, VTH_DROP, vth_y + 1.0, VTH_DROP, VTH_RUN)
ithr_x = mirror.pin("ithr")[1]
stack(ithr_x, VTH_RUN, 2, 7)

# each comparator takes vth on the lower end of its inn line, through a metal3 jog to the outer end
drops = []
for comparator, outward in ((cmpa, -1.0), (cmpb, 1.0)):
    inn_x, low_y = comparator.at(3.55, 6.62)
    drop_x = inn_x + outward * 5.14
    cut(2, inn_x, low_y)
    line(3, inn_x, low_y, drop_x, low_y)
    stack(drop_x, low_y, 3, 7)
    line(TM2, drop_x, low_y, drop_x, VTH_RUN)
    drops.append(drop_x)
line(TM2, drops[0], VTH_RUN, ithr_x, VTH_RUN)

# vc1 and vc2: topmetal1 straight down from the buses at the bottom of the timing cell onto the
# non-inverting inputs, over the same shield
for comparator in (cmpa, cmpb):
    inp_x, inp_y = comparator.at(6.5, 7.32)
    stack(inp_x, inp_y, 2, 6)
    line(TM1, inp_x, inp_y, inp_x, VC_BUS_Y)

# the shield under all three, tied to the vss of the timing cell on its two metal2 lines
metal(5, SHIELD[0], SHIELD[1], SHIELD[2], SHIELD[3])
for x in (1.0, 54.38):
    stack(TIMING_X + x, VTH_RUN + 1.0, 2, 5)

# ichg: from the charging node of the steering switches to the mirror's copy on metal4
ICHG_Y = TIMING_BOTTOM + 0.6
ichg_x = timing.pin("ichg")[1]
mirror_ichg_x = mirror.pin("ichg")[1]
stack(ichg_x, ICHG_Y, 2, 4)
line(4, ichg_x, ICHG_Y, mirror_ichg_x, ICHG_Y)
stack(mirror_ichg_x, ICHG_Y, 2, 4)

# ibias1 and ibias2: from the tops of the mirror's sink lines along the gap over the comparators,
# on metal4, down onto each comparator's tail reference
IBIAS_Y = {"ibias1": BAND_TOP + 0.7, "ibias2": BAND_TOP + 1.3}
for net, comparator in (("ibias1", cmpa), ("ibias2", cmpb)):
    bus_x = mirror.pin(net)[1]
    target_x, target_y = xy(comparator.pin("ibias"))
    y = IBIAS_Y[net]
    line(4, bus_x, y, target_x, y)
    cut(3, target_x, y)
    line(3, target_x, y, target_x, target_y)
    cut(3, bus_x, y)
bus_top = {"ibias1": mirror.at(-0.75, -11.4)[1], "ibias2": mirror.at(-2.25, -15.0)[1]}
for net in ("ibias1", "ibias2"):
    bus_x = mirror.pin(net)[1]
    cut(2, bus_x, bus_top[net])

# bias cell outputs: each riser of en, bias_ok, ibias1 and ibias2 is taken up to metal4 at its own
# height in the cell, clear of the straps, and runs down the cell to a jog over the mirror
BIAS_EXIT = {"en": 10.0, "ibias1": 10.6, "ibias2": 12.2, "bias_ok": 13.0}
JOG_Y = {"ibias1": MIRROR_Y + 28.8, "ibias2": MIRROR_Y + 30.8, "bias_ok": MIRROR_Y + 32.8}
GAP_X = COLUMN_X - 0.75
exits = {}
for net, exit_y in BIAS_EXIT.items():
    riser_x = bias.local[net][1]
    top_y = bias.local[net][2]
    # the riser grows up to the exit, as wide as the cell's own
    a = bias.at(riser_x - 0.13, top_y - 0.2)
    b = bias.at(riser_x + 0.13, max(top_y + 0.2, exit_y + 0.15))
    metal(3, a[0], a[1], b[0], b[1])
    exits[net] = bias.at(riser_x, exit_y)
    cut(3, *exits[net])
for net in ("ibias1", "ibias2", "bias_ok"):
    x, y = exits[net]
    target_x = GAP_X if net == "bias_ok" else mirror.pin(net)[1]
    path(4, (x, y), (x, JOG_Y[net]), (target_x, JOG_Y[net]))
    cut(3, target_x, JOG_Y[net])
line(3, mirror.pin("ibias1")[1], JOG_Y["ibias1"], mirror.pin("ibias1")[1], IBIAS_Y["ibias1"])
line(3, mirror.pin("ibias2")[1], JOG_Y["ibias2"], mirror.pin("ibias2")[1], bus_top["ibias2"])

# bias_ok down the gap beside the timing cell and along the gap over the comparators to the latch
BIAS_OK_Y = BAND_TOP + 0.4
line(3, GAP_X, JOG_Y["bias_ok"], GAP_X, BIAS_OK_Y)
cut(2, GAP_X, BIAS_OK_Y)

# run: from the end of the row on metal4, under the ends of the mirror's lines, where it crosses no
# vth, and up the right side of the mirror into the bias cell
RUN_TURN_X = ROW_END + 0.7
RUN_LOW_Y = CORE - 0.5
RUN_SIDE_X = BIAS_X
RUN_JOG_Y = MIRROR_Y + 35.7
run_y = TRACK_Y[TRACK["run"]]
cut(3, RUN_TURN_X, run_y)
path(4, (RUN_TURN_X, run_y), (RUN_TURN_X, RUN_LOW_Y), (RUN_SIDE_X, RUN_LOW_Y), (RUN_SIDE_X, RUN_JOG_Y),
     (exits["en"][0], RUN_JOG_Y), exits["en"])

# vbp: from the top of its riser in the bias cell to the top of the mirror's gate line
vbp_top = xy(bias.pin("vbp"))
mirror_vbp = xy(mirror.pin("vbp"))
VBP_JOG_Y = MIRROR_Y + 35.4
cut(3, *vbp_top)
path(4, vbp_top, (vbp_top[0], VBP_JOG_Y), (mirror_vbp[0], VBP_JOG_Y))
cut(3, mirror_vbp[0], VBP_JOG_Y)
line(3, mirror_vbp[0], VBP_JOG_Y, mirror_vbp[0], mirror_vbp[1])
cut(2, *mirror_vbp)

# trim bits: a staircase on metal2 from the bottom of the timing cell to the left edge
TRIM_Y = [TIMING_BOTTOM - 0.8 - 0.6 * bit for bit in range(5)]
for bit in range(5):
    x, y = xy(timing.pin(f"trim{bit}"))
    path(2, (x, y), (x, TRIM_Y[bit]), (0.15, TRIM_Y[bit]))
    port(f"trim{bit}", 2, 0.0, TRIM_Y[bit] - 0.1, 0.4, TRIM_Y[bit] + 0.1)
window(-1.0, TRIM_Y[4] - 0.5, CORE, TRIM_Y[0] + 0.5)

# latch: r and s on metal4 from the comparator outputs, the latch's own outputs up to the timing cell
# and down to the logic row on metal3, bias_ok along the gap on metal2

# q is reached at the far end of its line, clear of the clock output beside its label
LATCH_ACCESS = {"q": 20.6}


def latch_pin(name):
    level, x, y = latch.local[name]
    return latch.at(LATCH_ACCESS.get(name, x), y)


R_Y = {"r": latch_pin("r")[1] - 0.08, "s": latch_pin("s")[1] - 0.55}
for net, comparator in (("r", cmpa), ("s", cmpb)):
    out_x, out_y = comparator.at(6.4, 32.9)
    pin_x, pin_y = latch_pin(net)
    cut(3, out_x, out_y)
    path(4, (out_x, out_y), (out_x, R_Y[net]), (pin_x, R_Y[net]))
    cut(3, pin_x, R_Y[net])
    cut(2, pin_x, pin_y)
    metal(3, pin_x - 0.2, min(pin_y, R_Y[net]) - 0.15, pin_x + 0.2, max(pin_y, R_Y[net]) + 0.15)

# timing outputs: metal2 from the cell's edge to a level in the gap, across, and metal3 down
LEVEL = {"qn": TIMING_BOTTOM - 2.0, "q": TIMING_BOTTOM - 3.0, "rstb": TIMING_BOTTOM - 3.0}
for net in ("qn", "q", "rstb"):
    stub_x, stub_y = xy(timing.pin(net))
    pin_x, pin_y = latch_pin(net)
    path(2, (stub_x, stub_y), (stub_x, LEVEL[net]), (pin_x, LEVEL[net]))
    cut(2, pin_x, LEVEL[net])
    line(3, pin_x, LEVEL[net], pin_x, pin_y)
    cut(2, pin_x, pin_y)
pin_x, pin_y = latch_pin("bias_ok")
line(2, GAP_X, BIAS_OK_Y, pin_x, BIAS_OK_Y)
cut(2, pin_x, BIAS_OK_Y)
line(3, pin_x, BIAS_OK_Y, pin_x, pin_y)
cut(2, pin_x, pin_y)

# latch outputs to the row: metal3 out under the latch, metal2 across the tracks
# the metal2 drops go where the row below has no pin
DROP_Y = VSS_BUS_Y + 0.6
DROP_X = {"q": ROW_X + 52.0, "rst_n": ROW_X + 69.3, "run": ROW_X + 71.6}
latch_landings = {}
for name, net in (("clk", "q"), ("rst_n", "rst_n"), ("en", "run")):
    pin_x, pin_y = latch_pin(name)
    cut(2, pin_x, pin_y)
    path(3, (pin_x, pin_y), (pin_x, DROP_Y), (DROP_X[net], DROP_Y))
    cut(2, DROP_X[net], DROP_Y)
    line(2, DROP_X[net], DROP_Y, DROP_X[net], TRACK_Y[TRACK[net]])
    cut(2, DROP_X[net], TRACK_Y[TRACK[net]])
    latch_landings[net] = DROP_X[net]

# latch supplies: vss down to the line under the band, vdd up from the ring on metal5
vss_x, vss_y = latch_pin("vss")
stack(vss_x, vss_y, 1, 4)
line(4, vss_x, vss_y, vss_x, VSS_BUS_Y)
vdd_x, vdd_y = latch_pin("vdd")
stack(vdd_x, vdd_y, 1, 5)
line(5, vdd_x, VDD_RING + RING_WIDTH / 2, vdd_x, vdd_y)
cut(4, vdd_x, VDD_RING + RING_WIDTH / 2)

# logic row nets; en, clk and ready run on to the left edge
for net in sorted(row_pins):
    landings = []
    if net in ("en", "clk", "ready"):
        landings = [0.15]
    elif net == "run":
        landings = [RUN_TURN_X, latch_landings[net]]
    elif net in latch_landings:
        landings = [latch_landings[net]]
    y = row_net(net, landings)
    if net in ("en", "clk", "ready"):
        port(net, 3, 0.0, y - 0.1, 0.4, y + 0.1)
window(-1.0, TRACK_Y[0] - 0.45, CORE, TRACK_Y[3] + 0.1)

# supplies of the band: a vss line on metal4 under the comparators and the latch, fed from the ring
# beside the row, and vdd down from the ring on metal5
VSS_FEED_X = ROW_END + 4.5
line(4, CMPA_X, VSS_BUS_Y, VSS_FEED_X, VSS_BUS_Y, 0.3)
cut(3, VSS_FEED_X, VSS_BUS_Y)
line(3, VSS_FEED_X, VSS_BUS_Y, VSS_FEED_X, RING_WIDTH / 2)
window(VSS_FEED_X - 0.5, VSS_RING, VSS_FEED_X + 0.5, VDD_RING + RING_WIDTH + 0.1, ("vdd",))
for comparator in (cmpa, cmpb):
    x, y = comparator.at(0.5, 14.8)
    line(4, x, VSS_BUS_Y, x, y)
    cut(3, x, y)
    vdd_x, vdd_y = comparator.at(1.45, 44.85)
    line(5, vdd_x, VDD_RING + RING_WIDTH / 2, vdd_x, vdd_y)
    cut(4, vdd_x, VDD_RING + RING_WIDTH / 2)
    stack(vdd_x, vdd_y, 1, 5)

# the row's vss rail, from the outer loop on metal2 inside three flip-flops
x = ROW_X
for name in ROW:
    cell = ready_cells[name][0]
    if name in ("xen_synced", "xcount_1", "xsync_1"):
        line(2, x + 4.5, RING_WIDTH / 2, x + 4.5, ROW_VSS)
        cut(1, x + 4.5, ROW_VSS)
        window(x + 4.0, VSS_RING, x + 5.0, VDD_RING + RING_WIDTH + 0.1, ("vdd",))
    x += kit_width[cell]

# the timing cell's vdd stub goes to the inner loop; its vss reaches the mirror's through the shield
vdd_stub = xy(timing.pin("vdd"))
line(2, vdd_stub[0], vdd_stub[1], VDD_RING + RING_WIDTH / 2, vdd_stub[1])
mirror_vss_x = mirror.pin("vss")[1]
stack(mirror_vss_x, VTH_RUN + 1.0, 2, 5)
line(2, mirror_vss_x, mirror.pin("vss")[2], mirror_vss_x, RING_WIDTH / 2, 0.4)
window(mirror_vss_x - 0.6, VSS_RING, mirror_vss_x + 0.6, VDD_RING + RING_WIDTH + 0.1, ("vdd",))

# bias cell supplies up to the top ring, the mirror's vdd from the bias cell's
bias_vdd = xy(bias.pin("vdd"))
bias_vss = xy(bias.pin("vss"))
cut(3, *bias_vdd)
cut(3, *bias_vss)
line(4, bias_vdd[0], bias_vdd[1], bias_vdd[0], MACRO_HEIGHT - VDD_RING - RING_WIDTH / 2)
VSS_TURN_Y = MACRO_HEIGHT - VDD_RING - RING_WIDTH - 0.6
line(4, bias_vss[0], bias_vss[1], bias_vss[0], VSS_TURN_Y)
cut(3, bias_vss[0], VSS_TURN_Y)
line(3, bias_vss[0], VSS_TURN_Y, bias_vss[0], MACRO_HEIGHT - RING_WIDTH / 2)
window(bias_vss[0] - 0.5, MACRO_HEIGHT - VDD_RING - RING_WIDTH - 0.1, bias_vss[0] + 0.5, MACRO_HEIGHT, ("vdd",))
mirror_vdd = xy(mirror.pin("vdd"))
VDD_JOG_Y = MIRROR_Y + 36.1
path(4, bias_vdd, (bias_vdd[0], VDD_JOG_Y), (mirror_vdd[0], VDD_JOG_Y))
cut(3, mirror_vdd[0], VDD_JOG_Y)
line(3, mirror_vdd[0], VDD_JOG_Y, mirror_vdd[0], mirror_vdd[1] - 0.2)
cut(2, mirror_vdd[0], mirror_vdd[1] - 0.2)

# supply pins: wide straps on metal3 at the bottom edge, vdd through a gap in the vss loop
SUPPLY_X = ROW_END + 9.0
metal(3, SUPPLY_X, 0.0, SUPPLY_X + 8.0, RING_WIDTH)
port("vss", 3, SUPPLY_X, 0.0, SUPPLY_X + 8.0, RING_WIDTH)
metal(3, SUPPLY_X + 11.0, 0.0, SUPPLY_X + 19.0, VDD_RING + RING_WIDTH)
port("vdd", 3, SUPPLY_X + 11.0, 0.0, SUPPLY_X + 19.0, VDD_RING + RING_WIDTH)
window(SUPPLY_X + 10.4, -1.0, SUPPLY_X + 19.6, RING_WIDTH + 0.1, ("vss",))

# ring: two loops of metal1 to metal4 joined by vias, a substrate tie under the vss loop
for net, offset in (("vss", VSS_RING), ("vdd", VDD_RING)):
    outer = pya.DBox(offset, offset, MACRO_WIDTH - offset, MACRO_HEIGHT - offset)
    frame = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(outer.enlarged(-RING_WIDTH, -RING_WIDTH).to_itype(layout.dbu))
    gaps = pya.Region()
    for area, nets in windows:
        if net in nets:
            gaps.insert(area.to_itype(layout.dbu))
    for level in (1, 2, 3, 4):
        shape = frame - gaps if level in (2, 3) else frame
        top.shapes(METALS[level]).insert(shape)
    centre = offset + RING_WIDTH / 2
    keep_out = gaps.sized(round(0.4 / layout.dbu))
    sites = []
    for index in range(int((MACRO_WIDTH - 2 * centre) / 1.2) + 1):
        x_site = centre + 0.6 + index * 1.2
        if x_site < MACRO_WIDTH - centre - 0.3:
            sites += [(x_site, centre), (x_site, MACRO_HEIGHT - centre)]
    for index in range(int((MACRO_HEIGHT - 2 * centre) / 1.2) + 1):
        y_site = centre + 0.6 + index * 1.2
        if y_site < MACRO_HEIGHT - centre - 0.3:
            sites += [(centre, y_site), (MACRO_WIDTH - centre, y_site)]
    for x_site, y_site in sites:
        point = pya.DPoint(x_site, y_site).to_itype(layout.dbu)
        if not keep_out.interacting(pya.Region(pya.Box(point, point).enlarged(1, 1))).is_empty():
            continue
        for level in (1, 2, 3):
            cut(level, x_site, y_site)

ties = [(0.2, 0.2, MACRO_WIDTH - 0.4, 0.8), (0.2, MACRO_HEIGHT - 1.0, MACRO_WIDTH - 0.4, 0.8)]
for x_tie, y_tie, w_tie, l_tie in ties:
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": f"{w_tie:.3f}u", "l": f"{l_tie:.3f}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x_tie), snap(y_tie))))
for x_tie in (0.2, MACRO_WIDTH - 1.0):
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": "0.8u", "l": f"{MACRO_HEIGHT - 2.8:.3f}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x_tie), 1.4)))

layout.write(output)
size = top.dbbox()
print(f"{output}: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
