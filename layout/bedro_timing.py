import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bedro_timing")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


GATPOLY = layer(5)
CONT = layer(6)
NWELL = layer(31)
METALS = {1: layer(8), 2: layer(10), 3: layer(30), 4: layer(50), 5: layer(67), 6: layer(126), 7: layer(134)}
VIAS = {1: layer(19), 2: layer(29), 3: layer(49), 4: layer(66), 5: layer(125), 6: layer(133)}
PINS = {1: (layer(8, 2), layer(8, 25)), 2: (layer(10, 2), layer(10, 25))}
TM1, TM2 = 6, 7


def snap(value):
    return round(value / 0.005) * 0.005


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def metal(level, x1, y1, x2, y2):
    box(METALS[level], x1, y1, x2, y2)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


# via from level to level + 1 with its landing pads; the top vias need larger pads
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
PAD = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 0.62, 6: 2.0, 7: 2.0}


def pad_for(level, upper):
    if level == TM1:
        return 2.0 if upper else 1.7
    return PAD[level]


def via(x, y, level):
    half = VIA_SIZE[level] / 2
    box(VIAS[level], x - half, y - half, x + half, y + half)
    for metal_level, upper in ((level, True), (level + 1, False)):
        size = pad_for(metal_level, upper) / 2
        metal(metal_level, x - size, y - size, x + size, y + size)


def stack(x, y, low, high):
    for level in range(low, high):
        via(x, y, level)


# text on the pin layer for Magic and on the text layer for the kit's KLayout LVS
def port(name, level, x1, y1, x2, y2):
    pin, text = PINS[level]
    box(pin, x1, y1, x2, y2)
    centre = pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)
    top.shapes(text).insert(pya.DText(name, centre))
    top.shapes(pin).insert(pya.DText(name, centre))


# capacitor array: 10 columns by 16 rows of 7u x 7u plates in a ring of dummies. each row is one side, vc1 on
# rows 0-2, 9-11, 13 and 14 and vc2 on the rest: both sides have the same centroid, one edge row each and only
# five boundaries between them
PITCH = 8.5
COLUMNS = 10
ROWS = 16
UNIT = {"w": "7u", "l": "7u"}
VC1_ROWS = (0, 1, 2, 9, 10, 11, 13, 14)

# trim plates are turned: the bottom plate sits on the ramp and the switch hangs on the top plate, which its
# own bottom plate shields from the substrate. each bit of a side is one group at the row end next to a
# channel, vc1 on the left and vc2 on the right, and the rows were picked so that both sides see the same
# number of edges between trim and fixed bottom plates and no bit of one side borders the other side's trim
TRIM_ROWS = {"vc1": {1: 0, 9: 4, 10: 4, 11: 3, 13: 2, 14: 1}, "vc2": {3: 4, 4: 4, 5: 3, 7: 2, 8: 1, 12: 0}}
GROUP = {4: 8, 3: 8, 2: 4, 1: 2, 0: 1}

# the channel between the side dummies and the array carries the switches and the top plate drops; it must
# leave room for a topmetal1 pad 1.64 um from the plates' own topmetal1
CHANNEL = 3.1

# spare plates at both ends of the edge rows, tied to vss like the ring
SPARE = [(column, row) for row in (0, ROWS - 1) for column in (0, 1, COLUMNS - 2, COLUMNS - 1)]


def side(row):
    return "vc1" if row in VC1_ROWS else "vc2"


def trim_bit(column, row):
    if not 0 <= row < ROWS or not 0 <= column < COLUMNS:
        return None
    rows = TRIM_ROWS[side(row)]
    if row not in rows:
        return None
    bit = rows[row]
    width = GROUP[bit]
    inside = column < width if side(row) == "vc1" else column >= COLUMNS - width
    return bit if inside else None


def dummy(column, row):
    return column < 0 or column >= COLUMNS or row < 0 or row >= ROWS


# bottom plate net: vss under fixed plates and dummies, the ramp under trim plates
def bottom(column, row):
    if dummy(column, row) or trim_bit(column, row) is None:
        return "vss"
    return side(row)


def plate_x(column):
    if column < 0:
        return -PITCH - CHANNEL
    if column >= COLUMNS:
        return COLUMNS * PITCH + CHANNEL
    return column * PITCH


def centre(column, row):
    return plate_x(column) + 3.5, row * PITCH + 3.5


PLATES = [(column, row) for column in range(-1, COLUMNS + 1) for row in range(-1, ROWS + 1)]
for column, row in PLATES:
    place("cmim", UNIT, plate_x(column), row * PITCH)

# bottom plates bridged on metal5 to their like, narrow enough to stay below the wide-metal width
for column, row in PLATES:
    net = bottom(column, row)
    x, y = centre(column, row)
    right = centre(column + 1, row)[0]
    if (column + 1, row) in PLATES and bottom(column + 1, row) == net:
        metal(5, x + 3.6, y - 1.0, right - 3.6, y + 1.0)
    if net == "vss" and (column, row + 1) in PLATES and bottom(column, row + 1) == "vss":
        metal(5, x - 1.0, y + 3.6, x + 1.0, y + PITCH - 3.6)

# top plates: topmetal1 can't leave a plate (MIM.e), so every top plate goes up to topmetal2, a fixed plate to
# its row's strap above the centre, a trim plate to its group's strap below the centre and a dummy to a vss
# link. the top row of dummies is tied above its centre so that the last vc2 row sees as much vss as the
# first vc1 row
STRAP = 2.125
LEFT_EDGE = plate_x(-1)
RIGHT_EDGE = plate_x(COLUMNS) + 7.0
MIDDLE = (LEFT_EDGE + RIGHT_EDGE) / 2
BUS = {"vc1": LEFT_EDGE - 2.6, "vc2": 2 * MIDDLE - LEFT_EDGE + 2.6}
VSS_LINE = {"vc1": LEFT_EDGE - 6.8, "vc2": 2 * MIDDLE - LEFT_EDGE + 6.8}
DROP = {"vc1": -CHANNEL / 2 - 0.75, "vc2": 2 * MIDDLE + CHANNEL / 2 + 0.75}
BOTTOM_STRAP_Y = centre(0, -1)[1] - STRAP
TOP_STRAP_Y = centre(0, ROWS)[1] + STRAP
BUS_TOP = centre(0, ROWS - 1)[1] + STRAP + 0.95
RUN_Y = -11.2


def tv2(x, y):
    box(VIAS[6], x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def tm1_pad(x, y):
    metal(TM1, x - 1.0, y - 1.0, x + 1.0, y + 1.0)


for row in range(ROWS):
    net = side(row)
    y = centre(0, row)[1] + STRAP
    for column in range(COLUMNS):
        if trim_bit(column, row) is None and (column, row) not in SPARE:
            tv2(centre(column, row)[0], y)
    tv2(BUS[net], y)
    if net == "vc1":
        metal(TM2, BUS[net] - 0.95, y - 1.0, centre(COLUMNS - 1, row)[0] + 0.95, y + 1.0)
    else:
        metal(TM2, centre(0, row)[0] - 0.95, y - 1.0, BUS[net] + 0.95, y + 1.0)

    # the side dummies, each by a link of its own to the vss line beside it
    y = centre(0, row)[1] - STRAP
    left, right = centre(-1, row)[0], centre(COLUMNS, row)[0]
    if row in (0, ROWS - 1):
        left, right = centre(1, row)[0], centre(COLUMNS - 2, row)[0]
        for column in (0, 1, -1, COLUMNS - 2, COLUMNS - 1, COLUMNS):
            tv2(centre(column, row)[0], y)
    else:
        tv2(left, y)
        tv2(right, y)
    metal(TM2, VSS_LINE["vc1"] - 1.2, y - 1.0, left + 0.95, y + 1.0)
    metal(TM2, right - 0.95, y - 1.0, VSS_LINE["vc2"] + 1.2, y + 1.0)

for y in (BOTTOM_STRAP_Y, TOP_STRAP_Y):
    for column in range(-1, COLUMNS + 1):
        tv2(centre(column, 0)[0], y)
    metal(TM2, VSS_LINE["vc1"] - 1.2, y - 1.0, VSS_LINE["vc2"] + 1.2, y + 1.0)

for net in ("vc1", "vc2"):
    x = VSS_LINE[net]
    metal(TM2, x - 1.2, BOTTOM_STRAP_Y - 1.0, x + 1.2, TOP_STRAP_Y + 1.0)
    # vss lines down to the bottom plates beside the ring
    tv2(x, BOTTOM_STRAP_Y)
    metal(TM1, x - 1.2, BOTTOM_STRAP_Y - 1.2, x + 1.2, BOTTOM_STRAP_Y + 1.2)
    via(x, BOTTOM_STRAP_Y, 5)
    outward = -1.0 if net == "vc1" else 1.0
    edge = (LEFT_EDGE - 0.1) if net == "vc1" else (RIGHT_EDGE + 0.1)
    metal(5, x + 1.2 * outward, BOTTOM_STRAP_Y - 1.0, edge, BOTTOM_STRAP_Y + 1.0)

# vc1 and vc2 buses on topmetal1, down the sides and along the bottom to the switches below the middle
STEER = {"vc1": MIDDLE - 4.0, "vc2": MIDDLE + 4.0}
for net in ("vc1", "vc2"):
    x = BUS[net]
    metal(TM1, x - 1.2, RUN_Y - 1.2, x + 1.2, BUS_TOP)
    metal(TM1, x, RUN_Y - 1.2, STEER[net] + (1.2 if net == "vc1" else -1.2), RUN_Y + 1.2)
    stack(STEER[net], RUN_Y, 2, 6)

# trim switches in the channels, mirrored on the right. x offsets below are for the left channel and flip
# their sign on the right
SWITCH = {"model": "sg13_lv_nmos", "w": "0.3u", "l": "0.13u", "ng": "1"}

# every nmos switch is two devices in series on one shared strip, against the off leak at ff and 70 C. the
# shared strip needs metal1 of its own, because the pcell's alone is below the minimum area
STACK_PITCH = 0.51


def mirrored_box(target, origin, sign, a, b, y1, y2):
    box(target, origin + sign * a, y1, origin + sign * b, y2)


def channel_switch(net, y):
    sign = 1.0 if net == "vc1" else -1.0
    drain_x = DROP[net]
    origin = drain_x - sign * (0.65 + STACK_PITCH)
    low = y - 0.15
    turn = pya.DTrans.R0 if sign > 0 else pya.DTrans.M90
    for offset in (0.0, STACK_PITCH):
        cell = layout.create_cell("nmos", "SG13_dev", SWITCH)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(turn, snap(origin + sign * offset), snap(low))))
    mirrored_box(METALS[1], origin, sign, 0.58, 0.74, low - 0.14, low + 0.44)
    # both gates joined under the channel onto one pad
    mirrored_box(GATPOLY, origin, sign, 0.34, 0.47 + STACK_PITCH, low - 0.45, low - 0.18)
    mirrored_box(GATPOLY, origin, sign, 0.255, 0.555, low - 0.75, low - 0.45)
    mirrored_box(CONT, origin, sign, 0.325, 0.485, low - 0.68, low - 0.52)
    mirrored_box(METALS[1], origin, sign, 0.255, 0.555, low - 0.8, low - 0.4)
    gate_x = origin + sign * 0.405
    via(gate_x, low - 0.6, 1)
    # source out to a substrate tie and up into the dummy's bottom plate
    tie_x = origin - sign * 1.0
    mirrored_box(METALS[1], origin, sign, -2.5, 0.23, low, low + 0.3)
    stack(tie_x, low + 0.15, 1, 5)
    tap_x = origin - sign * 2.0
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, tap_x - (0.78 if sign > 0 else 0.0), low - 0.24)
    # drain up to the trim plates' strap
    stack(drain_x, y, 1, 5)
    via(drain_x, y, 5)
    tm1_pad(drain_x, y)
    tv2(drain_x, y)
    return gate_x


TRIM_LINE_Y = {bit: -12.0 - 0.7 * bit for bit in range(5)}
trim_reach = {bit: [] for bit in range(5)}
for net in ("vc1", "vc2"):
    sign = 1.0 if net == "vc1" else -1.0
    rows = sorted(TRIM_ROWS[net])
    switch_rows = {}
    for row in rows:
        switch_rows.setdefault(TRIM_ROWS[net][row], row)
    for row in rows:
        bit = TRIM_ROWS[net][row]
        width = GROUP[bit]
        cy = centre(0, row)[1]
        drop = DROP[net]

        # ramp onto the turned plates' bottom plates through the channel
        upper = cy + STRAP
        tv2(drop, upper)
        tm1_pad(drop, upper)
        via(drop, upper, 5)
        near = plate_x(0) - 0.5 if net == "vc1" else plate_x(COLUMNS - 1) + 7.5
        metal(5, drop, upper - 0.5, near, upper + 0.5)

        # the group's top plates on one strap below the centre
        lower = cy - STRAP
        columns = [column for column in range(COLUMNS) if trim_bit(column, row) is not None]
        for column in columns:
            tv2(centre(column, row)[0], lower)
        far = centre(columns[-1] if net == "vc1" else columns[0], row)[0]
        metal(TM2, min(drop, far) - 1.0, lower - 1.0, max(drop, far) + 1.0, lower + 1.0)
        if switch_rows[bit] != row:
            # second row of bit 4 joins the first on metal3 in the channel
            stack(drop, lower, 3, 5)
            via(drop, lower, 5)
            tm1_pad(drop, lower)
            tv2(drop, lower)
            first = centre(0, switch_rows[bit])[1] - STRAP
            metal(3, drop - 0.15, min(first, lower), drop + 0.15, max(first, lower))
            continue
        gate_x = channel_switch(net, lower)

        # trim line: down under the side dummies, the first switch from the bottom innermost
        order = sorted(set(TRIM_ROWS[net].values()), key=lambda b: switch_rows[b]).index(bit)
        line_x = drop - sign * (3.6 + 0.8 * order)
        gate_y = lower - 0.15 - 0.6
        metal(2, min(gate_x, line_x) - 0.15, gate_y - 0.15, max(gate_x, line_x) + 0.15, gate_y + 0.15)
        metal(2, line_x - 0.15, TRIM_LINE_Y[bit] - 0.15, line_x + 0.15, gate_y + 0.15)
        box(VIAS[2], line_x - 0.095, TRIM_LINE_Y[bit] - 0.095, line_x + 0.095, TRIM_LINE_Y[bit] + 0.095)
        trim_reach[bit].append(line_x)

# trim lines across the bottom to their pins
SWITCH_Y = -19.5
TAP_Y = SWITCH_Y - 2.2
BOTTOM_Y = SWITCH_Y - 4.0
for bit in range(5):
    y = TRIM_LINE_Y[bit]
    pin_x = 4.0 + 4.0 * bit
    metal(3, min(trim_reach[bit]) - 0.2, y - 0.15, max(trim_reach[bit]) + 0.2, y + 0.15)
    box(VIAS[2], pin_x - 0.095, y - 0.095, pin_x + 0.095, y + 0.095)
    metal(2, pin_x - 0.15, BOTTOM_Y, pin_x + 0.15, y + 0.15)
    metal(2, pin_x - 0.2, y - 0.2, pin_x + 0.2, y + 0.2)
    metal(3, pin_x - 0.2, y - 0.2, pin_x + 0.2, y + 0.2)
    port(f"trim{bit}", 2, pin_x - 0.15, BOTTOM_Y, pin_x + 0.15, BOTTOM_Y + 0.5)


def nmos(x):
    place("nmos", SWITCH, x, SWITCH_Y)
    place("nmos", SWITCH, x + STACK_PITCH, SWITCH_Y)
    metal(1, x + 0.58, SWITCH_Y - 0.14, x + 0.74, SWITCH_Y + 0.44)
    # both gates joined below the channel onto one pad
    box(GATPOLY, x + 0.34, SWITCH_Y - 0.45, x + 0.47 + STACK_PITCH, SWITCH_Y - 0.18)
    box(GATPOLY, x + 0.255, SWITCH_Y - 0.75, x + 0.555, SWITCH_Y - 0.45)
    box(CONT, x + 0.325, SWITCH_Y - 0.68, x + 0.485, SWITCH_Y - 0.52)
    metal(1, x + 0.255, SWITCH_Y - 0.8, x + 0.555, SWITCH_Y - 0.4)
    via(x + 0.405, SWITCH_Y - 0.6, 1)
    # source down to the substrate tie, drain pad with its via
    metal(1, x - 0.4, SWITCH_Y, x + 0.23, SWITCH_Y + 0.3)
    metal(1, x - 0.4, TAP_Y + 0.4, x - 0.2, SWITCH_Y + 0.3)
    drain = x + 0.65 + STACK_PITCH
    metal(1, drain - 0.15, SWITCH_Y, drain + 0.15, SWITCH_Y + 0.3)
    via(drain, SWITCH_Y + 0.15, 1)
    return x + 0.405, drain


# steering and discharge switches below the middle: MD1, MS1, N-well tie, MS2, MD2, MD3
STEER_PMOS = {"model": "sg13_lv_pmos", "w": "4u", "l": "0.5u", "ng": "1"}


def pmos(x):
    place("pmos", STEER_PMOS, x, SWITCH_Y)
    box(GATPOLY, x + 0.34, SWITCH_Y - 0.75, x + 0.84, SWITCH_Y - 0.18)
    box(CONT, x + 0.51, SWITCH_Y - 0.68, x + 0.67, SWITCH_Y - 0.52)
    metal(1, x + 0.44, SWITCH_Y - 0.8, x + 0.74, SWITCH_Y - 0.4)
    via(x + 0.59, SWITCH_Y - 0.6, 1)
    metal(1, x, SWITCH_Y + 1.8, x + 0.3, SWITCH_Y + 2.2)
    via(x + 0.15, SWITCH_Y + 2.0, 1)
    metal(1, x + 0.88, SWITCH_Y + 3.55, x + 1.18, SWITCH_Y + 3.95)
    via(x + 1.03, SWITCH_Y + 3.75, 1)
    return x + 0.59, x + 0.15, x + 1.03


DRAIN_Y = SWITCH_Y + 3.75
ms1 = STEER["vc1"] - 1.03
ms2 = STEER["vc2"] - 1.03
md1_gate, md1_drain = nmos(ms1 - 3.0)
ms1_gate, ms1_source, ms1_drain = pmos(ms1)
ms2_gate, ms2_source, ms2_drain = pmos(ms2)
md2_gate, md2_drain = nmos(ms2 + 3.0)
md3_gate, md3_drain = nmos(ms2 + 5.5)

# N-well on ichg, the bulk of both steering switches
TIE_X = (ms1 + ms2) / 2 - 0.5
place("ntap1", {"w": "1u", "l": "3u"}, TIE_X, SWITCH_Y + 0.5)
via(TIE_X + 0.5, SWITCH_Y + 2.0, 1)
box(NWELL, ms1 - 0.5, SWITCH_Y - 1.0, ms2 + 1.7, SWITCH_Y + 4.5)
metal(2, ms1_source - 0.15, SWITCH_Y + 1.85, ms2_source + 0.15, SWITCH_Y + 2.15)

# drains: each bus comes straight down onto its steering switch and branches to the discharge switches
for net, x, drains in (("vc1", ms1_drain, [md1_drain]), ("vc2", ms2_drain, [md2_drain, md3_drain])):
    metal(2, x - 0.15, DRAIN_Y, x + 0.15, RUN_Y)
    reach = [x] + drains
    metal(2, min(reach) - 0.15, DRAIN_Y - 0.15, max(reach) + 0.15, DRAIN_Y + 0.15)
    for drain in drains:
        metal(2, drain - 0.15, SWITCH_Y + 0.15, drain + 0.15, DRAIN_Y)
    port(net, 2, x - 0.15, RUN_Y - 3.0, x + 0.15, RUN_Y - 2.5)

# gates from below, away from the ramps
metal(2, md1_gate - 0.2, SWITCH_Y - 0.75, ms1_gate + 0.2, SWITCH_Y - 0.45)
metal(2, ms2_gate - 0.2, SWITCH_Y - 0.75, md2_gate + 0.2, SWITCH_Y - 0.45)
for name, x in (("qn", (md1_gate + ms1_gate) / 2), ("q", (ms2_gate + md2_gate) / 2), ("rstb", md3_gate),
                ("ichg", TIE_X + 0.5)):
    low = SWITCH_Y + 2.0 if name == "ichg" else SWITCH_Y - 0.6
    metal(2, x - 0.15, BOTTOM_Y, x + 0.15, low)
    port(name, 2, x - 0.15, BOTTOM_Y, x + 0.15, BOTTOM_Y + 0.5)

# substrate tie under both switch rows, tied up to the vss bottom plates at both ends
TAP_LEFT = -4.0
TAP_RIGHT = md3_drain + 4.0
place("ptap1", {"w": f"{snap(TAP_RIGHT - TAP_LEFT):.3f}u", "l": "0.78u"}, TAP_LEFT, TAP_Y)
for x in (TAP_LEFT + 5.0, TAP_RIGHT - 1.0):
    via(x, TAP_Y + 0.39, 1)
    metal(2, x - 0.15, TAP_Y + 0.39, x + 0.15, -PITCH - 0.3)
    stack(x, -PITCH - 0.3, 2, 5)
port("vss", 1, TAP_LEFT + 2.0, TAP_Y + 0.14, TAP_LEFT + 3.0, TAP_Y + 0.64)

# r2: 55 straight rppd pieces joined in metal1 at alternate ends, a dummy piece at each end
PIECES = 55
PIECE_PITCH = 0.68
PIECE_LENGTH = 106.665
R2_X = VSS_LINE["vc2"] + 5.2
R2_Y = -6.0
R2_TOP = R2_Y + PIECE_LENGTH
piece_x = [R2_X + index * PIECE_PITCH for index in range(PIECES + 2)]
for x in piece_x:
    place("rppd", {"w": "0.5u", "l": f"{PIECE_LENGTH}u", "b": "0"}, x, R2_Y)


def head(index, upper):
    return (R2_TOP + 0.13, R2_TOP + 0.43) if upper else (R2_Y - 0.43, R2_Y - 0.13)


for index in range(1, PIECES):
    upper = index % 2 == 0
    low, high = head(index, upper)
    metal(1, piece_x[index] + 0.02, low, piece_x[index + 1] + 0.48, high)

# dummies: both ends on vss through a metal2 line along the piece
VSS_RAIL_Y = R2_Y - 2.1
for index in (0, PIECES + 1):
    x = piece_x[index] + 0.25
    via(x, R2_TOP + 0.28, 1)
    via(x, R2_Y - 0.28, 1)
    metal(2, x - 0.15, R2_Y - 0.28, x + 0.15, R2_TOP + 0.28)
    metal(1, x - 0.23, VSS_RAIL_Y, x + 0.23, R2_Y - 0.13)
    stack(x, VSS_RAIL_Y, 1, 5)
last = piece_x[PIECES]
metal(1, last + 0.02, R2_Y - 0.43, piece_x[PIECES + 1] + 0.48, R2_Y - 0.13)
metal(5, RIGHT_EDGE, VSS_RAIL_Y - 0.5, piece_x[-1] + 0.5, VSS_RAIL_Y + 0.5)

# vth capacitor above r2, its bottom plate bridged to the dummy column
CVTH_X = R2_X + 1.2
CVTH_Y = R2_TOP + 4.5
place("cmim", {"w": "36.5u", "l": "36.5u"}, CVTH_X, CVTH_Y)
metal(5, RIGHT_EDGE, CVTH_Y + 17.25, CVTH_X, CVTH_Y + 19.25)

# vth: the first piece's top end up to the capacitor's top plate
VTH_X = piece_x[1] + 0.25
VTH_Y = R2_TOP + 1.5
metal(1, VTH_X - 0.15, R2_TOP + 0.13, VTH_X + 0.15, VTH_Y)
stack(VTH_X, VTH_Y, 1, 6)
metal(TM1, VTH_X - 1.0, VTH_Y - 1.0, VTH_X + 1.0, VTH_Y + 1.0)
tv2(VTH_X, VTH_Y)
tv2(CVTH_X + 1.4, CVTH_Y + 1.4)
metal(TM2, VTH_X - 1.0, VTH_Y - 1.0, CVTH_X + 2.4, CVTH_Y + 2.4)
metal(2, VTH_X - 0.25, VTH_Y - 0.25, VTH_X + 0.25, VTH_Y + 0.25)
port("vth", 2, VTH_X - 0.25, VTH_Y - 0.25, VTH_X + 0.25, VTH_Y + 0.25)

# vdd passes through unused
metal(2, LEFT_EDGE, BOTTOM_Y, LEFT_EDGE + 0.3, BOTTOM_Y + 0.5)
port("vdd", 2, LEFT_EDGE, BOTTOM_Y, LEFT_EDGE + 0.3, BOTTOM_Y + 0.5)

layout.write(output)
