import os
import pya

OUT_GDS = "build/layout/slice.gds"

# TRIM UNIT SOURCES
# The LP and fast units of each bit, as in the trim DAC's schematic. A change of the unit sources
# is made here: unit width and length, and the number of units of each source.
TRIM_UNIT_W = 0.5
TRIM_UNIT_L = 8
TRIM_UNITS = {"D4": 16, "F4": 48, "D3": 8, "F3": 24, "D2": 4, "F2": 12, "D1": 2, "F1": 6, "D0": 1, "F0": 3}
TRIM_ROWS = 8

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("slice")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "nwell": (31, 0), "psd": (14, 0)}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21}
VIAS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}
UP = {"m1": "via1", "m2": "via2", "m3": "via3"}
ORDER = ["m1", "m2", "m3", "m4"]

drawn = {name: [] for name in SPACE}
problems = []


def layer(name):
    return ly.layer(*LAYERS[name])


def box(name, x0, y0, x1, y1, net=None):
    shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layer(name)).insert(shape)
    if net is not None and name in drawn:
        drawn[name].append((shape, net))
    return shape


def pad(name, x, y, net, wide=0.3, tall=0.5):
    box(name, x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2, net)


PAD = {"m1": (0.3, 0.3), "m2": (0.3, 0.5), "m3": (0.5, 0.3), "m4": (0.3, 0.5)}


def via(kind, x, y, net):
    box(kind, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for name in VIAS[kind]:
        pad(name, x, y, net, *PAD[name])


def stack(x, y, low, high, net):
    for name in ORDER[ORDER.index(low):ORDER.index(high)]:
        via(UP[name], x, y, net)


def wire(name, x0, y0, x1, y1, net, width=0.3):
    if x0 == x1:
        box(name, x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2, max(y0, y1) + width / 2, net)
    else:
        box(name, min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2, y0 + width / 2, net)


def label(name, x, y, net):
    top.shapes(ly.layer(*TEXT[name])).insert(pya.DText(net, x, y))
    top.shapes(ly.layer(*PIN[name])).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# TRACKS
# A track is a Metal3 line at one height that collects every point registered on it.
tracks = {}


def on_track(net, y, x, scope=None):
    tracks.setdefault((net, round(y, 3), scope), []).append(x)


# The stage outputs take the kit's narrowest Metal3, for their capacitance.
NARROW = {f"O{k}{side}" for k in range(1, 5) for side in "PN"}


def draw_tracks():
    for (net, y, scope), xs in tracks.items():
        wire("m3", min(xs) - 0.1, y, max(xs) + 0.1, y, net, 0.2 if net in NARROW else 0.3)


def drop(net, x, y, track_y):
    """Metal2 from a Metal2 pad at (x, y) to a track."""
    if abs(y - track_y) > 1e-6:
        wire("m2", x, y, x, track_y, net)
    via("via2", x, track_y, net)
    on_track(net, track_y, x)


def jump(net, x, *ys, scope=None):
    """Metal4 joining tracks of one net at one x."""
    for y in ys:
        via("via3", x, y, net)
        on_track(net, y, x, scope if y in Y_RES + Y_FOLD else None)
    wire("m4", x, min(ys), x, max(ys), net)


def rise(net, x, y, track_y):
    """From a Metal2 pad up to Metal4, then along Metal4 to a track."""
    via("via2", x, y, net)
    via("via3", x, y, net)
    via("via3", x, track_y, net)
    on_track(net, track_y, x)
    wire("m4", x, y, x, track_y, net)


# DEVICES
cache = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = ly.create_cell(kind, "SG13_dev", params)
    return cache[key]


class Mos:
    """A kit transistor with its source and drain strips and a gate pin on Metal2.

    Strips alternate source and drain from the left. The poly fingers are joined by a bar on the
    gate side, which runs out past the device to a contact at `pin`, so that the strips may
    leave on either side."""

    def __init__(self, kind, w, l, ng, x, y, d, g, s, gate="bot", pin="left"):
        cell = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        self.x, self.y, self.wf = x, y, w / ng
        self.width = cell.dbbox_per_layer(layer("activ")).right
        strips = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.shapes(layer("m1")).each()})
        self.strips = [(x + (a + b) / 2, s if i % 2 == 0 else d) for i, (a, b) in enumerate(strips)]
        self.nets = {"d": d, "g": g, "s": s}
        for sx, net in self.strips:
            drawn["m1"].append((pya.DBox(sx - 0.08, y, sx + 0.08, y + self.wf), net))
        fingers = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.shapes(layer("poly")).each()})
        left, right = x + fingers[0][0], x + fingers[-1][1]
        if gate == "top":
            b0, b1 = y + self.wf + 0.16, y + self.wf + 0.54
        else:
            b0, b1 = y - 0.54, y - 0.16
        cy = (b0 + b1) / 2
        cx = x - 0.4 if pin == "left" else x + self.width + 0.4
        box("poly", min(left, cx - 0.2), b0, max(right, cx + 0.2), b1)
        box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        pad("m1", cx, cy, g, 0.3, 0.3)
        via("via1", cx, cy, g)
        self.gate = (cx, cy)

    def strip(self, i):
        return self.strips[i]

    def tap(self, i, y, to_track=None):
        """Via from strip i at height y (the strip is drawn out to y), then to a track."""
        sx, net = self.strips[i]
        if y < self.y or y > self.y + self.wf:
            wire("m1", sx, min(y, self.y + 0.1), sx, max(y, self.y + self.wf - 0.1), net, 0.16)
        via("via1", sx, y, net)
        if to_track is not None:
            drop(net, sx, y, to_track)

    def taps(self, net, y, to_track=None):
        for i, (sx, n) in enumerate(self.strips):
            if n == net:
                self.tap(i, y, to_track)

    def join(self, net, side):
        """Metal1 across the strips of net, beyond the active on one side, so that one via serves them."""
        xs = [sx for sx, n in self.strips if n == net]
        if len(xs) < 2:
            return
        y = self.y + self.wf + 0.35 if side == "up" else self.y - 0.35
        for sx in xs:
            wire("m1", sx, y, sx, self.y + self.wf / 2, net, 0.16)
        wire("m1", xs[0], y, xs[-1], y, net, 0.2)

    def tap_one(self, net, y, to_track):
        """One via on the middle strip of net, then to a track."""
        indices = [i for i, (sx, n) in enumerate(self.strips) if n == net]
        self.tap(indices[len(indices) // 2], y, to_track)

    def rail(self, net, y):
        """Metal1 from every strip of net straight to a rail at height y."""
        for sx, n in self.strips:
            if n == net:
                wire("m1", sx, y, sx, self.y + self.wf / 2, net, 0.16)

    def gate_to(self, track_y):
        drop(self.nets["g"], *self.gate, track_y)


def rppd(x0, yc, length, left, right):
    """A straight rppd along x from x0, centred on yc; its heads take vias up to Metal3."""
    cell = pcell("rppd", {"w": "1u", "l": f"{length:g}u", "b": "0"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R270, pya.DVector(x0, yc + 0.5))))
    heads = [(x0 - 0.28, left), (x0 + length + 0.28, right)]
    for hx, net in heads:
        drawn["m1"].append((pya.DBox(hx - 0.15, yc - 0.48, hx + 0.15, yc + 0.48), net))
        stack(hx, yc, "m1", "m3", net)
    return heads


def ptap(x0, x1, y0):
    cell = pcell("ptap1", {"w": f"{x1 - x0:g}u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, y0)))


def ntap(x0, x1, y0):
    cell = pcell("ntap1", {"w": f"{x1 - x0:g}u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, y0)))


# FLOOR PLAN
# Heights in um. Every column shares the rails, the bottom gate tracks and the row heights, so
# that seven slices stack at one pitch with the supplies and biases running through.
Y_VSS = 0.2          # substrate tie and VSS rail, 1 um tall
Y_LOW = [1.7, 2.3, 2.9, 3.5]   # gate tracks under the lower row: VBN, MODE and two local
Y_TAIL = 4.4         # lower NMOS row (tails, switches)
Y_MID = 8.8          # tail nodes and local nets between the rows
Y_PAIR = 9.4         # input pairs
Y_OUT = [9.7, 10.3]  # stage outputs over the pairs
Y_GATE = [12.8, 13.4, 14.0, 14.6]
# Each input of the DDA lies next to its other input, away from the references, which the ladder
# holds through a kilohm or so and would otherwise take up the input step and give it back slowly.
DDA_GATES = {"REFP": 12.2, "REFN": 12.8, "GP": 14.0, "GN": 14.6}
Y_RES = [15.6, 17.6, 19.6]
Y_HIGH = [20.9, 21.5, 22.1]
Y_NWELL = 22.6
Y_PMOS = 23.4
Y_OVER = [23.7, 24.3, 24.9, 25.5, 26.1, 26.9, 27.5, 28.1]
Y_VDD = 28.8         # well tie and VDDA rail, 1 um tall
DDA_FINGER = 2.1
PITCH_GAP = 0.9      # between devices of a row, room for the gate pin on the left


RAIL_STACK_START = 0.5
RAIL_STACK_PITCH = 3.0


def rails(x0, x1):
    ptap(x0, x1, Y_VSS)
    box("m1", x0, Y_VSS, x1, Y_VSS + 1, "VSS")
    box("m3", x0, Y_VSS + 0.1, x1, Y_VSS + 0.9, "VSS")
    ntap(x0, x1, Y_VDD)
    box("m1", x0, Y_VDD, x1, Y_VDD + 1, "VDDA")
    box("m3", x0, Y_VDD + 0.1, x1, Y_VDD + 0.9, "VDDA")
    box("nwell", x0 - 0.24, Y_NWELL, x1 + 0.24, Y_VDD + 1.24)
    x = x0 + RAIL_STACK_START
    while x < x1 - 0.4:
        stack(x, Y_VSS + 0.5, "m1", "m3", "VSS")
        stack(x, Y_VDD + 0.5, "m1", "m3", "VDDA")
        x += RAIL_STACK_PITCH


def to_vss(device):
    device.rail(device.nets["s"], Y_VSS + 0.5)


def to_vdd(device):
    device.rail(device.nets["s"], Y_VDD + 0.5)


# PREAMPLIFIER STAGE
# A stage's outputs leave over its pairs, the positive one low and the negative one high, and
# cross to the next stage on its gate tracks, 1.8 um apart, so that each output runs on one
# track from its own pairs to those of the next stage.
Y_NEXT = {"p": Y_GATE[0], "n": Y_GATE[3]}

# The gain stages fold their loads into pieces on four rows. The three upper rows hold pieces of
# one length at a pitch where their salicide block, pSD and EXTBlock merge; the short piece below
# keeps the kit's spacings, because a longer piece's block would reach its poly head. The straight
# 70 um loads set a 74 um column, and the outputs that crossed it carried 10 to 20 fF.
Y_FOLD = [15.7, 17.55, 18.9, 20.25]
FOLD_GAP = 1.6       # between the two sides' output heads


def output_heights(wf):
    return Y_OUT[0], max(Y_OUT[0] + 1.3, Y_PAIR + wf - 0.3)


def stage(x0, name, cells, pair, gates, outp, outn, loads, switch, inputs=None):
    """Unit cells in one row over their tails, loads above, mode switches on top.

    cells: (gate of the OUTN device, gate of the OUTP device, tail gate) for each unit cell, in
    the order drawn; successive cells mirror, so the two sides share one centroid. The DDA's pairs
    are wider than its straight loads and span them. The gain stages start with their pairs, on
    the previous stage's output tracks, under folded loads whose output heads face each other
    in the column's middle. inputs: the previous stage's outputs."""
    w, l, ng = pair
    long, short = loads
    tgf, modeb, mp, mn = f"{name}.TGF", f"{name}.MODEB", f"{name}.MP", f"{name}.MN"
    y_outp, y_outn = output_heights(w / ng)
    r0 = x0 + 1.0
    between = inputs is not None
    x = x0 + 1.0
    for k, (ga, gb, tg) in enumerate(cells):
        tail = f"{name}.TAIL{k}"
        devices = [(outn, ga), (outp, gb)]
        if k % 2:
            devices.reverse()
        start = x
        device_strips = []
        for d, g in devices:
            device = Mos("nmos", w, l, ng, x, Y_PAIR, d, g, tail, gate="top")
            device_strips += device.strips
            device.taps(tail, Y_MID, Y_MID)
            y = y_outp if d == outp else y_outn
            device.taps(d, y, y)
            device.gate_to(gates[g])
            x += device.width + PITCH_GAP
        middle = (start + x - PITCH_GAP) / 2
        tail_device = Mos("nmos", 4, 1, 1, middle - 0.84 + 0.4, Y_TAIL, tail, tg, "VSS")
        to_vss(tail_device)
        tail_device.tap(1, Y_MID, Y_MID)
        # one Metal2 bar over the cell's tail pads, which would otherwise leave notches
        xs = [sx for sx, net in device_strips + tail_device.strips if net == tail]
        wire("m2", min(xs), Y_MID, max(xs), Y_MID, tail, 0.5)
        tail_device.gate_to(Y_LOW[0] if tg == "VBN" else Y_LOW[2])
    pairs_end = x

    # mode decode and the tail switches
    inverter = Mos("nmos", 0.3, 0.13, 1, x, Y_TAIL, modeb, "MODE", "VSS")
    to_vss(inverter)
    inverter.tap(1, Y_TAIL + 0.15, Y_LOW[3])
    inverter.gate_to(Y_LOW[1])
    x += inverter.width + PITCH_GAP + 0.3
    on_switch = Mos("nmos", 1, 0.13, 1, x, Y_TAIL, tgf, "MODE", "VBN")
    on_switch.tap(0, Y_TAIL + 0.5, Y_LOW[0])
    on_switch.tap(1, Y_TAIL + 0.5, Y_LOW[2])
    on_switch.gate_to(Y_LOW[1])
    x += on_switch.width + PITCH_GAP + 0.3
    off_switch = Mos("nmos", 0.5, 0.13, 1, x, Y_TAIL, tgf, modeb, "VSS")
    to_vss(off_switch)
    off_switch.tap(1, Y_TAIL + 0.25, Y_LOW[2])
    off_switch.gate_to(Y_LOW[3])
    x += off_switch.width + 1.0

    if between:
        # the outputs leave their tracks over the pairs at the pairs' end, 1.8 um apart from there
        jump(outp, pairs_end + 0.3, y_outp, Y_NEXT["p"])
        jump(outn, pairs_end + 1.3, y_outn, Y_NEXT["n"])
        heads = folded_loads(x0, name, long, short, outp, outn, mp, mn)
        end = max(heads) + 0.5
        mp_lane = heads[-1]
        heads += [pairs_end + 0.3, pairs_end + 1.3]
    else:
        # loads: RP1 over RN1 over RN2 and RP2, each pair of one length side by side
        rp1 = rppd(r0, Y_RES[2], long, "VDDA", mp)
        rn1 = rppd(r0 + 1.2, Y_RES[1], long, "VDDA", mn)
        rn2 = rppd(r0 + 1.2, Y_RES[0], short, outn, mn)
        outn_head, mn_head = rn2[0][0], rn2[1][0]
        jump(mn, mn_head, Y_RES[0], Y_RES[1])
        rp2 = rppd(r0 + long - short, Y_RES[0], short, outp, mp)
        outp_head = rp2[0][0]
        jump("VDDA", rp1[0][0], Y_RES[2], Y_VDD + 0.5, scope=name)
        jump("VDDA", rn1[0][0], Y_RES[1], Y_VDD + 0.5, scope=name)
        # the DDA's heads lie over its pairs, so its outputs rise at the pairs' end
        jump(outn, outn_head, y_outn, Y_RES[0])
        jump(outp, outp_head, y_outp, Y_RES[0])
        jump(outn, pairs_end - 2.0, y_outn, Y_NEXT["n"])
        jump(outp, pairs_end + 0.3, y_outp, Y_NEXT["p"])
        jump(mp, rp1[1][0], Y_RES[0], Y_RES[2], Y_HIGH[0])
        jump(mn, rn1[1][0], Y_RES[1], Y_HIGH[1])
        heads = [rp1[0][0], rn1[0][0], mn_head, outn_head, outp_head, rp1[1][0], rn1[1][0], pairs_end - 2.0,
                 pairs_end + 0.3]
        end = r0 + long + 2.0
    while any(abs(x - head) < 0.8 for head in heads):
        x += 0.6
    jump(modeb, x, Y_LOW[3], Y_HIGH[2])
    eq_end = equaliser(x + 1.0, heads + [x], outp, outn)

    # mode switches across the upper three quarters of the loads, and the inverter's PMOS
    # A folded stage's MP switch stands at the column's far end, beside its side's lane, so that
    # MP and MN reach their switches alike.
    sw, sng = switch
    xp = x0 + 2.0
    for net, track in ((mp, Y_HIGH[0]), (mn, Y_HIGH[1])):
        width = pcell("pmos", {"w": f"{sw:g}u", "l": "0.13u", "ng": str(sng)}).dbbox_per_layer(layer("activ")).right
        far = between and net == mp
        device = Mos("pmos", sw, 0.13, sng, mp_lane - 1.5 - width if far else xp, Y_PMOS, net, modeb, "VDDA")
        to_vdd(device)
        device.taps(net, Y_PMOS + 0.3, track)
        device.gate_to(Y_HIGH[2])
        if not far:
            xp += device.width + PITCH_GAP + 0.6
    inverter_p = Mos("pmos", 0.6, 0.13, 1, xp, Y_PMOS, modeb, "MODE", "VDDA")
    to_vdd(inverter_p)
    inverter_p.tap(1, Y_PMOS + 0.3, Y_HIGH[2])
    if any(abs(inverter_p.gate[0] - head) < 0.8 for head in heads):
        raise ValueError(f"{name}: the MODE riser meets a load head")
    rise("MODE", *inverter_p.gate, Y_LOW[1])
    xp += inverter_p.width + PITCH_GAP

    return max(x, pairs_end, end, xp, eq_end) + 1.0


# The equaliser of a stage stands in the PMOS row beyond the mode devices. Its outputs reach it on
# two Metal4 risers from the output tracks and two short Metal3 tracks over the row, and its gate
# on the EQB track, which runs the length of the slice from the decision logic. EQB swings the
# whole supply as the track half starts, so it must pass both outputs alike: its track runs under
# the local tracks behind a VDDA shield, and the device is split into two halves whose gate pins
# stand beside the P strip of one and the N strip of the other. With the pin beside the P strip
# alone, P took 0.47 fF from EQB and N 0.17 fF, and the release put up to 40 mV on the last stage
# at slow_cold.
Y_EQB = 24.5
Y_EQ_SHIELD = 25.3
Y_EQ = {"p": 26.1, "n": 26.7}


def equaliser(x, risers, outp, outn):
    while any(abs(x - other) < 0.8 or abs(x + 1.0 - other) < 0.8 for other in risers):
        x += 0.6
    jump(outp, x, Y_NEXT["p"], Y_EQ["p"])
    jump(outn, x + 1.0, Y_NEXT["n"], Y_EQ["n"])
    left = Mos("pmos", 0.5, 0.13, 1, x + 2.2, Y_PMOS, outn, "EQB", outp, pin="left")
    right = Mos("pmos", 0.5, 0.13, 1, x + 2.2 + left.width + PITCH_GAP, Y_PMOS, outn, "EQB", outp, pin="right")
    for device in (left, right):
        device.taps(outp, Y_PMOS + 0.5, Y_EQ["p"])
        device.taps(outn, Y_PMOS + 0.5, Y_EQ["n"])
        device.gate_to(Y_EQB)
    on_track(outn, Y_EQ["n"], x)
    on_track(outp, Y_EQ["p"], right.strips[-1][0])
    shield_x = right.gate[0] + 0.8
    on_track("VDDA", Y_EQ_SHIELD, x - 0.6)
    jump("VDDA", shield_x, Y_EQ_SHIELD, Y_VDD + 0.5)
    return shield_x + 0.4


def folded_loads(x0, name, long, short, outp, outn, mp, mn):
    """RN2 and RP2 on the lowest row, RN1 and RP1 in three pieces each above them, the two sides
    mirrored about the column's middle. Returns the x of every Metal4 riser, the MP lane last."""
    # three equal pieces, 10 nm short of the straight load in all, where LVS allows 1 %
    pieces = [round(long / 3, 2)] * 3
    a_end = x0 + 1.3 + max(pieces + [short])
    b_start = a_end + FOLD_GAP
    n1, n2, p1, p2 = (f"{name}.{net}" for net in ("N1", "N2", "P1", "P2"))

    # negative side, ending at the middle
    rn2 = rppd(a_end - short, Y_FOLD[0], short, mn, outn)
    rn1c = rppd(a_end - pieces[0], Y_FOLD[1], pieces[0], mn, n1)
    rn1b = rppd(a_end - pieces[1], Y_FOLD[2], pieces[1], n2, n1)
    rn1a = rppd(a_end - pieces[2], Y_FOLD[3], pieces[2], n2, "VDDA")
    middle_n = rn2[1][0]
    jump(outn, middle_n, Y_NEXT["n"], Y_FOLD[0])
    jump(n1, middle_n, Y_FOLD[1], Y_FOLD[2])
    jump("VDDA", middle_n, Y_FOLD[3], Y_VDD + 0.5, scope=name)
    outer_n = rn1c[0][0]
    on_track(mn, Y_FOLD[0], rn2[0][0])
    jump(mn, outer_n, Y_FOLD[0], Y_FOLD[1])
    on_track(n2, Y_FOLD[3], rn1a[0][0])
    jump(n2, rn1b[0][0], Y_FOLD[2], Y_FOLD[3])
    jump(mn, outer_n - 0.7, Y_FOLD[1], Y_HIGH[1])

    # positive side, its mirror image
    rp2 = rppd(b_start, Y_FOLD[0], short, outp, mp)
    rp1c = rppd(b_start, Y_FOLD[1], pieces[0], p1, mp)
    rp1b = rppd(b_start, Y_FOLD[2], pieces[1], p1, p2)
    rp1a = rppd(b_start, Y_FOLD[3], pieces[2], "VDDA", p2)
    middle_p = rp2[0][0]
    jump(outp, middle_p, Y_NEXT["p"], Y_FOLD[0])
    jump(p1, middle_p, Y_FOLD[1], Y_FOLD[2])
    jump("VDDA", middle_p, Y_FOLD[3], Y_VDD + 0.5, scope=name)
    outer_p = rp1c[1][0]
    on_track(mp, Y_FOLD[0], rp2[1][0])
    jump(mp, outer_p, Y_FOLD[0], Y_FOLD[1])
    on_track(p2, Y_FOLD[3], rp1a[1][0])
    jump(p2, rp1b[1][0], Y_FOLD[2], Y_FOLD[3])
    jump(mp, outer_p + 0.7, Y_FOLD[1], Y_HIGH[0])

    return [middle_n, middle_p, outer_n, outer_n - 0.7, rn1b[0][0], outer_p, rp1b[1][0], outer_p + 0.7]


def dda_cells():
    a = ("GP", "REFP")
    b = ("REFN", "GN")
    order = [(a, 1), (b, 1), (b, 2), (a, 2), (a, 3), (b, 3), (b, 4), (a, 4)]
    return [(g[0], g[1], "VBN" if k == 1 else "dda.TGF") for g, k in order]


def gain_cells(name):
    return [("INP", "INN", "VBN" if k == 0 else f"{name}.TGF") for k in range(4)]


# LOGIC COLUMNS
# NMOS on the lower row with their gates up, PMOS on the upper row with their gates down. A net
# of the NMOS takes a low track and a net of the PMOS a high one, so the Metal2 from the two rows
# never meet, and a net on both rows joins its tracks with Metal4.
Y_LOGIC_LOW = [7.0 + 0.6 * i for i in range(13)]
Y_LOGIC_HIGH = [15.2 + 0.6 * i for i in range(12)]


def logic(x0, nmos, pmos, low, high, mirror=None, ends={}):
    """mirror: the index of the centre device in each row; the devices after it take their gate
    pins on the right. ends: nets whose two rows join at their left or right end."""
    centre_n, centre_p = mirror if mirror else (len(nmos), len(pmos))
    start_n = start_p = x0 + 1.0
    if mirror:
        def reach(kind, devices, centre):
            widths = [pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}).dbbox_per_layer(layer("activ")).right
                      for w, l, ng, *nets in devices]
            return sum(width + PITCH_GAP for width in widths[:centre]) + widths[centre] / 2
        left_n, left_p = reach("nmos", nmos, centre_n), reach("pmos", pmos, centre_p)
        start_n += max(left_n, left_p) - left_n
        start_p += max(left_n, left_p) - left_p
    def row(kind, devices, x, y, rail, rail_y, gate, centre, taps, toward_drain):
        for k, (w, l, ng, d, g, s) in enumerate(devices):
            device = Mos(kind, w, l, ng, x, y, d, g, s, gate=gate, pin="right" if k > centre else "left")
            for net in {d, s}:
                if net == rail:
                    device.rail(net, rail_y)
                else:
                    device.join(net, toward_drain if net == d else {"up": "down", "down": "up"}[toward_drain])
                    device.tap_one(net, y + device.wf / 2, taps[net])
            device.gate_to(taps[g])
            x += device.width + PITCH_GAP
        return x

    end = row("nmos", nmos, start_n, Y_TAIL, "VSS", Y_VSS + 0.5, "top", centre_n, low, "up")
    x = row("pmos", pmos, start_p, Y_PMOS, "VDDA", Y_VDD + 0.5, "bot", centre_p, high, "down")
    x = max(x, end)
    for net in sorted(set(low) & set(high)):
        if net in ends:
            # at the net's own outer end, so that the two sides of a pair reach equally far
            points = tracks[(net, low[net], None)] + tracks[(net, high[net], None)]
            jump(net, min(points) if ends[net] == "left" else max(points), low[net], high[net])
            continue
        jump(net, x + (0.6 if ends else 0), low[net], high[net])
        x += 0.6
    return x + (1.1 if ends else 0.5)


def cal(x0):
    nmos = [(0.6, 0.13, 1, "CALB", "CAL", "VSS"),
            (4, 0.13, 2, "GP", "CALB", "INP"), (4, 0.13, 2, "GN", "CALB", "INN"),
            (4, 0.13, 2, "GP", "CAL", "REFP"), (4, 0.13, 2, "GN", "CAL", "REFN")]
    pmos = [(1.2, 0.13, 1, "CALB", "CAL", "VDDA"),
            (12, 0.13, 4, "GP", "CAL", "INP"), (12, 0.13, 4, "GN", "CAL", "INN"),
            (12, 0.13, 4, "GP", "CALB", "REFP"), (12, 0.13, 4, "GN", "CALB", "REFN")]
    low = {"INP": 7.0, "INN": 7.6, "CAL": 8.2, "CALB": 8.8} | DDA_GATES
    high = {net: 15.4 + 0.6 * i for i, net in enumerate(["REFP", "REFN", "CAL", "GP", "GN", "CALB", "INP", "INN"])}
    return logic(x0, nmos, pmos, low, high)


# The latch is drawn mirrored about its tail device, with the clock inverter split into halves
# beside it. Each pair of nets takes two neighbouring tracks between two quiet ones, so that the
# two sides couple to the same nets: with the tracks in no such order, the couplings (QN onto B
# alone, for one) gave the latch about 45 mV of offset at its input.
LATCH_LOW = {"latch.CLKB": 5.8, "latch.TAIL": 6.4, "CLKL": 7.0, "latch.FN": 8.2, "latch.FP": 8.8, "latch.A": 10.0,
             "latch.B": 10.6, "QN": 13.6, "QP": 14.2}
LATCH_HIGH = {"CLKL": 15.6, "latch.CLKB": 16.2, "latch.X": 16.8, "latch.FN": 18.0, "latch.FP": 18.6,
              "latch.A": 19.8, "latch.B": 20.4, "QN": 21.6, "QP": 22.2}
LATCH_INPUTS = (11.8, 12.4)
LATCH_SHIELDS = {"VSS": (Y_VSS + 0.5, [7.6, 9.4, 11.2, 13.0, 14.8]), "VDDA": (Y_VDD + 0.5, [17.4, 19.2, 21.0, 22.8])}


def latch(x0, inp, inn):
    # right half devices have drain and source exchanged, so that their strips mirror the left half
    nmos = [(2.4, 0.13, 2, "QN", "A", "VSS"), (2, 0.13, 2, "A", "FN", "VSS"), (1, 0.13, 1, "A", "B", "VSS"),
            (2, 0.13, 2, "FN", "INP", "TAIL"), (1.4, 0.13, 1, "CLKB", "CLKL", "VSS"),
            (0.8, 0.13, 1, "TAIL", "CLKL", "VSS"),
            (1.4, 0.13, 1, "VSS", "CLKL", "CLKB"), (2, 0.13, 2, "FP", "INN", "TAIL"),
            (1, 0.13, 1, "VSS", "A", "B"), (2, 0.13, 2, "B", "FP", "VSS"), (2.4, 0.13, 2, "QP", "B", "VSS")]
    pmos = [(0.8, 0.13, 1, "QN", "A", "VDDA"), (0.3, 0.13, 1, "FN", "CLKL", "VDDA"), (2.8, 0.13, 2, "A", "B", "X"),
            (0.35, 0.13, 1, "CLKB", "CLKL", "VDDA"), (7.4, 0.13, 2, "X", "CLKB", "VDDA"),
            (0.35, 0.13, 1, "VDDA", "CLKL", "CLKB"), (2.8, 0.13, 2, "B", "A", "X"),
            (0.3, 0.13, 1, "VDDA", "CLKL", "FP"), (0.8, 0.13, 1, "VDDA", "B", "QP")]
    names = {"A": "latch.A", "B": "latch.B", "FN": "latch.FN", "FP": "latch.FP", "TAIL": "latch.TAIL",
             "X": "latch.X", "CLKB": "latch.CLKB", "INP": inp, "INN": inn}

    def rename(devices):
        return [(w, l, ng, *(names.get(n, n) for n in nets)) for w, l, ng, *nets in devices]

    low = LATCH_LOW | {inp: LATCH_INPUTS[0], inn: LATCH_INPUTS[1]}
    end = logic(x0, rename(nmos), rename(pmos), low, LATCH_HIGH, mirror=(len(nmos) // 2, len(pmos) // 2),
                ends={"latch.FN": "left", "latch.A": "right", "latch.FP": "right", "latch.B": "left"})

    # quiet tracks across the latch, tied to the rails at both ends
    for net, (rail, ys) in LATCH_SHIELDS.items():
        for x in (x0 + 2.0, end - 0.1 if net == "VSS" else end + 0.5):
            jump(net, x, rail, *ys)
    return end + 1.0


def decision_logic(x0):
    """DONE = QP nand QN, EQN = DONE nand CLKL, and two inverters from EQN drive the EQB track;
    CLKL comes along its low latch track."""
    nmos = [(1, 0.13, 1, "eq.DONE", "QP", "eq.ND"), (1, 0.13, 1, "eq.ND", "QN", "VSS"),
            (1, 0.13, 1, "eq.EQN", "eq.DONE", "eq.NE"), (1, 0.13, 1, "eq.NE", "CLKL", "VSS"),
            (2, 0.13, 1, "eq.EQ", "eq.EQN", "VSS"), (4, 0.13, 2, "EQB", "eq.EQ", "VSS")]
    pmos = [(1, 0.13, 1, "eq.DONE", "QP", "VDDA"), (1, 0.13, 1, "eq.DONE", "QN", "VDDA"),
            (0.5, 0.13, 1, "eq.EQN", "eq.DONE", "VDDA"), (1.5, 0.13, 1, "eq.EQN", "CLKL", "VDDA"),
            (4, 0.13, 2, "eq.EQ", "eq.EQN", "VDDA"), (8, 0.13, 4, "EQB", "eq.EQ", "VDDA")]
    # DONE, EQN, EQ and EQB each switch against the next, so their tracks keep a free one between
    low = {"CLKL": LATCH_LOW["CLKL"], "eq.ND": 7.6, "eq.NE": 8.2, "eq.DONE": 9.4, "EQB": 10.6, "eq.EQN": 11.2,
           "eq.EQ": 12.4, "QN": LATCH_LOW["QN"], "QP": LATCH_LOW["QP"]}
    high = {"eq.EQ": 16.4, "eq.EQN": 17.6, "eq.DONE": 18.8, "EQB": 20.0, "CLKL": 20.6, "QN": LATCH_HIGH["QN"],
            "QP": LATCH_HIGH["QP"]}
    x = logic(x0, nmos, pmos, low, high, ends={"eq.DONE": "left", "eq.EQN": "left", "eq.EQ": "left"})
    jump("EQB", x, high["EQB"], Y_EQB)
    return x + 1.0


def srlatch(x0):
    # SN is the latch's QN and RN its QP, on the latch's tracks
    nmos = [(2.8, 0.13, 2, "OUT", "QN", "sr.N3"), (2.8, 0.13, 2, "sr.N3", "sr.STATEB", "VSS"),
            (0.5, 0.13, 1, "sr.STATE", "sr.STATEB", "sr.N1"), (0.5, 0.13, 1, "sr.N1", "QN", "VSS"),
            (0.5, 0.13, 1, "sr.N2", "QP", "VSS"), (0.5, 0.13, 1, "sr.STATEB", "sr.STATE", "sr.N2"),
            (2.8, 0.13, 2, "sr.N4", "sr.STATE", "VSS"), (2.8, 0.13, 2, "OUTB", "QP", "sr.N4")]
    pmos = [(3, 0.13, 2, "OUT", "QN", "VDDA"), (0.3, 0.13, 1, "OUT", "sr.STATEB", "VDDA"),
            (3, 0.13, 2, "sr.STATE", "QN", "VDDA"), (0.5, 0.13, 1, "sr.STATE", "sr.STATEB", "VDDA"),
            (0.5, 0.13, 1, "sr.STATEB", "sr.STATE", "VDDA"), (3, 0.13, 2, "sr.STATEB", "QP", "VDDA"),
            (0.3, 0.13, 1, "OUTB", "sr.STATE", "VDDA"), (3, 0.13, 2, "OUTB", "QP", "VDDA")]
    low = {"sr.N1": 7.6, "sr.N2": 8.2, "sr.N3": 8.8, "sr.N4": 9.4, "sr.STATE": 10.0, "OUT": 10.6,
           "sr.STATEB": 11.8, "OUTB": 12.4, "QN": LATCH_LOW["QN"], "QP": LATCH_LOW["QP"]}
    high = {"sr.STATE": 15.6, "OUT": 16.2, "sr.STATEB": 17.6, "OUTB": 18.2, "QN": LATCH_HIGH["QN"], "QP": LATCH_HIGH["QP"]}
    return logic(x0, nmos, pmos, low, high)


# TRIM DAC
# The unit sources stand in columns of TRIM_ROWS on one poly gate each, a column holding units of
# one source only; the columns are mirrored about the array's centre, with a dummy column at each
# end. Unused places at the top of a column are dummies with drain and source on VSS.
Y_TRIM = {net: 15.2 + 0.6 * i for i, net in enumerate(["D4", "F4", "D3", "F3", "D2", "F2", "D1", "F1", "D0", "F0"])}
Y_SUM = 21.2
Y_MODE_HIGH = 21.8
ROW_PITCH = TRIM_UNIT_W + 0.3
DUMMY_GAP = 0.3


def trim_columns():
    left, centre, right = [], [], []
    for net, units in sorted(TRIM_UNITS.items(), key=lambda item: -item[1]):
        count = -(-units // TRIM_ROWS)
        fills = [units // count + (1 if i < units % count else 0) for i in range(count)]
        for i in range(count // 2):
            left.append((net, fills[2 * i]))
            right.append((net, fills[2 * i + 1]))
        if count % 2:
            centre.append((net, fills[-1]))
    return [("VSS", 0)] + left + centre + right[::-1] + [("VSS", 0)]


def trim(x0):
    names = {f"D{b}": f"trim.D{b}" for b in range(5)} | {f"F{b}": f"trim.F{b}" for b in range(5)}
    columns = trim_columns()
    pitch = TRIM_UNIT_L + 0.68 + 0.5
    x = x0 + 1.2
    first = x
    for net, used in columns:
        # dummies sit DUMMY_GAP higher, so that their poly stands apart and is tied to VSS
        rows = [Y_TAIL + row * ROW_PITCH + (DUMMY_GAP if row >= used else 0) for row in range(TRIM_ROWS)]
        for row, y in enumerate(rows):
            unit = Mos_unit(x, y, names[net] if row < used else "VSS")
        source_x, drain_x = unit.strips[0][0], unit.strips[1][0]
        top_y = rows[-1] + TRIM_UNIT_W
        contact_y = top_y + 0.35
        wire("m1", source_x, Y_VSS + 0.5, source_x, contact_y if used < TRIM_ROWS else top_y - 0.1, "VSS", 0.16)
        for y in rows[used:]:
            box("m1", source_x, y + TRIM_UNIT_W / 2 - 0.1, drain_x, y + TRIM_UNIT_W / 2 + 0.1, "VSS")
        if used < TRIM_ROWS:
            middle = x + 0.34 + TRIM_UNIT_L / 2
            box("poly", x + 0.34, top_y + 0.1, x + 0.34 + TRIM_UNIT_L, contact_y + 0.2)
            box("cont", middle - 0.08, contact_y - 0.08, middle + 0.08, contact_y + 0.08)
            wire("m1", source_x, contact_y, middle, contact_y, "VSS")
        if used:
            d = names[net]
            wire("m1", drain_x, Y_TAIL + 0.1, drain_x, rows[used - 1] + TRIM_UNIT_W - 0.1, d, 0.16)
            y = rows[used - 1] + TRIM_UNIT_W / 2
            via("via1", drain_x, y, d)
            drop(d, drain_x, y, Y_TRIM[net])
        x += pitch
    last = x - pitch + TRIM_UNIT_L + 0.68

    # one poly bar under the array gates every column on VBT
    b0, b1 = Y_TAIL - 0.54, Y_TAIL - 0.16
    cx = first - 0.4
    box("poly", cx - 0.2, b0, last, b1)
    cy = (b0 + b1) / 2
    box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    pad("m1", cx, cy, "VBT", 0.3, 0.3)
    via("via1", cx, cy, "VBT")
    drop("VBT", cx, cy, Y_LOW[2])

    # switches: each NMOS with a PMOS beside it, their Metal2 apart in x
    x = last + 1.5
    slots = []
    for b in range(4, -1, -1):
        d, f, bit, inverse = names[f"D{b}"], names[f"F{b}"], f"B{b}", f"trim.BB{b}"
        slots.append(((d, "MODE", f), (f, "MODE", "VDDA"), None))
        slots.append((("trim.SUM", bit, d), (inverse, bit, "VDDA"), bit))
    slots.append((("O1P", "SIGN", "trim.SUM"), ("O1N", "SIGN", "trim.SUM"), "SIGN"))
    track = {net: y for net, y in ((names[n], y) for n, y in Y_TRIM.items())}
    track |= {"trim.SUM": Y_SUM, "O1P": output_heights(DDA_FINGER)[0], "O1N": output_heights(DDA_FINGER)[1]}
    for (nd, ng_, ns), (pd, pg, ps), link in slots:
        n = Mos("nmos", 1, 0.13, 1, x, Y_TAIL, nd, ng_, ns, gate="bot")
        for i, (sx, net) in enumerate(n.strips):
            n.tap(i, Y_TAIL + 0.5, track[net])
        p = Mos("pmos", 1, 0.13, 1, x + 1.3, Y_PMOS, pd, pg, ps, gate="bot")
        for i, (sx, net) in enumerate(p.strips):
            if net == "VDDA":
                p.rail(net, Y_VDD + 0.5)
            elif net in track:
                p.tap(i, Y_PMOS + 0.5, track[net])
        if pd.startswith("trim.BB"):
            x = dump_switch(x, p, pd, ns, link)
        if link is None:
            n.gate_to(Y_LOW[1])
            p.gate_to(Y_MODE_HIGH)
        else:
            (nx, ny), (px, py) = n.gate, p.gate
            via("via2", nx, ny, link)
            via("via2", px, py, link)
            jump(link, nx, ny, 7.0)
            jump(link, px, 7.0, py)
        x += 2.6
    jump("MODE", x, Y_LOW[1], Y_MODE_HIGH)
    return x + 1.0


def dump_switch(x, inverter_pmos, inverse, drain, bit):
    """A bit's dump switch, an NMOS from VDDA to the bit's drain on the bit's inverse, and the
    inverter's NMOS, in the lower row to the right of the slot's switches; the inverter's PMOS
    is the slot's own."""
    inverter = Mos("nmos", 0.5, 0.13, 1, x + 2.6, Y_TAIL, inverse, bit, "VSS", gate="bot")
    dump = Mos("nmos", 1, 0.13, 1, x + 3.9, Y_TAIL, "VDDA", inverse, drain, gate="bot")
    inverter.rail("VSS", Y_VSS + 0.5)
    via("via2", *inverter.gate, bit)
    jump(bit, inverter.gate[0], inverter.gate[1], 7.0)

    # the inverse from the PMOS's drain down to the NMOS's drain and on to the dump gate
    (px, _), (nx, _) = inverter_pmos.strips[1], inverter.strips[1]
    inverter_pmos.tap(1, Y_PMOS + 0.5)
    inverter.tap(1, Y_TAIL + 0.5)
    wire("m2", px, Y_PMOS + 0.5, nx, Y_PMOS + 0.5, inverse)
    wire("m2", nx, Y_PMOS + 0.5, nx, Y_TAIL + 0.5, inverse)
    gx, gy = dump.gate
    wire("m1", nx, gy, nx, Y_TAIL + 0.2, inverse, 0.16)
    wire("m1", nx, gy, gx, gy, inverse)

    # the drain to its track, and the dump's VDDA on one Metal2 line up to the rail
    dump.tap(0, Y_TAIL + 0.5, Y_TRIM[drain.split(".")[1]])
    (vx, _) = dump.strips[1]
    dump.tap(1, Y_TAIL + 0.5)
    wire("m2", vx, Y_TAIL + 0.5, vx, Y_VDD + 0.5, "VDDA")
    # beside one of the rail's via stacks the line joins that stack's pad instead of its own via
    stack_x = RAIL_STACK_START + RAIL_STACK_PITCH * round((vx - RAIL_STACK_START) / RAIL_STACK_PITCH)
    if abs(stack_x - vx) < 0.6:
        box("m2", min(vx, stack_x) - 0.15, Y_VDD + 0.25, max(vx, stack_x) + 0.15, Y_VDD + 0.75, "VDDA")
    else:
        via("via1", vx, Y_VDD + 0.5, "VDDA")
    return x + 3.0


class Mos_unit:
    """One trim unit, drawn by the kit's PCell; its gate is the column's poly."""

    def __init__(self, x, y, drain):
        cell = pcell("nmos", {"w": f"{TRIM_UNIT_W:g}u", "l": f"{TRIM_UNIT_L:g}u", "ng": "1"})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        strips = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.shapes(layer("m1")).each()})
        self.strips = [(x + (a + b) / 2, net) for (a, b), net in zip(strips, ("VSS", drain))]


def gain_gates(inp, inn):
    return {inp: Y_GATE[0], inn: Y_GATE[3]}


def gain_cells(name, inp, inn):
    return [(inp, inn, "VBN" if k == 0 else f"{name}.TGF") for k in range(4)]


def check_spacing():
    """Metal of two nets closer than the kit's spacing, found before the DRC and LVS runs."""
    for name, shapes in drawn.items():
        space = SPACE[name]
        items = sorted(shapes, key=lambda item: item[0].left)
        for i, (a, net_a) in enumerate(items):
            for b, net_b in items[i + 1:]:
                if b.left >= a.right + space:
                    break
                dx = max(b.left - a.right, a.left - b.right, 0)
                dy = max(b.bottom - a.top, a.bottom - b.top, 0)
                if net_a == net_b:
                    continue
                if dx * dx + dy * dy < space * space - 1e-9:
                    problems.append(f"{name}: {net_a} {a} and {net_b} {b}")


def check_notches():
    """Gaps under the spacing within one net, as the DRC deck sees them."""
    for name, space in SPACE.items():
        region = pya.Region(top.begin_shapes_rec(layer(name))).merged()
        for pair in region.space_check(int(round(space / ly.dbu))).each():
            problems.append(f"{name}: gap at {pair.to_dtype(ly.dbu).bbox()}")


def label_ports():
    for net in ["INP", "INN", "REFP", "REFN", "CAL", "CLKL", "SIGN", "B4", "B3", "B2", "B1", "B0",
                "MODE", "VBN", "VBT", "OUT"]:
        keys = sorted((key[1], key) for key in tracks if key[0] == net)
        y = keys[0][0]
        label("m3", min(tracks[keys[0][1]]), y, net)
    label("m3", 1.0, Y_VSS + 0.5, "VSS")
    label("m3", 1.0, Y_VDD + 0.5, "VDDA")


# SLICE
# the trim DAC first, so that the cal switches sit beside the DDA and its inputs stay short
x = trim(0.0)
x = cal(x)
x = stage(x, "dda", dda_cells(), (2 * DDA_FINGER, 0.53, 2), DDA_GATES, "O1P", "O1N", (39.55, 13), (8, 4))
x = stage(x, "gain2", gain_cells("gain2", "O1P", "O1N"), (2.5, 0.16, 1), gain_gates("O1P", "O1N"), "O2P", "O2N",
          (3 * 18.7 + 0.55, 18.7), (4, 2), inputs=("O1P", "O1N"))
for k, (inp, inn, outp, outn) in enumerate([("O2P", "O2N", "O3P", "O3N"), ("O3P", "O3N", "O4P", "O4N")]):
    name = f"gain{k + 3}"
    x = stage(x, name, gain_cells(name, inp, inn), (1, 0.13, 1), gain_gates(inp, inn), outp, outn,
              (3 * 23 + 0.55, 23), (4, 2), inputs=(inp, inn))
# the positive output crosses under the negative one's latch track before that begins
jump("O4P", x - 0.7, Y_NEXT["p"], LATCH_INPUTS[0])
jump("O4N", x + 0.5, Y_NEXT["n"], LATCH_INPUTS[1])
x = latch(x, "O4P", "O4N")
x = srlatch(x)
x = decision_logic(x)
rails(0.0, x)
draw_tracks()
label_ports()
check_spacing()
check_notches()

for problem in problems:
    print("layout:", problem)
os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
ly.write(OUT_GDS)
size = top.dbbox()
print(f"slice: {size.width():.2f} x {size.height():.2f} um, {len(problems)} spacing problems")

# picture of the layout, given with -rd png=FILE
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(OUT_GDS, True)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.zoom_fit()
    view.save_image(png, 2400, int(2400 * size.height() / size.width()) + 40)
