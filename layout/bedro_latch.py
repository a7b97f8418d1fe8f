import sys

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bedro_latch")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


ACTIV = layer(1)
GATPOLY = layer(5)
CONT = layer(6)
METAL1 = layer(8)
METAL1_PIN = layer(8, 2)
METAL1_TEXT = layer(8, 25)
METAL2 = layer(10)
METAL2_PIN = layer(10, 2)
METAL2_TEXT = layer(10, 25)
VIA1 = layer(19)
NWELL = layer(31)


def snap(value):
    return round(value / 0.005) * 0.005


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def cut(target, x, y, size):
    box(target, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


pcells = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def shapes(cell, target):
    return [shape.dbox for shape in cell.shapes(target).each() if shape.is_box() or shape.is_polygon()]


# text on the pin layer for Magic and on the text layer for the kit's KLayout LVS
def port(name, metal, x1, y1, x2, y2):
    pin, text = (METAL1_PIN, METAL1_TEXT) if metal == 1 else (METAL2_PIN, METAL2_TEXT)
    box(pin, x1, y1, x2, y2)
    centre = pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    top.shapes(text).insert(pya.DText(name, centre))
    top.shapes(pin).insert(pya.DText(name, centre))


Y_NMOS = 1.5       # bottom of every nmos active
Y_PMOS = 4.3       # bottom of every pmos active
Y_NTAP = 5.5
GAP = 0.3          # active to active between columns
HALF = 0.13        # half a Metal2 track
VSS_TOP = 0.69
VDD_BOTTOM = Y_NTAP + 0.09

# Metal2 tracks: four in the channel between the rows, and one over the pmos row that only the
# pull-down gates and the output lines reach
TRACK_Y = {1: 2.3, 2: 2.8, 3: 3.3, 4: 3.8, 5: 4.45}
BRIDGE = 5
TRACK = {"latch_q": 1, "s": 1, "q": 1, "bias_ok": 1,
         "latch_qb": 2, "r": 2, "rst_n": 2, "en": 2, "clk": 2, "qn": 2,
         "buffer_n": 3, "rstb": 3,
         "reset": 4}


class Mos:
    """One PCell, placed so that its gate's left edge lies at gate_x; left and right are its strips' nets."""

    def __init__(self, kind, width, length, gate_x, y, left, right):
        cell = pcell(kind, {"model": f"sg13_lv_{kind}", "w": f"{width}u", "l": f"{length}u", "ng": "1"})
        gate = shapes(cell, GATPOLY)[0]
        origin = snap(gate_x - gate.left)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(origin, y))))
        strips = sorted({(b.left, b.bottom, b.right, b.top) for b in shapes(cell, METAL1)})
        self.strips = [pya.DBox(x1 + origin, y1 + y, x2 + origin, y2 + y) for x1, y1, x2, y2 in strips]
        self.right = max(b.right for b in shapes(cell, ACTIV)) + origin
        self.gate = gate.moved(pya.DVector(origin, y))
        self.nets = [left, right]

    def strip(self, side):
        return self.strips[0 if side == "left" else -1]

    def net(self, side):
        return self.nets[0 if side == "left" else 1]


class Column:
    """An nmos under a pmos on one gate, or a stack of two nmos alone. The gate contact sits left or
    right of the gate or in its middle on the track of its net, across a stack's two gates on the
    track over the pmos row (bridge), or below the nmos on vss (tie)."""

    def __init__(self, gate, length, nmos, pmos=None, pad="left", stack=1):
        self.net, self.length, self.nmos_spec, self.pmos_spec = gate, length, nmos, pmos
        self.pad, self.stack = pad, stack


def inverter(input_net, output, nmos_width, pmos_width):
    return Column(input_net, 0.13, (nmos_width, "vss", output), (pmos_width, "vdd", output))


# the r gate and the s gate mirrored about the middle, the reset logic left of them, the drivers right
COLUMNS = [
    Column("en", 0.13, (0.3, "reset", "nand_mid"), (0.3, "reset", "vdd"), pad="right"),          # Mnand_en, Mpand_en
    Column("bias_ok", 0.13, (0.3, "nand_mid", "vss"), (0.3, "vdd", "reset")),                    # Mnand_ok, Mpand_ok
    inverter("reset", "rst_n", 0.15, 0.3),                                                       # Mnrst, Mprst
    inverter("rst_n", "rstb", 0.3, 0.6),                                                         # Mnrstb, Mprstb
    Column("reset", 0.13, (0.15, "r", "rdown_mid", "vss"), pad="bridge", stack=2),               # Mrdown1, Mrdown2
    Column("r", 1.0, (0.15, "latch_q", "vss"), (0.15, "latch_q", "stack_a2"), pad="middle"),     # Mna_in, Mpa_in
    Column("latch_qb", 0.13, (0.15, "vss", "latch_q"), (0.3, "stack_a2", "stack_a1")),           # Mna_fb, Mpa_fb
    Column("reset", 0.13, (0.15, "latch_q", "vss"), (0.3, "stack_a1", "vdd"), pad="right"),      # Mna_rst, Mpa_rst
    inverter("latch_q", "buffer_n", 0.15, 0.3),                                                  # Mnbuf, Mpbuf
    Column("latch_qb", 0.13, (0.15, "load_n", "vss"), (0.3, "load_n", "vdd"), pad="right"),      # Mnload, Mpload
    Column("vss", 0.13, (0.15, "vss", "latch_qb"), (0.3, "vdd", "stack_b1"), pad="tie"),         # Mnb_match, Mpb_match
    Column("latch_q", 0.13, (0.15, "latch_qb", "vss"), (0.3, "stack_b1", "stack_b2"), pad="right"),  # Mnb_fb, Mpb_fb
    Column("s", 1.0, (0.15, "vss", "latch_qb"), (0.15, "stack_b2", "latch_qb"), pad="middle"),   # Mnb_in, Mpb_in
    Column("reset", 0.13, (0.15, "vss", "sdown_mid", "s"), pad="bridge", stack=2),               # Msdown2, Msdown1
    inverter("buffer_n", "q", 0.3, 0.6),                                                         # Mnq, Mpq
    inverter("buffer_n", "clk", 0.3, 0.6),                                                       # Mnclk, Mpclk
    inverter("q", "qn", 0.3, 0.6),                                                               # Mnqn, Mpqn
]

# devices, left to right, each gate 0.37 right of its column's edge (the largest offset in the PCells)
x = 0.6
for column in COLUMNS:
    column.gate_x = x + 0.37
    width, *nets = column.nmos_spec
    column.nmos = [Mos("nmos", width, column.length, column.gate_x + index * 0.57, Y_NMOS, nets[index], nets[index + 1])
                   for index in range(column.stack)]
    column.pmos = None
    if column.pmos_spec:
        width, *nets = column.pmos_spec
        column.pmos = Mos("pmos", width, column.length, column.gate_x, Y_PMOS, *nets)
    x = max(device.right for device in column.nmos + [column.pmos] if device) + GAP
WIDTH = x - GAP + 0.6

# ties along both edges; the well's edges are the ntap's own, so the nBuLay that it draws keeps
# straight edges (NBL.b)
for name, y in (("ptap1", 0.0), ("ntap1", Y_NTAP)):
    cell = pcell(name, {"w": f"{WIDTH - 0.4:.3f}u", "l": "0.78u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(0.2, y))))
box(NWELL, -0.04, Y_PMOS - 0.31, WIDTH + 0.04, Y_NTAP + 1.02)

# pins on the tracks: (net, x, track), where a track of None is every track of the net
pins = []


def contact(x, y):
    cut(CONT, x, y, 0.16)
    box(METAL1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def gate_pad(column, y):
    """Poly tab beside, inside or across the gates at height y, with a contact; returns its x."""
    left, right = column.gate_x, column.nmos[-1].gate.right
    if column.pad in ("middle", "bridge"):
        x = (left + right) / 2
        box(GATPOLY, left, y - 0.15, right, y + 0.15)
    elif column.pad in ("left", "tie"):
        x = left - 0.12
        box(GATPOLY, x - 0.15, y - 0.15, right, y + 0.15)
    else:
        x = right + 0.12
        box(GATPOLY, left, y - 0.15, x + 0.15, y + 0.15)
    contact(x, y)
    return x


def metal1(x1, y1, x2, y2):
    box(METAL1, x1, y1, x2, y2)


for column in COLUMNS:
    # gates, joined up through the channel; the tie column's gate also runs down to vss
    for device in column.nmos:
        top_y = column.pmos.gate.bottom + 0.05 if column.pmos else TRACK_Y[BRIDGE] + 0.15
        box(GATPOLY, device.gate.left, device.gate.top - 0.05, device.gate.right, top_y)
    if column.pad == "tie":
        gate = column.nmos[0].gate
        box(GATPOLY, gate.left, Y_NMOS - 0.6, gate.right, gate.bottom + 0.05)
        gate_pad(column, Y_NMOS - 0.45)
    elif column.pad == "bridge":
        pins.append((column.net, gate_pad(column, TRACK_Y[BRIDGE]), BRIDGE))
    else:
        pins.append((column.net, gate_pad(column, TRACK_Y[TRACK[column.net]]), TRACK[column.net]))

    # nmos strips: to vss, or up to a track
    for device in column.nmos:
        for side in ("left", "right"):
            strip, net = device.strip(side), device.net(side)
            if net == "vss":
                metal1(strip.left, VSS_TOP - 0.1, strip.right, strip.top)
            elif net in ("r", "s"):
                metal1(strip.left, strip.bottom, strip.right, TRACK_Y[TRACK[net]])
                pins.append((net, strip.center().x, TRACK[net]))

    # the strip shared inside a stack is too small for Metal1's minimum area alone
    if column.stack == 2:
        middle = column.nmos[0].strip("right")
        metal1(middle.left, middle.bottom - 0.35, middle.right, middle.top)

    # pmos strips: to vdd, down to the nmos strip of the same net, or down to a track
    if column.pmos:
        for side in ("left", "right"):
            strip, net = column.pmos.strip(side), column.pmos.net(side)
            below = column.nmos[0] if side == "left" else column.nmos[-1]
            lower = below.strip(side)
            if net == "vdd":
                metal1(strip.left, strip.bottom, strip.right, VDD_BOTTOM + 0.1)
            elif net == below.net(side):
                x1, x2 = min(strip.left, lower.left), max(strip.right, lower.right)
                metal1(x1, lower.bottom, x2, strip.top)
                pins.append((net, (x1 + x2) / 2, None))
            elif net in TRACK:
                metal1(strip.left, TRACK_Y[TRACK[net]], strip.right, strip.top)
                pins.append((net, strip.center().x, TRACK[net]))

# jumpers between neighbours that share a net in a row, the nmos ones with a stub up to their track
for left, right in zip(COLUMNS, COLUMNS[1:]):
    for a, b in ((left.nmos[-1], right.nmos[0]), (left.pmos, right.pmos)):
        if not a or not b or a.net("right") != b.net("left") or a.net("right") in ("vss", "vdd"):
            continue
        strip_a, strip_b = a.strip("right"), b.strip("left")
        y1, y2 = max(strip_a.bottom, strip_b.bottom), min(strip_a.top, strip_b.top)
        metal1(strip_a.left, y1, strip_b.right, y2)
        net = a.net("right")
        if net in TRACK:
            middle = (strip_a.right + strip_b.left) / 2
            metal1(middle - 0.08, y1, middle + 0.08, TRACK_Y[TRACK[net]])
            pins.append((net, middle, TRACK[net]))

# vias, an output line taking one on every track that its net uses
tracks_of = {net: {track} for net, track in TRACK.items()}
for net, x, track in pins:
    if track:
        tracks_of[net].add(track)
spans = {}
for net, x, track in pins:
    for each in [track] if track else sorted(tracks_of.get(net, [])):
        y = TRACK_Y[each]
        metal1(x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        cut(VIA1, x, y, 0.19)
        spans.setdefault((net, each), []).append(x)

# Metal2 tracks
segments = {}
for (net, track), xs in spans.items():
    x1, x2 = min(xs) - 0.15, max(xs) + 0.15
    if x2 - x1 < 0.6:
        x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
    y = TRACK_Y[track]
    box(METAL2, x1, y - HALF, x2, y + HALF)
    segments[net, track] = (x1, x2)
for (net, track), (x1, x2) in segments.items():
    for (other, other_track), (u1, u2) in segments.items():
        # klayout exits 0 on SystemExit with a message, so print it and exit with a code
        if other != net and other_track == track and u1 < x2 + 0.21 and x1 < u2 + 0.21:
            print(f"bedro_latch.py: {net} and {other} meet on track {track}", file=sys.stderr)
            sys.exit(1)

# ports
for net in ("r", "s", "en", "bias_ok", "q", "qn", "rstb", "clk", "rst_n"):
    x1, x2 = segments[net, TRACK[net]]
    y = TRACK_Y[TRACK[net]]
    port(net, 2, x1, y - HALF, x2, y + HALF)
port("vss", 1, 0.43, 0.09, WIDTH - 0.43, VSS_TOP)
port("vdd", 1, 0.43, VDD_BOTTOM, WIDTH - 0.43, Y_NTAP + 0.69)

layout.write(output)
print(f"{output}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
