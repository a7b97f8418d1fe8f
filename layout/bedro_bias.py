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


# None marks a node inside a stack, which the abutted diffusion carries
NETS = ["vss", "vdd", "vbp", "vbn", "r1_top", "r1_foot", "en", "en_n", "start_src", "start_gate",
        "detect_tail", "detect_out", "detect_mirror", "sense", "ok_n", "bias_ok", "ibias1", "ibias2"]
TRACK = 0.5
HALF = 0.13


class Chain:
    """Devices of one kind, length and width in series, each drain on the next one's source."""

    def __init__(self, kind, length, width, strips, gates, gap=1.0):
        self.kind, self.length, self.width = kind, length, width
        self.strips, self.gates, self.gap = strips, gates, gap
        self.pitch = length + 0.38
        self.span = len(gates) * self.pitch + 0.3


class Row:
    """Chains side by side. A wide row carries its Metal2 tracks over its own channels, a narrow
    one takes them from the bands below (strips) and above (gates)."""

    def __init__(self, chains, over=False):
        self.chains, self.over = chains, over
        self.width = max(chain.width for chain in chains)

    def strip_nets(self):
        return sorted({net for chain in self.chains for net in chain.strips if net}, key=NETS.index)

    def gate_nets(self):
        return sorted({net for chain in self.chains for net in chain.gates}, key=NETS.index)


class Column:
    """A stack of rows and ties with its own Metal3 risers; Metal2 tracks never leave it."""

    def __init__(self, left, right, bottom, items, riser_left):
        self.left, self.right, self.items = left, right, items
        self.vias = {net: [] for net in NETS}
        self.tracks = []
        self.taps = []
        self.rows = []
        self.stack(bottom)
        nets = sorted({net for net, _ in self.tracks}, key=NETS.index)
        self.riser = {net: riser_left + index * TRACK for index, net in enumerate(nets)}
        self.ends = {net: [] for net in nets}

    def band(self, bottom, gate_nets, strip_nets):
        gate_track, strip_track = {}, {}
        y = bottom + 0.2
        for nets, found in ((gate_nets, gate_track), (strip_nets, strip_track)):
            for net in nets:
                found[net] = y
                self.tracks.append((net, y))
                y += TRACK
        return gate_track, strip_track, y - TRACK + 0.45

    def stack(self, y):
        previous = None
        strip_track = {}
        for item in self.items + [None]:
            gate_nets = previous.gate_nets() if isinstance(previous, Row) and not previous.over else []
            strip_nets = item.strip_nets() if isinstance(item, Row) and not item.over else []
            if gate_nets or strip_nets:
                gate_track, strip_track, y = self.band(y, gate_nets, strip_nets)
                if gate_nets:
                    previous.gate_track = gate_track
            if item is None:
                break
            if isinstance(item, str):
                if isinstance(previous, str):
                    y += 1.0
                self.taps.append((item, y + 0.3))
                self.tracks.append(("vss" if item == "ptap" else "vdd", y + 0.8))
                y += 1.75
            else:
                if item.over and previous == "ntap":
                    y += 0.4
                item.y = y
                if item.over:
                    nets = sorted(set(item.strip_nets()) | set(item.gate_nets()), key=NETS.index)
                    item.strip_track = {net: y + 0.45 + index * TRACK for index, net in enumerate(nets)}
                    item.gate_track = item.strip_track
                    assert item.strip_track[nets[-1]] <= y + item.width - 0.4
                    self.tracks += [(net, track_y) for net, track_y in item.strip_track.items()]
                    y += item.width + 1.0
                else:
                    item.strip_track = strip_track
                    y += item.width + 0.92
                self.rows.append(item)
            previous = item
        self.top = y

    def via1(self, x, y, net):
        box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        cut(VIA1, x, y)
        self.vias[net].append((x, y))

    def draw_row(self, row):
        y = row.y
        x = self.left
        for chain in row.chains:
            model = f"sg13_lv_{chain.kind}"
            for index, net in enumerate(chain.gates):
                left = x + index * chain.pitch
                place(chain.kind, {"model": model, "w": f"{chain.width}u", "l": f"{chain.length}u", "ng": "1"}, left, y)
                middle = left + 0.34 + chain.length / 2
                edge = y + chain.width + 0.18

                # gate head
                half = 0.5 if chain.length >= 1 else max(chain.length, 0.32) / 2
                box(GATPOLY, middle - half, edge - 0.1, middle + half, edge + 0.44)
                if chain.length >= 1:
                    for offset in (-0.17, 0.17):
                        cut(CONT, middle + offset, edge + 0.29, 0.16)
                    box(METAL1, middle - 0.3, edge + 0.16, middle + 0.3, edge + 0.42)
                else:
                    cut(CONT, middle, edge + 0.29, 0.16)
                    box(METAL1, middle - 0.145, edge + 0.16, middle + 0.145, edge + 0.42)
                target = row.gate_track[net]
                box(METAL1, middle - 0.1, edge + 0.16, middle + 0.1, target)
                self.via1(middle, target, net)

            for index, net in enumerate(chain.strips):
                if not net:
                    # a narrow inner strip is too small for Metal1's minimum area alone
                    left = x + index * chain.pitch + 0.07
                    box(METAL1, left, y - 0.14, left + 0.16, y + chain.width + 0.14)
                    continue
                centre = x + index * chain.pitch + 0.15
                target = row.strip_track[net]
                if not row.over:
                    box(METAL1, centre - 0.08, target, centre + 0.08, y + 0.2)
                self.via1(centre, target, net)
            x += chain.span + chain.gap
        assert x - chain.gap <= self.right + 1e-6

    def draw(self):
        for row in self.rows:
            self.draw_row(row)

        # ties, one via onto each below its riser
        for kind, tap_y in self.taps:
            net = "vss" if kind == "ptap" else "vdd"
            width = self.right - self.left + 0.5
            if kind == "ptap":
                place("ptap1", {"w": f"{width}u", "l": "1u"}, self.left - 0.5, tap_y)
            else:
                place("ntap1", {"w": "1u", "l": f"{width}u"}, self.right, tap_y, 1)
            self.vias[net].append((self.riser[net], tap_y + 0.5))
            cut(VIA1, self.riser[net], tap_y + 0.5)

    def wire(self):
        for net, track_y in self.tracks:
            riser = self.riser[net]
            xs = [via_x for via_x, via_y in self.vias[net] if abs(via_y - track_y) < 1e-6] + [riser]
            box(METAL2, min(min(xs) - 0.2, riser - 0.4), track_y - HALF, max(max(xs) + 0.2, riser + 0.4), track_y + HALF)
            cut(VIA2, riser, track_y)
            self.ends[net].append(track_y)
        for net, ends in self.ends.items():
            x = self.riser[net]
            box(METAL3, x - 0.13, min(ends) - 0.2, x + 0.13, max(max(ends) + 0.2, min(ends) + 0.4))


def unit(net_left, net_right, gate):
    return Chain("nmos", 4, 4, [net_left, net_right], [gate], gap=0.5)


# the pair: a 5 x 8 array, M1's two units at its centre, a ring of dummies
DUMMY_ROW = [unit("vss", "vss", "vss") for _ in range(8)]
M2_ROW = ([unit("vss", "vss", "vss")] + [unit("r1_top", "vbp", "vbn") for _ in range(3)]
          + [unit("vbp", "r1_top", "vbn") for _ in range(3)] + [unit("vss", "vss", "vss")])
MIDDLE_ROW = ([unit("vss", "vss", "vss")] + [unit("r1_top", "vbp", "vbn") for _ in range(2)]
              + [unit("vss", "vbn", "vbn"), unit("vbn", "vss", "vbn")]
              + [unit("vbp", "r1_top", "vbn") for _ in range(2)] + [unit("vss", "vss", "vss")])


# reference mirror: d MP1A MP2A MP2B MP1B d, each a stack of three 3u/10u
def half(out):
    return Row([Chain("pmos", 10, 3, ["vdd", None, None, out], ["vbp"] * 3)], over=True)


def pmos_dummy():
    return Row([Chain("pmos", 10, 3, ["vdd"] * 4, ["vdd"] * 3)], over=True)


# the ties between the detector and the pair and above the pair reach every N+ area (LU.b)
NMOS_ITEMS = [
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
    Row(DUMMY_ROW, over=True), Row(M2_ROW, over=True), Row(MIDDLE_ROW, over=True),
    Row(M2_ROW, over=True), Row(DUMMY_ROW, over=True),
    "ptap",
]

PMOS_ITEMS = [
    "ntap",
    pmos_dummy(), half("vbp"), half("vbn"), half("vbn"), half("vbp"), pmos_dummy(),
    "ntap",
    # MSC, MDT, MDP, then MDB with MDAA, MDAB and MDAC
    Row([Chain("pmos", 10, 0.5, ["vdd", None, None, None, "start_gate"], ["vbp"] * 4)]),
    Row([Chain("pmos", 10, 0.3, ["vdd", None, None, None, "detect_tail"], ["vbp"] * 4)]),
    Row([Chain("pmos", 10, 0.5, ["vdd", None, None, None, "sense"], ["vbp"] * 4)]),
    Row([Chain("pmos", 10, 0.5, ["detect_mirror", "detect_tail", "detect_out", "detect_tail", "detect_out"],
               ["vss", "r1_top", "r1_top", "r1_top"])]),
    "ntap",
]

# beside the mirror: MSE and MEP, MXP, MST, then MIP1 and MIP3, MIP2, MPU1 and MPU2
SMALL_ITEMS = [
    Row([Chain("pmos", 0.5, 0.5, ["start_src", "vdd", "en_n"], ["en_n", "en"], gap=0.8),
         Chain("pmos", 0.5, 0.5, ["vbp", "vdd"], ["en"], gap=0.8),
         Chain("pmos", 4, 0.3, ["start_src", "vbn"], ["start_gate"])]),
    Row([Chain("pmos", 1, 0.3, ["vdd", "ok_n", "vdd"], ["sense", "start_gate"], gap=0.8),
         Chain("pmos", 0.5, 1, ["vdd", "bias_ok"], ["ok_n"], gap=0.8),
         Chain("pmos", 1, 0.3, ["ibias1", "vdd", "ibias2"], ["en", "en"])]),
]

ROW_LENGTH = 41.82
nmos = Column(0.0, ROW_LENGTH, 0.0, NMOS_ITEMS, 0.5)
pmos_left = ROW_LENGTH + 1.35
pmos = Column(pmos_left, pmos_left + ROW_LENGTH, 0.0, PMOS_ITEMS, pmos_left + 0.5)
mirror_rows = [row for row in pmos.rows if row.over]
# the small devices' pSD must stay 0.31 um clear of the mirror's (pSD.b)
small_left = pmos_left + 32.2
small = Column(small_left, pmos.right, mirror_rows[0].y - 0.2, SMALL_ITEMS, small_left + 0.3)
assert small.top <= mirror_rows[-1].y + 3.6
columns = [nmos, pmos, small]
for column in columns:
    column.draw()

# the well's edges are the ties' own, so the generated nBuLay keeps straight edges (NBL.b)
ntap_ys = [tap_y for kind, tap_y in pmos.taps]
box(NWELL, pmos.left - 0.74, ntap_ys[0] - 0.24, pmos.right + 0.24, ntap_ys[-1] + 1.24)

# r1: four pieces of eight legs and a dummy of two legs at each end, heads down. each end reaches
# Metal3 through a via stack on its head, and the right dummy gets a column of its own so that
# the straps join it to vss
LEG = 0.68
PIECE_GAP = 0.9
r1_left = pmos.right + 1.0
r1_y = 0.65
x = r1_left
pieces = []
for bends in (1, 7, 7, 7, 7, 1):
    place("rppd", {"w": "0.5u", "l": "43.11u", "b": str(bends)}, x, r1_y)
    pieces.append((x, bends))
    x += bends * LEG + 0.5 + PIECE_GAP

# series joints, last leg of one piece to the first of the next
for (left, bends), (right, _) in zip(pieces[1:4], pieces[2:5]):
    box(METAL1, left + bends * LEG + 0.02, r1_y - 0.47, right + 0.48, r1_y - 0.13)
for left, bends in (pieces[0], pieces[-1]):
    box(METAL1, left + 0.02, r1_y - 0.43, left + LEG + 0.48, r1_y - 0.13)

heads = [("vss", pieces[0][0] + 0.25), ("r1_top", pieces[1][0] + 0.25), ("r1_foot", pieces[4][0] + 7 * LEG + 0.25)]
for group in (heads, [("vss", pieces[-1][0] + 0.25)]):
    column = Column(group[0][1], group[-1][1], 0.0, [], 0.0)
    column.riser = dict(group)
    column.ends = {net: [] for net, _ in group}
    for net, head_x in group:
        column.via1(head_x, r1_y - 0.3, net)
        column.tracks.append((net, r1_y - 0.3))
    columns.append(column)

for column in columns:
    column.wire()

# metal4 straps join the risers of one net across columns, inside the span of the small column
strap_y = min(y for _, y in small.tracks) + 0.25
for net in NETS:
    holders = [column for column in columns if net in column.riser]
    if len(holders) < 2:
        continue
    xs = [column.riser[net] for column in holders]
    y = strap_y
    strap_y += TRACK
    box(METAL4, min(xs) - 0.2, y - HALF, max(xs) + 0.2, y + HALF)
    for column in holders:
        cut(VIA3, column.riser[net], y)
        ends = column.ends[net]
        ends.append(y)
        x = column.riser[net]
        box(METAL3, x - 0.13, min(ends) - 0.2, x + 0.13, max(ends) + 0.2)
assert strap_y <= small.top

# start-up capacitor over the mirror, plates reached on Metal4: the bottom plate
# through a Metal5 tab, the top plate through a TopMetal1 tab onto a Metal5 island
cap_x = pmos_left + 16.0
cap_y = strap_y + 1.0
place("cmim", {"w": "10u", "l": "10u"}, cap_x, cap_y)
box(METAL5, cap_x - 2.0, cap_y + 0.4, cap_x - 0.5, cap_y + 1.6)
box(TOPMETAL1, cap_x - 4.6, cap_y + 6.0, cap_x + 0.5, cap_y + 8.0)
box(METAL5, cap_x - 4.3, cap_y + 6.2, cap_x - 3.0, cap_y + 7.8)
cut(TOPVIA1, cap_x - 3.65, cap_y + 7.2, 0.42)
for net, via_x, via_y in (("vss", cap_x - 1.25, cap_y + 1.0), ("start_gate", cap_x - 3.65, cap_y + 6.55)):
    cut(VIA4, via_x, via_y)
    riser = pmos.riser[net]
    box(METAL4, riser - 0.2, via_y - 0.2, via_x + 0.2, via_y + 0.2)
    cut(VIA3, riser, via_y)
    ends = pmos.ends[net]
    ends.append(via_y)
    box(METAL3, riser - 0.13, min(ends) - 0.2, riser + 0.13, max(ends) + 0.2)

# ports at the top of their risers
for net in ("vdd", "vss", "en", "vbp", "vbn", "bias_ok", "ibias1", "ibias2"):
    column = next(column for column in (pmos, small, nmos) if net in column.riser)
    port(net, column.riser[net], max(column.ends[net]))

layout.write(output)
print(f"{output}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
