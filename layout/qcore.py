# Quantizer core layout from the SG13_dev PCells: klayout -zz -r layout/qcore.py from the project root

import os
import pya

GDS = "build/gds/qcore.gds"
PNG = "doc/qcore_layout.png"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("qcore")

ACTIV = layout.layer(1, 0)
GATPOLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
PSD = layout.layer(14, 0)
METAL2 = layout.layer(10, 0)
VIA1 = layout.layer(19, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}


# placement helpers

def um(value):
    return f"{round(value, 3):g}u"


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y, rotation=pya.DTrans.R0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.125, y - 0.195, x + 0.125, y + 0.195)
    rect(METAL2, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def via2(x, y):
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL2, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    rect(METAL3, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def wire(layer, x1, y1, x2, y2, width):
    # a straight run along x or y, square ends that cover the end points
    h = width / 2
    rect(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def label(layer, x, y, text):
    rect(layout.layer(*PIN[layer]), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for spec in (PIN[layer], TEXT[layer]):
        top.shapes(layout.layer(*spec)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


class Row:
    """MOS units in one diffusion row; units that meet on a column of the same net share it."""

    def __init__(self, kind, x, y, finger, length, units, gap=0.6, shift=0.0):
        self.y, self.finger, self.length, self.shift = y, finger, length, shift
        self.top = y + finger
        self.columns, self.units = [], []
        pitch = length + 0.38
        previous = None
        for ng, gate, side, nets in units:
            if previous is not None and previous != nets[0]:
                x += 0.3 + gap
            place(pcell(kind, w=um(finger * ng), l=um(length), ng=ng), x, y)
            columns = [(x + 0.15 + k * pitch, net) for k, net in enumerate(nets)]
            gates = [x + 0.34 + k * pitch for k in range(ng)]
            if previous == nets[0]:
                columns = columns[1:]
            self.columns += columns
            self.units.append((gates, gate, side, [c for c in columns]))
            x += ng * pitch
            previous = nets[-1]
        self.right = x + 0.3
        self.left = self.columns[0][0] - 0.15
        if kind == "pmos":
            rect(PSD, self.left - 0.18, y - 0.3, self.right + 0.18, self.top + 0.3)

    def lines(self, levels, rails=None):
        # columns to M2 lines at levels[net], or M1 rails to rails[net]
        for x, net in self.columns:
            if net in levels:
                via1(x, levels[net])
            elif rails and net in rails:
                edge = self.top if rails[net] > self.top else self.y
                rect(METAL1, x - 0.08, edge, x + 0.08, rails[net])

    def edge(self, side):
        return self.y if side < 0 else self.top

    def gates(self):
        # strap each unit's gates on its side; returns bar centres per net
        bars = {}
        for gates, net, side, columns in self.units:
            if side == 0:
                continue
            tied = [x for x, n in columns if n == net]
            if tied:
                # dummies are tied on both sides, so that both gate buses see the same metal
                for side in (-1, +1):
                    yc, centres = strap(gates, self.length, self.edge(side), side, self.shift)
                    for x in tied:
                        rect(METAL1, x - 0.08, self.edge(side), x + 0.08, yc)
                    reach = tied + centres
                    rect(METAL1, min(reach) - 0.13, yc - 0.145, max(reach) + 0.13, yc + 0.145)
                continue
            yc, centres = strap(gates, self.length, self.edge(side), side, self.shift)
            bars.setdefault(net, []).append((centres, yc))
        return bars


def strap(gates, length, edge, side, shift=0.0):
    # poly strap beyond the diffusion edge, one contact per gate, Metal1 bar over the contacts
    centres = [g + length / 2 + shift for g in gates]
    for g in gates:
        rect(GATPOLY, g, edge + side * 0.18, g + length, edge + side * 0.61)
    rect(GATPOLY, min(gates[0], centres[0] - 0.18), edge + side * 0.25,
         max(gates[-1] + length, centres[-1] + 0.18), edge + side * 0.61)
    yc = edge + side * 0.43
    for c in centres:
        rect(CONT, c - 0.08, yc - 0.08, c + 0.08, yc + 0.08)
    rect(METAL1, centres[0] - 0.13, yc - 0.145, centres[-1] + 0.13, yc + 0.145)
    return yc, centres


def bus(bars, x1=None, x2=None):
    # M2 bus over the gate bars of one net, with a via at each unit's outer gates
    xs = []
    for centres, yc in bars:
        for x in sorted({centres[0], centres[-1]}):
            via1(x, yc)
        xs += centres
    yc = bars[0][1]
    left = min(xs) if x1 is None else min(x1, min(xs))
    right = max(xs) if x2 is None else max(x2, max(xs))
    wire(METAL2, left, yc, right, yc, 0.45)
    return yc


def ring(kind, x1, y1, x2, y2, width):
    # tap ring around the inner box from four PCell bars; the corners are filled by hand
    across, gap = um(width), 0.3
    horizontal = pcell(kind, w=um(x2 - x1 + 2 * width), l=across)
    vertical = pcell(kind, w=across, l=um(y2 - y1 - 2 * gap))
    place(horizontal, x1 - width, y1 - width)
    place(horizontal, x1 - width, y2)
    place(vertical, x1 - width, y1 + gap)
    place(vertical, x2, y1 + gap)
    for x in (x1 - width, x2):
        for ya, yb in ((y1, y1 + gap), (y2 - gap, y2)):
            rect(ACTIV, x, ya, x + width, yb)
            if kind == "ptap1":
                rect(PSD, x - 0.03, ya - 0.03, x + width + 0.03, yb + 0.03)
    m = 0.08
    rect(METAL1, x1 - width + m, y1 - width + m, x2 + width - m, y1 - m)
    rect(METAL1, x1 - width + m, y2 + m, x2 + width - m, y2 + width - m)
    rect(METAL1, x1 - width + m, y1 - width + m, x1 - m, y2 + width - m)
    rect(METAL1, x2 + m, y1 - width + m, x2 + width - m, y2 + width - m)
    if kind == "ntap1":
        rect(NWELL, x1 - width - 0.24, y1 - width - 0.24, x2 + width + 0.24, y2 + width + 0.24)
    return x1 - width, y1 - width, x2 + width, y2 + width


def resistor(x, y, width, length):
    # rppd strip lying along x from (x, y); returns its left and right head centres
    place(pcell("rppd", w=um(width), l=um(length)), x + length, y, pya.DTrans.R90)
    return (x - 0.28, y + width / 2), (x + length + 0.28, y + width / 2)


def load(x, width, length, count, pitch, first, sign):
    # series strips stacked away from the axis; returns the hot head and the far (VSS) head
    heads = [resistor(x, sign * (first + k * pitch) - width / 2, width, length) for k in range(count)]
    for k in range(count - 1):
        side = 1 if k % 2 == 0 else 0
        (xa, ya), (xb, yb) = heads[k][side], heads[k + 1][side]
        wire(METAL1, xa, ya, xb, yb, 0.3)
    far = heads[-1][0 if count % 2 == 0 else 1]
    return heads[0][0], far


def gate_contact(x, y):
    # poly landing with one contact, for gates joined across the axis
    rect(GATPOLY, x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL1, x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def stack(x, y):
    via1(x, y)
    via2(x, y)


# floorplan: signal flows left to right along the axis y = 0, P nets below it, N nets above
LINE = 2.4            # output lines of both preamps, and the StrongARM output tracks
WELL = 5.4            # inner half height of the pair well rings
OUTER = 14.6          # inner half height of the block's ptap ring

# preamp 1: neutralisers at the row ends, then dummy, A B B A, dummy; the block moves to the origin at the end
x0 = 0.0
pair = ["tail1", "pre1n"] * 4 + ["tail1"]
cross = ["tail1", "pre1p"] * 4 + ["tail1"]
pre1 = Row("pmos", x0, -4.0, 8.0, 1.0, [
    (4, "INP", -1, ["pre1p"] * 5),
    (4, "INN", +1, ["pre1n"] * 5),
    (1, "tail1", -1, ["tail1"] * 2),
    (8, "INP", -1, pair),
    (8, "INN", +1, cross),
    (8, "INN", +1, cross),
    (8, "INP", -1, pair),
    (1, "tail1", -1, ["tail1"] * 2),
    (4, "INN", +1, ["pre1n"] * 5),
    (4, "INP", -1, ["pre1p"] * 5),
])
pre1.lines({"pre1n": LINE, "tail1": 0.0, "pre1p": -LINE})
bars1 = pre1.gates()
well1 = ring("ntap1", pre1.left - 0.9, -WELL, pre1.right + 0.9, WELL, 1.0)

# preamp 1 tail, in its own VDD well
x = well1[2] + 0.24 + 2.2 + 0.24 + 1.0 + 0.9
tail1 = Row("pmos", x, -1.0, 2.0, 2.0, [(6, "VBPRE", -1, ["VDD", "tail1"] * 3 + ["VDD"])])
tail1.lines({"tail1": 0.0}, {"VDD": 3.0})
tail1_bars = tail1.gates()
well1_tail = ring("ntap1", tail1.left - 0.9, -2.5, tail1.right + 0.9, 2.5, 1.0)

# preamp 1 loads, four 30 um segments each, side by side across the axis
x = well1_tail[2] + 0.24 + 1.5
hot1p, vss1p = load(x, 1.0, 30.0, 4, 2.0, 1.0, -1)
hot1n, vss1n = load(x, 1.0, 30.0, 4, 2.0, 1.0, +1)
loads1_right = x + 30.0 + 0.43
guard1 = ring("ptap1", pre1.left - 0.9 - 1.0 - 0.24 - 1.0, -8.7, loads1_right + 1.0, 8.7, 0.8)

# preamp 2: main pair well, both tails in one VDD well, threshold pair well

def preamp2_pair(x, tail, gate_low, drain_low, gate_high, drain_high):
    """A B B A row of one preamp 2 pair with end dummies, its lines and its well ring."""
    low = [tail, drain_low] * 3 + [tail]
    high = [tail, drain_high] * 3 + [tail]
    row = Row("pmos", x, -4.0, 8.0, 1.0, [
        (1, tail, -1, [tail] * 2),
        (6, gate_low, -1, low),
        (6, gate_high, +1, high),
        (6, gate_high, +1, high),
        (6, gate_low, -1, low),
        (1, tail, -1, [tail] * 2),
    ])
    row.lines({"pre2n": LINE, tail: 0.0, "pre2p": -LINE})
    bars = row.gates()
    return row, bars, ring("ntap1", row.left - 0.9, -WELL, row.right + 0.9, WELL, 1.0)


jog = guard1[2] + 1.2
x = jog + 1.2 + 0.8 + 1.0 + 0.24 + 1.0 + 0.9 + 1.38
pre2, bars2, well2 = preamp2_pair(x, "tailm", "pre1p", "pre2n", "pre1n", "pre2p")

x = well2[2] + 0.24 + 2.2 + 0.24 + 1.0 + 0.9
tail2 = Row("pmos", x, -1.0, 2.0, 2.0, [(6, "VBPRE", -1, ["tailm", "VDD", "tailm", "VDD", "taila", "VDD", "taila"])])
tail2.lines({"tailm": 0.0, "taila": 0.0}, {"VDD": 3.0})
tail2_bars = tail2.gates()
well2_tail = ring("ntap1", tail2.left - 0.9, -2.5, tail2.right + 0.9, 2.5, 1.0)

x = well2_tail[2] + 0.24 + 2.2 + 0.24 + 1.0 + 0.9
thr, bars_thr, well_thr = preamp2_pair(x, "taila", "THP", "pre2p", "THN", "pre2n")

# preamp 2 loads, four 66 um segments each
x = well_thr[2] + 0.24 + 1.5
hot2p, vss2p = load(x, 2.0, 66.0, 4, 3.0, 1.5, -1)
hot2n, vss2n = load(x, 2.0, 66.0, 4, 3.0, 1.5, +1)
loads2_right = x + 66.0 + 0.43
guard2 = ring("ptap1", jog + 1.2 + 0.8, -12.6, loads2_right + 1.0, 12.6, 0.8)

# StrongARM: input pair, tail halves and latch PMOS in one VDD well, latch NMOS and resets to the right
SA_TRACK = 1.5        # p and q beyond the input pair
SA_PAIR = 0.7         # p and q over the input pair
xs = guard2[2] + 1.2 + 0.8 + 1.0 + 0.24 + 1.0 + 0.9
# Each half has two fingers so that every p and q column is an inner one: with one finger
# a half, the row ends on p and the extra edge junction skews the latch by several mV.
half_p = ["tail", "p", "tail"]
half_q = ["tail", "q", "tail"]
arm = Row("pmos", xs, -1.0, 2.0, 2.0, [
    (1, "tail", -1, ["tail"] * 2),
    (2, "pre2p", -1, half_p),
    (2, "pre2n", +1, half_q),
    (2, "pre2n", +1, half_q),
    (2, "pre2p", -1, half_p),
    (1, "tail", -1, ["tail"] * 2),
])
arm.lines({"p": -SA_PAIR, "tail": 0.0, "q": SA_PAIR})
bars_arm = arm.gates()

xt = arm.right + 1.2
tail_low = Row("pmos", xt, -4.43, 4.0, 0.13, [(1, "clkb", +1, ["VDD", "tail"])])
tail_high = Row("pmos", xt, 0.43, 4.0, 0.13, [(1, "clkb", 0, ["VDD", "tail"])])
tail_low.lines({}, {"VDD": -WELL - 0.5})
tail_high.lines({}, {"VDD": WELL + 0.5})
clock_y = tail_low.gates()["clkb"][0][1]
gx = tail_high.units[0][0][0]
rect(GATPOLY, gx, 0.25, gx + 0.13, 0.0)
rect(PSD, tail_low.left - 0.18, -0.2, tail_low.right + 0.18, 0.2)
tail_x = tail_low.columns[1][0]
via1(tail_x, -0.75)
via1(tail_x, 0.75)
wire(METAL2, tail_x, -0.75, tail_x, 0.75, 0.39)

xl = xt + 2.0
latch_p1 = Row("pmos", xl, -3.0, 2.0, 0.5, [(1, "OUTP", -1, ["p", "OUTN"])])
latch_p2 = Row("pmos", xl, 1.0, 2.0, 0.5, [(1, "OUTN", +1, ["q", "OUTP"])])
latch_p1.lines({"p": -SA_TRACK, "OUTN": -LINE})
latch_p2.lines({"q": SA_TRACK, "OUTP": LINE})
well_arm = ring("ntap1", xs - 0.9, -WELL, latch_p1.right + 0.9, WELL, 1.0)

# the two cross-coupling risers run side by side in the gap between the well and the NMOS
rise_p = well_arm[2] + 0.24 + 1.2
rise_n = rise_p + 1.0
xn = rise_n + 1.2
latch_n1 = Row("nmos", xn, -3.0, 1.0, 0.5, [(1, "OUTP", -1, ["OUTN", "VSS"])])
latch_n2 = Row("nmos", xn, 2.0, 1.0, 0.5, [(1, "OUTN", +1, ["OUTP", "VSS"])])

xr = latch_n1.right + 1.0
resets = [Row("nmos", xr, y, 0.5, 0.13, [(1, "clkb", 0, [net, "VSS"])])
          for y, net in ((-2.65, "OUTN"), (-1.75, "p"), (1.25, "q"), (2.15, "OUTP"))]
for r in resets:
    r.lines({"OUTN": -LINE, "p": -SA_TRACK, "q": SA_TRACK, "OUTP": LINE})
rx = resets[0].units[0][0][0]
rect(GATPOLY, rx, -2.65 - 0.18, rx + 0.13, 2.65 + 0.18)
gate_contact(rx + 0.065, clock_y)
x_out = resets[0].right + 1.0

# Clock inverter well clear of the outputs and of p and q: a fraction of a fF more
# clock coupling on one side moves the decision by a mV at the latch input.
clock_n = Row("nmos", x_out + 1.5, clock_y - 0.25, 0.5, 0.13, [(1, "CLK", +1, ["clkb", "VSS"])])
clock_n_bar = clock_n.gates()["CLK"][0]
xc = clock_n.right + 0.31 + 1.2 + 0.24 + 1.0 + 0.9
clock_p = Row("pmos", xc, -0.5, 1.0, 0.13, [(1, "CLK", +1, ["clkb", "VDD"])], shift=-0.6)
clock_p.lines({}, {"VDD": 2.5})
clock_p_bar = clock_p.gates()["CLK"][0]
well_clock = ring("ntap1", clock_p.left - 0.9 - 0.6, -2.0, clock_p.right + 0.9, 2.0, 1.0)
guard_arm = ring("ptap1", xs - 0.9 - 1.0 - 0.24 - 0.7, -7.4, well_clock[2] + 0.24 + 1.0, 7.4, 0.8)

# block guard ring
outer = ring("ptap1", guard1[0] - 1.2, -OUTER, guard_arm[2] + 1.2, OUTER, 0.8)


# wires

def columns(row, net):
    return [x for x, n in row.columns if n == net]


def rail(box, sign):
    # centre line of a ring's bottom (-1) or top (+1) bar
    return box[1] + 0.4 if sign < 0 else box[3] - 0.4


left, bottom, right, upper = outer
inset = 0.225

# The P and N lines and buses of each pair start and end together, because a few tens of aF
# more on one side of the StrongARM moves its decision by about a mV.

# preamp 1 inputs leave straight to the left edge
inp_y = bus(bars1["INP"], x1=left + inset, x2=pre1.columns[-1][0])
inn_y = bus(bars1["INN"], x1=left + inset, x2=pre1.columns[-1][0])

# preamp 1 outputs over its tail and loads, then down or up to preamp 2's gate buses
for net, sign, hot, vss in (("pre1p", -1, hot1p, vss1p), ("pre1n", +1, hot1n, vss1n)):
    wire(METAL2, pre1.columns[0][0], sign * LINE, jog, sign * LINE, 0.5)
    via1(*hot)
    wire(METAL2, hot[0], hot[1], hot[0], sign * LINE, 0.39)
    wire(METAL1, vss[0], vss[1], vss[0], rail(guard1, sign), 0.3)
    gate_y = bus(bars2[net], x1=jog, x2=pre2.columns[-1][0])
    wire(METAL2, jog, sign * LINE, jog, gate_y, 0.5)

wire(METAL2, min(columns(pre1, "tail1")), 0.0, max(columns(tail1, "tail1")), 0.0, 0.5)
via1(well1[2] - 0.5, 0.0)

# preamp 2 tails, wells and outputs
wire(METAL2, min(columns(pre2, "tailm")), 0.0, max(columns(tail2, "tailm")), 0.0, 0.5)
wire(METAL2, min(columns(tail2, "taila")), 0.0, max(columns(thr, "taila")), 0.0, 0.5)
via1(well2[2] - 0.5, 0.0)
via1(well_thr[0] + 0.5, 0.0)

arm_bus = {}
for net, sign, hot, vss in (("pre2p", -1, hot2p, vss2p), ("pre2n", +1, hot2n, vss2n)):
    wire(METAL2, pre2.columns[0][0], sign * LINE, xs, sign * LINE, 0.5)
    via1(*hot)
    wire(METAL2, hot[0], hot[1], hot[0], sign * LINE, 0.39)
    wire(METAL1, vss[0], vss[1], vss[0], rail(guard2, sign), 0.3)
    arm_bus[net] = bus(bars_arm[net], x1=xs, x2=arm.columns[-1][0])
    wire(METAL2, xs, sign * LINE, xs, arm_bus[net], 0.5)

# threshold pins straight out to the bottom and top edges
x_thp = thr.left - 0.4
thp_y = bus(bars_thr["THP"], x1=x_thp, x2=thr.columns[-1][0])
thn_y = bus(bars_thr["THN"], x1=x_thp, x2=thr.columns[-1][0])
wire(METAL2, x_thp, thp_y, x_thp, bottom + inset, 0.45)
wire(METAL2, x_thp, thn_y, x_thp, upper - inset, 0.45)

# preamp bias along the bottom, supply along the top, both on Metal3 over the block ring
rail_bias = rail(outer, -1)
rail_vdd = rail(outer, +1)
for bars_tail in (tail1_bars, tail2_bars):
    centres, yc = bars_tail["VBPRE"][0]
    xg = centres[len(centres) // 2]
    stack(xg, yc)
    wire(METAL3, xg, yc, xg, rail_bias, 0.39)
wire(METAL3, left + inset, rail_bias, right - inset, rail_bias, 0.6)

vdd_taps = [((well1_tail[0] + well1_tail[2]) / 2, 3.1), ((well2_tail[0] + well2_tail[2]) / 2, 3.1),
            ((well_arm[0] + well_arm[2]) / 2, WELL + 0.5), ((well_clock[0] + well_clock[2]) / 2, 2.5)]
for xv, yv in vdd_taps:
    stack(xv, yv)
    wire(METAL3, xv, yv, xv, rail_vdd, 0.39)
wire(METAL3, left + inset, rail_vdd, right - inset, rail_vdd, 0.6)

# guard rings to the block ring
for guard in (guard1, guard2, guard_arm):
    xm = (guard[0] + guard[2]) / 2
    for sign in (-1, +1):
        wire(METAL1, xm, rail(guard, sign), xm, rail(outer, sign), 0.6)

# StrongARM tracks
wire(METAL2, min(columns(arm, "tail")), 0.0, tail_x, 0.0, 0.5)
x_turn = arm.right + 0.5
for r in resets:
    for x, net in r.columns:
        if net in ("p", "q"):
            sign = -1 if net == "p" else 1
            wire(METAL2, arm.columns[0][0], sign * SA_PAIR, x_turn, sign * SA_PAIR, 0.4)
            wire(METAL2, x_turn, sign * SA_PAIR, x_turn, sign * SA_TRACK, 0.4)
            wire(METAL2, x_turn, sign * SA_TRACK, x, sign * SA_TRACK, 0.4)

# clkb along the axis; it hops over the well rings on Metal2
ring_x = well_arm[2] - 0.5
wire(METAL1, tail_low.units[0][0][0], clock_y, ring_x - 1.0, clock_y, 0.29)
via1(ring_x - 1.0, clock_y)
via1(ring_x + 1.0, clock_y)
wire(METAL2, ring_x - 1.0, clock_y, ring_x + 1.0, clock_y, 0.39)
wire(METAL1, ring_x + 1.0, clock_y, clock_n.columns[0][0], clock_y, 0.29)
via1(clock_n.columns[0][0], clock_y)
via1(clock_p.columns[0][0], clock_y)
wire(METAL2, clock_n.columns[0][0], clock_y, clock_p.columns[0][0], clock_y, 0.39)

# cross-coupled gates: each side's two gates share a Metal2 link, which rises on Metal3 to the other output
for sign, net, riser, pair in ((-1, "OUTP", rise_p, (latch_p1, latch_n1)), (+1, "OUTN", rise_n, (latch_p2, latch_n2))):
    ends = []
    for row in pair:
        [(centres, yc)] = row.gates()[net]
        via1(centres[0], yc)
        ends.append(centres[0])
    wire(METAL2, ends[0], yc, ends[1], yc, 0.39)
    via2(riser, yc)
    wire(METAL3, riser, yc, riser, -sign * LINE, 0.39)
    via2(riser, -sign * LINE)
latch_n1.lines({"OUTN": -LINE}, {"VSS": rail(guard_arm, -1)})
latch_n2.lines({"OUTP": LINE}, {"VSS": rail(guard_arm, +1)})
for r in resets:
    r.lines({}, {"VSS": rail(guard_arm, -1 if r.y < 0 else +1)})
clock_n.lines({}, {"VSS": rail(guard_arm, -1)})

# outputs leave through the top and bottom edges, mirrored
wire(METAL2, latch_p1.columns[1][0], -LINE, x_out, -LINE, 0.4)
wire(METAL2, latch_p1.columns[1][0], LINE, x_out, LINE, 0.4)
wire(METAL2, x_out, -LINE, x_out, bottom + inset, 0.4)
wire(METAL2, x_out, LINE, x_out, upper - inset, 0.4)

# clock input from the right edge
clock_rail = 1.5
for (centres, yc) in (clock_n_bar, clock_p_bar):
    stack(centres[0], yc)
    wire(METAL3, centres[0], yc, centres[0], clock_rail, 0.39)
wire(METAL3, clock_n_bar[0][0], clock_rail, right - inset, clock_rail, 0.39)

# ports and probed nets
label(METAL2, left + 0.3, inp_y, "INP")
label(METAL2, left + 0.3, inn_y, "INN")
label(METAL2, x_thp, bottom + 0.3, "THP")
label(METAL2, x_thp, upper - 0.3, "THN")
label(METAL3, left + 0.3, rail_bias, "VBPRE")
label(METAL3, left + 0.3, rail_vdd, "VDD")
label(METAL1, left + 0.4, 0.0, "VSS")
label(METAL3, right - 0.3, clock_rail, "CLK")
label(METAL2, x_out, upper - 0.3, "OUTP")
label(METAL2, x_out, bottom + 0.3, "OUTN")
label(METAL2, jog, -LINE, "pre1p")
label(METAL2, jog, LINE, "pre1n")
label(METAL2, xs - 1.0, -LINE, "pre2p")
label(METAL2, xs - 1.0, LINE, "pre2n")

# origin at the lower left corner
top.transform(pya.DTrans(pya.DVector(-left, -bottom)))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("grid-visible", "false")
view.max_hier()
box = top.dbbox().enlarged(5.0, 4.0)
view.zoom_box(box)
view.save_image(PNG, 2000, int(2000 * box.height() / box.width()))
print(f"qcore {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
