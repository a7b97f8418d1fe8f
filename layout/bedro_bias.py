import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bedro_bias")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


GATPOLY = layer(5)
CONT = layer(6)
METAL1 = layer(8)
METAL2 = layer(10)
VIA1 = layer(19)
VIA2 = layer(29)
METAL3 = layer(30)
METAL3_PIN = layer(30, 2)
METAL3_TEXT = layer(30, 25)
NWELL = layer(31)
VIA3 = layer(49)
METAL4 = layer(50)
VIA4 = layer(66)
METAL5 = layer(67)
TOPVIA1 = layer(125)
TOPMETAL1 = layer(126)


def snap(value):
    return round(value / 0.005) * 0.005


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def cut(target, x, y, size=0.19):
    box(target, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(name, params, x, y, quarter_turns=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(quarter_turns, False, snap(x), snap(y))))


def port(name, x, y):
    box(METAL3_PIN, x - 0.13, y - 0.2, x + 0.13, y + 0.2)
    for target in (METAL3_TEXT, METAL3_PIN):
        top.shapes(target).insert(pya.DText(name, pya.DTrans(snap(x), snap(y))))


# every routed net gets one Metal3 riser in the channel right of the rows; Metal2 tracks in the bands
# between rows run out to it. None marks a node inside a stack, which the abutted diffusion carries
NETS = ["vss", "vdd", "vbp", "vbn", "r1_top", "r1_foot", "en", "en_n", "start_src", "start_gate",
        "detect_tail", "detect_out", "detect_mirror", "sense", "ok_n", "bias_ok", "ibias1", "ibias2"]
TRACK = 0.5
HALF = 0.13
vias = {net: [] for net in NETS}      # (x, y) of every Via1 on a Metal2 track
tracks = []                           # (net, y)


class Chain:
    """Devices of one kind, length and width in series, each drain on the next one's source."""

    def __init__(self, kind, length, width, strips, gates, gap=1.0):
        self.kind, self.length, self.width = kind, length, width
        self.strips, self.gates, self.gap = strips, gates, gap
        self.pitch = length + 0.38
        self.span = len(gates) * self.pitch + 0.3


class Row:
    def __init__(self, chains, start=0.0):
        self.chains, self.start = chains, start
        self.width = max(chain.width for chain in chains)

    def strip_nets(self):
        return sorted({net for chain in self.chains for net in chain.strips if net}, key=NETS.index)

    def gate_nets(self):
        return sorted({net for chain in self.chains for net in chain.gates}, key=NETS.index)


def draw_row(row):
    y, strip_track, gate_track = row.y, row.strip_track, row.gate_track
    x = row.start
    for chain in row.chains:
        model = f"sg13_lv_{chain.kind}"
        for index, net in enumerate(chain.gates):
            left = x + index * chain.pitch
            place(chain.kind, {"model": model, "w": f"{chain.width}u", "l": f"{chain.length}u", "ng": "1"}, left, y)
            middle = left + 0.34 + chain.length / 2
            edge = y + chain.width + 0.18

            # gate head: a poly tab above the channel, one or two contacts
            half = 0.5 if chain.length >= 1 else max(chain.length, 0.32) / 2
            box(GATPOLY, middle - half, edge - 0.1, middle + half, edge + 0.44)
            if chain.length >= 1:
                for offset in (-0.17, 0.17):
                    cut(CONT, middle + offset, edge + 0.29, 0.16)
                box(METAL1, middle - 0.3, edge + 0.16, middle + 0.3, edge + 0.42)
            else:
                cut(CONT, middle, edge + 0.29, 0.16)
                box(METAL1, middle - 0.145, edge + 0.16, middle + 0.145, edge + 0.42)
            target = gate_track[net]
            box(METAL1, middle - 0.1, edge + 0.16, middle + 0.1, target)
            via1(middle, target, net)

        for index, net in enumerate(chain.strips):
            if not net:
                # a narrow inner strip is too small for Metal1's minimum area alone
                left = x + index * chain.pitch + 0.07
                box(METAL1, left, y - 0.14, left + 0.16, y + chain.width + 0.14)
                continue
            centre = x + index * chain.pitch + 0.15
            target = strip_track[net]
            box(METAL1, centre - 0.08, target, centre + 0.08, y + 0.2)
            via1(centre, target, net)
        x += chain.span + chain.gap
    return x - chain.gap


def via1(x, y, net):
    box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    cut(VIA1, x, y)
    vias[net].append((x, y))


# one band of tracks: gate tracks of the row below, then strip tracks of the row above, so that the
# Metal1 drops of the two rows never share a height
def band(bottom, gate_nets, strip_nets):
    gate_track, strip_track = {}, {}
    y = bottom + 0.2
    for nets, found in ((gate_nets, gate_track), (strip_nets, strip_track)):
        for net in nets:
            found[net] = y
            tracks.append((net, y))
            y += TRACK
    return gate_track, strip_track, y - TRACK + 0.45


def unit(net_left, net_right, gate):
    return Chain("nmos", 4, 4, [net_left, net_right], [gate], gap=0.5)


# rows bottom to top. the pair: a 3 x 6 array, M1's two units at its centre, a ring of dummies
DUMMY_ROW = [unit("vss", "vss", "vss") for _ in range(8)]
M2_ROW = ([unit("vss", "vss", "vss")] + [unit("r1_top", "vbp", "vbn") for _ in range(3)]
          + [unit("vbp", "r1_top", "vbn") for _ in range(3)] + [unit("vss", "vss", "vss")])
MIDDLE_ROW = ([unit("vss", "vss", "vss")] + [unit("r1_top", "vbp", "vbn") for _ in range(2)]
              + [unit("vss", "vbn", "vbn"), unit("vbn", "vss", "vbn")]
              + [unit("vbp", "r1_top", "vbn") for _ in range(2)] + [unit("vss", "vss", "vss")])

# reference mirror: d MP1A MP2A MP2B MP1B d, each a stack of three 3u/10u
def half(out):
    return Row([Chain("pmos", 10, 3, ["vdd", None, None, out], ["vbp"] * 3)])


def pmos_dummy():
    return Row([Chain("pmos", 10, 3, ["vdd"] * 4, ["vdd"] * 3)])

ITEMS = [
    "ptap",
    # MDM, MDD
    Row([Chain("nmos", 10, 1, ["vss", None, None, None, "detect_out"], ["detect_mirror"] * 4)]),
    Row([Chain("nmos", 10, 1, ["vss", None, None, None, "detect_mirror"], ["detect_mirror"] * 4)]),
    # MDG, MRS, MSR and MDR, MIN1 and MIN3, MIN2, MEN and MXN
    Row([Chain("nmos", 10, 1, ["vss", None, "sense"], ["detect_out"] * 2),
         Chain("nmos", 0.5, 1, ["r1_foot", "vss"], ["en"]),
         Chain("nmos", 2, 0.5, ["start_gate", "vss", "sense"], ["en_n", "en_n"]),
         Chain("nmos", 1, 0.3, ["ok_n", None, "vss"], ["sense", "start_gate"]),
         Chain("nmos", 0.5, 0.5, ["bias_ok", "vss"], ["ok_n"]),
         Chain("nmos", 0.5, 0.3, ["en_n", "vss", "vbn"], ["en", "en_n"])]),
    "ptap",
    Row(DUMMY_ROW), Row(M2_ROW),
    "ptap",
    Row(MIDDLE_ROW), Row(M2_ROW), Row(DUMMY_ROW),
    "ptap",
    "ntap",
    pmos_dummy(), half("vbp"), half("vbn"), half("vbn"), half("vbp"), pmos_dummy(),
    "ntap",
    # MSC, MDT, MDP, then MDB with MDAA, MDAB and MDAC
    Row([Chain("pmos", 10, 0.5, ["vdd", None, None, None, "start_gate"], ["vbp"] * 4)]),
    Row([Chain("pmos", 10, 0.3, ["vdd", None, None, None, "detect_tail"], ["vbp"] * 4)]),
    Row([Chain("pmos", 10, 0.5, ["vdd", None, None, None, "sense"], ["vbp"] * 4)]),
    Row([Chain("pmos", 10, 0.5, ["detect_mirror", "detect_tail", "detect_out", "detect_tail", "detect_out"],
               ["vss", "r1_top", "r1_top", "r1_top"])]),
    # MSE and MEP, MXP, MST, MIP1 and MIP3, MIP2, MPU1 and MPU2
    Row([Chain("pmos", 0.5, 0.5, ["start_src", "vdd", "en_n"], ["en_n", "en"]),
         Chain("pmos", 0.5, 0.5, ["vbp", "vdd"], ["en"]),
         Chain("pmos", 4, 0.3, ["start_src", "vbn"], ["start_gate"]),
         Chain("pmos", 1, 0.3, ["vdd", "ok_n", "vdd"], ["sense", "start_gate"]),
         Chain("pmos", 0.5, 1, ["vdd", "bias_ok"], ["ok_n"]),
         Chain("pmos", 1, 0.3, ["ibias1", "vdd", "ibias2"], ["en", "en"])]),
    "ntap",
]

RIGHT = 43.0
CHANNEL = RIGHT + 1.0
RISER = {net: CHANNEL + 0.3 + index * 0.5 for index, net in enumerate(NETS)}
CHANNEL_END = CHANNEL + 0.3 + len(NETS) * 0.5 + 0.5
riser_ends = {net: [] for net in NETS}

# heights: each row sits on the band below it and hands its gates to the band above it
y = 0.0
previous = None
taps = []
rows = []
for item in ITEMS + [None]:
    if isinstance(previous, Row):
        gate_nets = previous.gate_nets()
        strip_nets = item.strip_nets() if isinstance(item, Row) else []
        previous.gate_track, strip_track, y = band(y, gate_nets, strip_nets)
    elif isinstance(item, Row):
        _, strip_track, y = band(y, [], item.strip_nets())
    if item is None:
        break
    if isinstance(item, str):
        if isinstance(previous, str):
            y += 1.0
        taps.append((item, y + 0.3))
        y += 1.3 + 0.45
    else:
        item.y, item.strip_track = y, strip_track
        rows.append(item)
        y += item.width + 0.18 + 0.44 + 0.3
    previous = item

assert len(set(map(id, rows))) == len(rows)
for row in rows:
    assert draw_row(row) <= RIGHT - 0.5

# substrate and n-well ties, each joined on Metal1 to its riser
for kind, tap_y in taps:
    net = "vss" if kind == "ptap" else "vdd"
    if kind == "ptap":
        place("ptap1", {"w": f"{RIGHT + 0.5}u", "l": "1u"}, -0.5, tap_y)
    else:
        place("ntap1", {"w": "1u", "l": f"{RIGHT + 0.5}u"}, RIGHT, tap_y, 1)
    box(METAL1, RIGHT - 0.5, tap_y + 0.25, RISER[net] + 0.2, tap_y + 0.75)
    cut(VIA1, RISER[net], tap_y + 0.5)
    vias[net].append((RISER[net], tap_y + 0.5))
    tracks.append((net, tap_y + 0.5))

# the well's edges are the ties' own, so the generated nBuLay keeps straight edges (NBL.b)
ntap_ys = [tap_y for kind, tap_y in taps if kind == "ntap"]
box(NWELL, -0.74, ntap_ys[0] - 0.24, RIGHT + 0.24, ntap_ys[-1] + 1.24)

# r1: four pieces of eight legs and a dummy of two legs at each end, heads down, beside the pair's
# first row, whose height is free of tracks in the channel
LEG = 0.68
PIECE_GAP = 0.9
pair_y = next(row.y for row in rows if row.chains is DUMMY_ROW)
r1_y = pair_y + 3.4
x = CHANNEL_END + 1.0
pieces = []
for bends in (1, 7, 7, 7, 7, 1):
    place("rppd", {"w": "0.5u", "l": "43.11u", "b": str(bends)}, x, r1_y)
    pieces.append((x, bends))
    x += bends * LEG + 0.5 + PIECE_GAP
R1_RIGHT = x - PIECE_GAP

# series joints, last leg of one piece to the first of the next
for (left, bends), (right, _) in zip(pieces[1:4], pieces[2:5]):
    box(METAL1, left + bends * LEG + 0.02, r1_y - 0.47, right + 0.48, r1_y - 0.13)


def r1_drop(x, net, line_y):
    box(METAL1, x - 0.1, line_y, x + 0.1, r1_y - 0.2)
    via1(x, line_y, net)
    tracks.append((net, line_y))


for left, bends in (pieces[0], pieces[-1]):
    box(METAL1, left + 0.02, r1_y - 0.43, left + LEG + 0.48, r1_y - 0.13)
    r1_drop(left + 0.25, "vss", pair_y + 0.8)
r1_drop(pieces[1][0] + 0.25, "r1_top", pair_y + 1.6)
r1_drop(pieces[4][0] + 7 * LEG + 0.25, "r1_foot", pair_y + 2.4)

# start-up capacitor above r1, plates reached on Metal4: the bottom plate through a Metal5 tab,
# the top plate through a TopMetal1 tab onto a Metal5 island
cap_x = CHANNEL_END + 5.0
cap_y = r1_y + 47.0
place("cmim", {"w": "10u", "l": "10u"}, cap_x, cap_y)
box(METAL5, cap_x - 2.0, cap_y + 0.4, cap_x - 0.5, cap_y + 1.6)
box(TOPMETAL1, cap_x - 4.6, cap_y + 6.0, cap_x + 0.5, cap_y + 8.0)
box(METAL5, cap_x - 4.3, cap_y + 6.2, cap_x - 3.0, cap_y + 7.8)
cut(TOPVIA1, cap_x - 3.65, cap_y + 7.2, 0.42)
for net, via_x, via_y in (("vss", cap_x - 1.25, cap_y + 1.0), ("start_gate", cap_x - 3.65, cap_y + 6.55)):
    cut(VIA4, via_x, via_y)
    box(METAL4, RISER[net] - 0.2, via_y - 0.2, via_x + 0.2, via_y + 0.2)
    cut(VIA3, RISER[net], via_y)
    riser_ends[net].append(via_y)

# metal2 tracks out to the risers, metal3 risers
for net, track_y in tracks:
    xs = [via_x for via_x, via_y in vias[net] if abs(via_y - track_y) < 1e-6] + [RISER[net]]
    box(METAL2, min(min(xs) - 0.2, RISER[net] - 0.4), track_y - HALF, max(xs) + 0.2, track_y + HALF)
    cut(VIA2, RISER[net], track_y)
    riser_ends[net].append(track_y)
for net in NETS:
    ends = riser_ends[net]
    box(METAL3, RISER[net] - 0.13, min(ends) - 0.2, RISER[net] + 0.13, max(max(ends) + 0.2, min(ends) + 0.4))

# ports at the top of their risers
for net in ("vdd", "vss", "en", "vbp", "vbn", "bias_ok", "ibias1", "ibias2"):
    port(net, RISER[net], max(riser_ends[net]))

layout.write(output)
print(f"{output}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
