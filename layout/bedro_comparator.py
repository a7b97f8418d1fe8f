import pya

OUT = globals().get("output") or "build/gds/bedro_comparator.gds"

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("bedro_comparator")

L = {name: ly.layer(num, dt) for name, (num, dt) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25)}.items()}


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(L[layer + ".label"]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


V = 0.19  # Via1 and Via2 edge


def via1(x, y):
    box("Via1", x - V / 2, y - V / 2, x + V / 2, y + V / 2)


def via2(x, y):
    box("Via2", x - V / 2, y - V / 2, x + V / 2, y + V / 2)


def m2_pad(x, y):
    box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)   # 0.15 um2, above M2.d


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return pcells[key]


def shapes_of(cell, layer):
    return [s.dbox for s in cell.shapes(L[layer]).each() if s.is_box() or s.is_polygon()]


class Device:
    """One MOS PCell, turned with its gate up the page. al: left edge of the channel; yb: bottom of its active."""

    def __init__(self, name, kind, w, l, al, yb, flip, nets):
        self.name, self.w, self.flip = name, w, flip
        self.s, self.d, self.g = nets
        cell = pcell(kind, w=w * 1e-6, l=l * 1e-6, ng=1)
        acts = shapes_of(cell, "Activ")
        chan = max(acts, key=lambda b: b.width())  # PCell frame: x along the length, y across the width
        self.length = chan.right - chan.left
        doff = chan.bottom
        m1 = sorted(shapes_of(cell, "Metal1"), key=lambda b: b.left)
        s_strip, d_strip = m1[0], m1[-1]
        # normal: (x, y) -> (y, x), source at the bottom; flipped: (x, y) -> (y, -x), source at the top
        if flip:
            t = pya.DTrans(pya.DTrans.R270, pya.DVector(al - doff, yb + self.length))
        else:
            t = pya.DTrans(pya.DTrans.M45, pya.DVector(al - doff, yb))
        top.insert(pya.DCellInstArray(cell, t))
        self.al, self.ar, self.yb, self.yt = al, al + w, yb, yb + self.length
        self.xc = snap(al + w / 2)
        s_box, d_box = t * s_strip, t * d_strip
        self.strip = {"s": s_box, "d": d_box}
        self.bottom = "d" if flip else "s"
        self.topside = "s" if flip else "d"

    def net(self, terminal):
        return {"s": self.s, "d": self.d}[terminal]

    def gate_contact(self, y):
        """Poly pad, contact and Metal1 pad left of the channel at height y; returns the x for a Via1 on it."""
        al = self.al
        box("GatPoly", al - 0.37, y - 0.15, al - 0.07, y + 0.15)
        box("Cont", al - 0.30, y - 0.08, al - 0.14, y + 0.08)
        box("Metal1", al - 0.325, y - 0.22, al - 0.115, y + 0.22)
        return al - 0.22

    def stub(self, side, y_to, via=True, width=0.30):
        """Metal1 from the bottom or top strip out to height y_to, with a Via1 there when asked."""
        strip = self.strip[self.bottom if side == "bottom" else self.topside]
        x1, x2 = self.xc - width / 2, self.xc + width / 2
        if side == "bottom":
            box("Metal1", x1, strip.top, x2, y_to - (0.15 if via else 0))
        else:
            box("Metal1", x1, strip.bottom, x2, y_to + (0.15 if via else 0))
        if via:
            via1(self.xc, y_to)

    def dummy_bar(self, y_gate):
        """A dummy's gate, source and drain joined by a Metal1 bar on its left: all on one net."""
        xg = self.gate_contact(y_gate)
        lo, hi = self.strip["s"], self.strip["d"]
        ylo, yhi = min(lo.bottom, hi.bottom), max(lo.top, hi.top)
        box("Metal1", self.al - 0.325, ylo, self.al - 0.115, yhi)
        for strip in (lo, hi):
            box("Metal1", self.al - 0.325, strip.bottom, strip.right, strip.top)
        return xg


class Track:
    """A horizontal Metal2 line at height y, grown to cover every via placed on it."""

    def __init__(self, net, y):
        self.net, self.y, self.xs = net, y, []

    def at(self, x):
        self.xs.append(x)

    def draw(self):
        x1, x2 = min(self.xs) - 0.145, max(self.xs) + 0.145
        if x2 - x1 < 0.70:   # M2.d: at least 0.144 um2
            x1, x2 = (x1 + x2) / 2 - 0.35, (x1 + x2) / 2 + 0.35
        box("Metal2", x1, self.y - 0.12, x2, self.y + 0.12)


def tap(kind, x1, y1, x2, height=0.78):
    """A ptap1 or ntap1 strip from x1 to x2 with its bottom at y1; returns its Metal1 box."""
    cell = pcell(kind, w=snap(x2 - x1) * 1e-6, l=height * 1e-6)
    top.insert(pya.DCellInstArray(cell, pya.DTrans(pya.DVector(snap(x1), snap(y1)))))
    m1 = max(shapes_of(cell, "Metal1"), key=lambda b: b.width() * b.height())
    return m1.moved(pya.DVector(snap(x1), snap(y1)))


GAP = 0.76   # channel to channel in a row: gate pad, its poly spacing and the neighbour's end cap
TP = 0.50    # Metal2 track pitch
WB, LB = 0.39, 10.0    # M3 to M6 halves
WA, LA = 0.83, 10.0    # M1, M2 halves
WC, LC = 0.34, 10.0    # M7, M8 halves
WD, LD = 0.27, 4.0     # M9, M10 halves
xB, xA, xC = 1.20, 2.10, 1.20
xD = xC + 6 * WC + 6 * GAP          # row D beside row C, one gap further
XR = xD + 5 * (WD + GAP) + WD       # right edge of the last channel of row D, the widest band
X0, X1 = 0.20, XR + 0.60            # extent of the substrate ties

# row a, input pair in its own well on tail
yNWA = 0.0
XA_TAP0, XA_TAP1 = 1.00, XR - 0.80
tail_m1 = tap("ntap1", XA_TAP0, yNWA + 0.24, XA_TAP1)
ybA = yNWA + 0.24 + 0.78 + 0.60
rowA_spec = [("DA1", "tail"), ("M1a", "n1"), ("M2a", "n2"), ("M2b", "n2"), ("M1b", "n1"), ("DA2", "tail")]
gate_A = {"inn": Track("inn", ybA + 5.00), "inp": Track("inp", ybA + 5.70)}
rowA = []
for i, (name, drain) in enumerate(rowA_spec):
    al = xA + i * (WA + GAP)
    g = "tail" if name.startswith("D") else ("inn" if name.startswith("M1") else "inp")
    rowA.append(Device(name, "pmos", WA, LA, al, ybA, False, ("tail", drain, g)))
ytopA = rowA[0].yt
top_A = {net: Track(net, ytopA + 0.50 + TP * i) for i, net in enumerate(["n1", "n2"])}
for dev in rowA:
    if dev.name.startswith("D"):
        dev.dummy_bar(ybA + 5.35)
    else:
        x = dev.gate_contact(gate_A[dev.g].y)
        via1(x, gate_A[dev.g].y)
        gate_A[dev.g].at(x)
        top_A[dev.d].at(dev.xc)
        dev.stub("top", top_A[dev.d].y)
    dev.stub("bottom", tail_m1.center().y, via=False)
box("NWell", XA_TAP0 - 0.24, yNWA, XA_TAP1 + 0.24, ytopA + 0.31)
box("pSD", xA - 0.37 - 0.05, ybA - 0.18, rowA[-1].ar + 0.30, ytopA + 0.18)

# row b, nmos loads and output mirrors
yP1 = top_A["n2"].y + 0.12 + 0.55
vss_m1_1 = tap("ptap1", X0, yP1, X1)
bottom_B = {net: Track(net, yP1 + 1.40 + TP * i) for i, net in enumerate(["s5", "s3", "s4", "s6"])}
ybB = yP1 + 3.30
rowB_spec = [("DB1", None), ("M5a", "n5"), ("M3a", "n1"), ("M4a", "n2"), ("M6a", "out"),
             ("M6b", "vss"), ("M4b", "vss"), ("M3b", "vss"), ("M5b", "vss"), ("DB2", None)]
gates_B = {"M3": "n1", "M5": "n1", "M4": "n2", "M6": "n2"}
series = {"M3": "s3", "M4": "s4", "M5": "s5", "M6": "s6"}
rowB = []
for i, (name, top_net) in enumerate(rowB_spec):
    al = xB + i * (WB + GAP)
    if name.startswith("D"):
        dev = Device(name, "nmos", WB, LB, al, ybB, False, ("vss", "vss", "vss"))
    elif name.endswith("a"):   # upper half: drain on its output node, source on the series node below
        dev = Device(name, "nmos", WB, LB, al, ybB, False, (series[name[:2]], top_net, gates_B[name[:2]]))
    else:                      # lower half, flipped: drain on the series node, source on vss at the top
        dev = Device(name, "nmos", WB, LB, al, ybB, True, ("vss", series[name[:2]], gates_B[name[:2]]))
    rowB.append(dev)
ytopB = rowB[0].yt
# n5 and out kept apart: their coupling feeds out back to the gate of M8 and slows the rising edge
top_B = {net: Track(net, ytopB + 0.45 + TP * i) for i, net in enumerate(["n5", "n1", "n2", "out"])}
yP2 = ytopB + 0.45 + TP * 3 + 0.60
vss_m1_2 = tap("ptap1", X0, yP2, X1)
gate_B = {"n1": Track("n1", ybB + 5.00), "n2": Track("n2", ybB + 5.70)}
for dev in rowB:
    if dev.name.startswith("D"):
        dev.dummy_bar(ybB + 5.35)
        dev.stub("top", vss_m1_2.center().y, via=False)
        continue
    x = dev.gate_contact(gate_B[dev.g].y)
    via1(x, gate_B[dev.g].y)
    gate_B[dev.g].at(x)
    # bottom side: the series node
    bottom_B[dev.net(dev.bottom)].at(dev.xc)
    dev.stub("bottom", bottom_B[dev.net(dev.bottom)].y)
    # top side: output node of an upper half, vss of a lower half
    net = dev.net(dev.topside)
    if net == "vss":
        dev.stub("top", vss_m1_2.center().y, via=False)
    else:
        top_B[net].at(dev.xc)
        dev.stub("top", top_B[net].y)

# rows c and d, pmos mirror and tail mirror, drains towards row b
yNWC = yP2 + 0.78 + 0.30
bot_C = {"n5": Track("n5", yNWC + 0.40), "out": Track("out", yNWC + 0.40 + 2 * TP)}
ybC = yNWC + 0.40 + 2 * TP + 0.55
rowC_spec = [("DC1", "vdd"), ("M7a", "n5"), ("M8a", "out"), ("M8b", "out"), ("M7b", "n5"), ("DC2", "vdd")]
rowC = [Device(n, "pmos", WC, LC, xC + i * (WC + GAP), ybC, True, ("vdd", d, "vdd" if n.startswith("D") else "n5"))
        for i, (n, d) in enumerate(rowC_spec)]
ytopC = rowC[0].yt
ybD = ytopC - (LD + 0.74)   # row D's sources level with row C's, under the same tie
rowD_spec = [("DD1", "vdd"), ("M10a", "ibias"), ("M9a", "tail"), ("M9b", "tail"), ("M10b", "ibias"), ("DD2", "vdd")]
rowD = [Device(n, "pmos", WD, LD, xD + i * (WD + GAP), ybD, True, ("vdd", d, "vdd" if n.startswith("D") else "ibias"))
        for i, (n, d) in enumerate(rowD_spec)]
assert abs(rowD[0].yt - ytopC) < 1e-6, (rowD[0].yt, ytopC)
bot_D = {"ibias": Track("ibias", ybD - 0.50), "tail": Track("tail", ybD - 0.50 - TP)}
gate_C = Track("n5", ybC + 5.00)
gate_D = Track("ibias", ybD + 2.37)
yNT = ytopC + 0.60
vdd_m1 = tap("ntap1", 0.80, yNT, XR + 0.16)
for row, gate, tracks in ((rowC, gate_C, bot_C), (rowD, gate_D, bot_D)):
    for dev in row:
        if dev.name.startswith("D"):
            dev.dummy_bar(gate.y)
        else:
            x = dev.gate_contact(gate.y)
            via1(x, gate.y)
            gate.at(x)
            tracks[dev.d].at(dev.xc)
            dev.stub("bottom", tracks[dev.d].y)
        dev.stub("top", vdd_m1.center().y, via=False)
# the well's edges are the tie's own, clear of the PCells' wells, so the kit's generated nBuLay keeps straight edges (NBL.b)
box("NWell", 0.80 - 0.24, yNWC, XR + 0.16 + 0.24, yNT + 0.78 + 0.24)
box("pSD", xC - 0.37 - 0.05, ybC - 0.18, xD - 0.37 - 0.05, ytopC + 0.18)
box("pSD", xD - 0.37 - 0.05, ybD - 0.18, rowD[-1].ar + 0.30, ytopC + 0.18)

# vertical nets on Metal3
def riser(x, ys, name=None):
    """Metal3 line at x joining Metal2 at each height in ys, with a Via2 there."""
    box("Metal3", x - 0.12, min(ys) - 0.145, x + 0.12, max(ys) + 0.145)
    for y in ys:
        via2(x, y)
    if name:
        label("Metal3", name, x, (min(ys) + max(ys)) / 2)


def tap_riser(x, y):
    """A tap's Metal1 up to Metal2: Via1 and a Metal2 pad, ready for a Via2."""
    via1(x, y)
    m2_pad(x, y)


X_VSS, X_N5, X_N1, X_N2, X_OUT = 0.50, 3.00, 3.60, 4.20, 6.40   # out two microns from n5
X_TAIL = 11.00
for m1 in (vss_m1_1, vss_m1_2):
    tap_riser(X_VSS, m1.center().y)
riser(X_VSS, [m.center().y for m in (vss_m1_1, vss_m1_2)])
for net, x in (("n1", X_N1), ("n2", X_N2)):
    for track in (top_A[net], gate_B[net], top_B[net]):
        track.at(x)
    riser(x, [top_A[net].y, gate_B[net].y, top_B[net].y])
for net, x in (("n5", X_N5), ("out", X_OUT)):
    top_B[net].at(x)
    bot_C[net].at(x)
    ys = [top_B[net].y, bot_C[net].y]
    if net == "n5":
        gate_C.at(x)
        ys.append(gate_C.y)
    riser(x, ys, "out" if net == "out" else None)
tap_riser(X_TAIL, tail_m1.center().y)
bot_D["tail"].at(X_TAIL)
riser(X_TAIL, [tail_m1.center().y, bot_D["tail"].y])
X_IBIAS = rowD[-1].ar + 0.20
gate_D.at(X_IBIAS)
bot_D["ibias"].at(X_IBIAS)
riser(X_IBIAS, [gate_D.y, bot_D["ibias"].y], "ibias")

for track in [*top_A.values(), *gate_A.values(), *bottom_B.values(), *top_B.values(), *gate_B.values(),
              *bot_C.values(), *bot_D.values(), gate_C, gate_D]:
    track.draw()

# port labels, on metal in the top cell
label("Metal1", "vss", X0 + 0.60, vss_m1_1.center().y)
label("Metal1", "vdd", 1.40, vdd_m1.center().y)
for net in ("inp", "inn"):
    label("Metal2", net, min(gate_A[net].xs), gate_A[net].y)

ly.write(OUT)
print(f"{OUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
