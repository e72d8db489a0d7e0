import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(kit, "python"),
                os.path.join(kit, "python/pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vga_cmfb")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "NWell": (31, 0), "Metal5": (67, 0),
    "pSD": (14, 0), "TopMetal1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

# mos pcell geometry, finger pitch l + 0.38 um
STRIP = (0.07, 0.23)
GATE_START = 0.34
RING = 1.0
WIRE = 0.4

# The kit's deck may skip the spacing of wells joined through a pmos, so it is held here by construction.
# NBL.d asks 2.2 um from a tap's nBuLay to a well on another net.
WELL_SPACE = 3.0
WELL_MARGIN = 0.24 + RING + 0.5


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y):
    top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def um(value):
    return f"{round(value, 3)}u"


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    box("Metal2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    box("Metal3", x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def via3(x, y):
    box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal3", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    box("Metal4", x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def strip_via1(x, y):
    """Via1 on a 0.16 um strip, narrow enough for strips at the 0.51 um finger pitch."""
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def wire(name, points, width=WIRE):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    top.shapes(layer[name]).insert(path)


def gate_contact(x1, x2, y):
    box("Cont", (x1 + x2) / 2 - 0.08, y - 0.08, (x1 + x2) / 2 + 0.08, y + 0.08)


class Mos:
    """Gate strap on top, even strips on a Metal2 bar, odd strips on a Metal1 bar below."""

    def __init__(self, pcell, x, y, w, l, ng):
        self.x, self.y, self.l, self.ng = x, y, l, ng
        self.height = w / ng
        self.pitch = l + 0.38
        place(pcell, {"w": um(w), "l": um(l), "ng": ng}, x, y)

    def strip(self, index):
        left = self.x + index * self.pitch
        return left + STRIP[0], left + STRIP[1]

    def gate(self, index):
        left = self.x + index * self.pitch + GATE_START
        return left, left + self.l

    def draw(self):
        top_edge = self.y + self.height
        box("GatPoly", self.gate(0)[0], top_edge + 0.18, self.gate(self.ng - 1)[1], top_edge + 0.60)
        for index in range(self.ng):
            gate_contact(*self.gate(index), top_edge + 0.39)
        self.gate_y = top_edge + 0.39
        box("Metal1", self.gate(0)[0], top_edge + 0.24, self.gate(self.ng - 1)[1], top_edge + 0.54)

        self.drain_y = self.y - 0.47
        for index in range(1, self.ng, 2):
            box("Metal1", self.strip(index)[0], self.y - 0.62, self.strip(index)[1], self.y + 0.1)
        box("Metal1", self.strip(1)[0], self.y - 0.62, self.strip(self.ng - 1)[1], self.y - 0.32)

        self.source_y = self.y + self.height / 2
        for index in range(0, self.ng + 1, 2):
            centre = sum(self.strip(index)) / 2
            via1(centre, self.source_y)
        self.left = self.x - 0.18
        self.right = self.x + self.ng * self.pitch + 0.48
        self.bottom = self.y - 0.62
        self.top = top_edge + 0.60


def ring(left, bottom, right, top_edge, pcell):
    """Tap bars around an inner box, joined by one Metal1 ring; returns the ring's centre line."""
    width = right - left + 2 * RING
    height = top_edge - bottom - 0.6
    place(pcell, {"w": um(width), "l": um(RING)}, left - RING, bottom - RING)
    place(pcell, {"w": um(width), "l": um(RING)}, left - RING, top_edge)
    place(pcell, {"w": um(RING), "l": um(height)}, left - RING, bottom + 0.3)
    place(pcell, {"w": um(RING), "l": um(height)}, right, bottom + 0.3)
    outer = db.Region(db.DBox(left - RING + 0.08, bottom - RING + 0.08,
                              right + RING - 0.08, top_edge + RING - 0.08).to_itype(layout.dbu))
    inner = db.Region(db.DBox(left - 0.08, bottom - 0.08, right + 0.08, top_edge + 0.08).to_itype(layout.dbu))
    top.shapes(layer["Metal1"]).insert(outer - inner)
    # the bars' own pSD leaves notches at the corners
    if pcell == "ptap1":
        outer = db.Region(db.DBox(left - RING - 0.03, bottom - RING - 0.03,
                                  right + RING + 0.03, top_edge + RING + 0.03).to_itype(layout.dbu))
        inner = db.Region(db.DBox(left + 0.03, bottom + 0.03, right - 0.03, top_edge - 0.03).to_itype(layout.dbu))
        top.shapes(layer["pSD"]).insert(outer - inner)
    if pcell == "ntap1":
        box("NWell", left - RING - 0.24, bottom - RING - 0.24, right + RING + 0.24, top_edge + RING + 0.24)
    half = RING / 2
    return left - half, bottom - half, right + half, top_edge + half


# nmos diode loads, abba in one row: drains a, vss, b, vss, a
NMOS_W, NMOS_L = 5.25, 1.0
nmos_pitch = NMOS_L + 0.38
nmos_x = -(3 * nmos_pitch + 1.68) / 2
nmos_y = 2.2
for index in range(4):
    place("nmos", {"w": um(NMOS_W), "l": um(NMOS_L), "ng": 1}, nmos_x + index * nmos_pitch, nmos_y)


def nmos_strip(index):
    left = nmos_x + index * nmos_pitch
    return left + STRIP[0], left + STRIP[1]


def nmos_gate(index):
    left = nmos_x + index * nmos_pitch + GATE_START
    return left, left + NMOS_L


# a gates: heads below, joined to both a drains (cmfb)
for index in (0, 3):
    box("GatPoly", nmos_gate(index)[0], nmos_y - 0.60, nmos_gate(index)[1], nmos_y - 0.18)
    gate_contact(*nmos_gate(index), nmos_y - 0.39)
for index in (0, 4):
    box("Metal1", nmos_strip(index)[0], nmos_y - 0.53, nmos_strip(index)[1], nmos_y + 0.1)
box("Metal1", nmos_strip(0)[0], nmos_y - 0.53, nmos_strip(4)[1], nmos_y - 0.25)
cmfb_y = nmos_y - 0.39

# b gates: strap on top, joined to the b drain (dump)
nmos_top = nmos_y + NMOS_W
box("GatPoly", nmos_gate(1)[0], nmos_top + 0.18, nmos_gate(2)[1], nmos_top + 0.60)
for index in (1, 2):
    gate_contact(*nmos_gate(index), nmos_top + 0.39)
box("Metal1", nmos_gate(1)[0] + 0.13, nmos_top + 0.24, nmos_gate(2)[1] - 0.13, nmos_top + 0.54)
box("Metal1", nmos_strip(2)[0], nmos_top - 0.1, nmos_strip(2)[1], nmos_top + 0.30)
dump_y = nmos_top + 0.39

# end dummies with gate and both diffusions on vss, each its own pcell because the row ends are drains
DUMMY_GAP = 0.5
dummy_width = NMOS_L + 0.68
dummy_xs = (nmos_x - DUMMY_GAP - dummy_width, nmos_x + 3 * nmos_pitch + 1.68 + DUMMY_GAP)
for x in dummy_xs:
    place("nmos", {"w": um(NMOS_W), "l": um(NMOS_L), "ng": 1}, x, nmos_y)
    box("GatPoly", x + GATE_START, nmos_top + 0.18, x + GATE_START + NMOS_L, nmos_top + 0.60)
    gate_contact(x + GATE_START, x + GATE_START + NMOS_L, nmos_top + 0.39)
    for offset in (0, nmos_pitch):
        box("Metal1", x + offset + STRIP[0], nmos_top - 0.1, x + offset + STRIP[1], nmos_top + 0.30)

nmos_ring = ring(dummy_xs[0] - 0.6, nmos_y - 1.2, dummy_xs[1] + dummy_width + 0.6, nmos_top + 1.25, "ptap1")
for index in (1, 3):
    box("Metal1", nmos_strip(index)[0], nmos_top - 0.1, nmos_strip(index)[1], nmos_ring[3])
for x in dummy_xs:
    box("Metal1", x + STRIP[0], nmos_top + 0.24, x + nmos_pitch + STRIP[1], nmos_ring[3])
block_bottom = nmos_ring[1] - RING / 2 - 1.0

# degeneration resistor on the axis, source_s on top and source_r below
rppd_y = nmos_ring[3] + RING / 2 + 2.1
place("rppd", {"w": "0.5u", "l": "20u"}, -0.25, rppd_y)
rppd_top = (0, rppd_y + 20.28)
rppd_bottom = (0, rppd_y - 0.28)

# input pair, one n-well a side on its own source, the gap wide enough for rppd
PAIR_W, PAIR_L, PAIR_NG = 100.0, 0.5, 10
PAIR_GAP = 4.0
pair_width = PAIR_NG * (PAIR_L + 0.38) + 0.30
pair_y = rppd_y + 10 - PAIR_W / PAIR_NG / 2
pairs = {}
for side, sign in (("s", -1), ("r", 1)):
    inner = PAIR_GAP / 2 + WELL_MARGIN + 0.18
    x = -inner - pair_width if sign < 0 else inner
    device = Mos("pmos", x, pair_y, PAIR_W, PAIR_L, PAIR_NG)
    device.draw()
    outline = ring(device.left - 0.5, device.bottom - 0.5, device.right + 0.5, device.top + 0.5,
                   "ntap1")
    pairs[side] = (device, outline)
    # source bar onto both ring sides
    wire("Metal2", [(outline[0], device.source_y), (outline[2], device.source_y)])
    via1(outline[0], device.source_y)
    via1(outline[2], device.source_y)

# tails, interdigitated abba in units of two fingers in the vdd n-well
# Each unit has its drain in the middle and shares its vdd sources with its neighbours. Sources and
# the two drains each tap their strips at their own height, under one Metal2 bus apiece.
TAIL_W, TAIL_L, TAIL_UNITS = 8.0, 0.5, 20
tail_pitch = TAIL_L + 0.38
tail_width = 2 * TAIL_UNITS * tail_pitch + 0.30
pair_well_top = max(pairs[side][1][3] + RING / 2 + 0.24 for side in pairs)
tail_bottom = max(pair_well_top + WELL_SPACE, rppd_y + 20.61 + 1.5)
tail_y = tail_bottom + WELL_MARGIN + 0.62
tail = Mos("pmos", -tail_width / 2, tail_y, 2 * TAIL_UNITS * TAIL_W, TAIL_L, 2 * TAIL_UNITS)
tail_top = tail_y + TAIL_W
box("GatPoly", tail.gate(0)[0], tail_top + 0.18, tail.gate(2 * TAIL_UNITS - 1)[1], tail_top + 0.60)
for index in range(2 * TAIL_UNITS):
    gate_contact(*tail.gate(index), tail_top + 0.39)
box("Metal1", tail.gate(0)[0], tail_top + 0.24, tail.gate(2 * TAIL_UNITS - 1)[1], tail_top + 0.54)
tail.gate_y = tail_top + 0.39

tail_rows = {"s": tail_y + 1.5, "r": tail_y + 3.0, "vdd": tail_y + 6.0}
tail_nets = ["vdd" if index % 2 == 0 else ("s" if (index // 2) % 4 in (0, 3) else "r")
             for index in range(2 * TAIL_UNITS + 1)]
for index, net in enumerate(tail_nets):
    via1(sum(tail.strip(index)) / 2, tail_rows[net])
tail_ring = ring(tail.x - 0.18 - 0.5, tail_y - 1.12, tail.x + 2 * TAIL_UNITS * tail_pitch + 0.48 + 0.5,
                 tail_top + 1.1, "ntap1")
for net, y in tail_rows.items():
    ends = (tail_ring[0], tail_ring[2]) if net == "vdd" else (tail.x, tail.x + tail_width)
    wire("Metal2", [(ends[0], y), (ends[1], y)])
via1(tail_ring[0], tail_rows["vdd"])
via1(tail_ring[2], tail_rows["vdd"])

# tail drains down onto the pair rings, source_r on Metal3 across the source_s bus
for side in ("s", "r"):
    device, outline = pairs[side]
    centre = (outline[0] + outline[2]) / 2
    via1(centre, outline[3])
    if side == "s":
        wire("Metal2", [(centre, tail_rows[side]), (centre, outline[3])])
    else:
        via2(centre, tail_rows[side])
        via2(centre, outline[3])
        wire("Metal3", [(centre, tail_rows[side]), (centre, outline[3])])

# rppd ends to the pair rings
via1(*rppd_top)
via1(pairs["s"][1][2], pairs["s"][1][3])
wire("Metal2", [rppd_top, (pairs["s"][1][2], rppd_top[1]), (pairs["s"][1][2], pairs["s"][1][3])])
via1(*rppd_bottom)
via1(pairs["r"][1][0], pairs["r"][1][1])
wire("Metal2", [rppd_bottom, (pairs["r"][1][0], rppd_bottom[1]), (pairs["r"][1][0], pairs["r"][1][1])])

# pair drains down to the diode loads
for side, target_y, target_x in (("s", cmfb_y, nmos_x + 0.8), ("r", dump_y, 0.0)):
    device, outline = pairs[side]
    centre = (outline[0] + outline[2]) / 2
    via1(centre, device.drain_y)
    via1(target_x, target_y)
    wire("Metal2", [(centre, device.drain_y), (centre, target_y), (target_x, target_y)])
cmfb_x = (pairs["s"][1][0] + pairs["s"][1][2]) / 2
wire("Metal2", [(cmfb_x, cmfb_y), (cmfb_x, block_bottom)])

# pbias up through the top of the vdd ring
pbias_x = 0.0
via1(pbias_x, tail.gate_y)
block_top_core = tail_ring[3] + RING / 2 + 1.0
wire("Metal2", [(pbias_x, tail.gate_y), (pbias_x, block_top_core)])

# vcm in from the right
vcm_device = pairs["r"][0]
via1(vcm_device.gate(PAIR_NG - 1)[1] - 0.2, vcm_device.gate_y)
vcm_edge = tail_ring[2] + RING / 2 + 1.0
wire("Metal2", [(vcm_device.gate(PAIR_NG - 1)[1] - 0.2, vcm_device.gate_y), (vcm_edge, vcm_device.gate_y)])

# sense resistors between dummies, with their own ptap ring
RES_PITCH = 1.32
core_left = tail_ring[0] - RING / 2 - 0.24
cap_left = core_left - 5.0 - 12.6 - 2.0
res_right = cap_left - 0.6 - 2.0
res_x = res_right - 0.7 - 3 * RES_PITCH
res_y = nmos_ring[1] - RING / 2 + RING + 3.2 + 0.61
for index in range(4):
    place("rhigh", {"w": "0.5u", "l": "68u"}, res_x + index * RES_PITCH, res_y)
res_ring = ring(res_x - 0.2 - 0.6, res_y - 0.61 - 3.2, res_x + 3 * RES_PITCH + 0.7 + 0.6, res_y + 68.61 + 2.4,
                "ptap1")


def res_end(index, upper):
    return res_x + index * RES_PITCH + 0.25, res_y + (68.28 if upper else -0.28)


for index in (0, 3):
    for upper in (False, True):
        x, y = res_end(index, upper)
        box("Metal1", x - 0.23, y, x + 0.23, res_ring[3] if upper else res_ring[1])

# sense node at the top ends
sense_left, sense_y = res_end(1, True)
sense_right = res_end(2, True)[0]
box("Metal1", sense_left - 0.23, sense_y - 0.13, sense_right + 0.23, sense_y + 0.13)
via1((sense_left + sense_right) / 2, sense_y)
sense_route_y = sense_y + 1.0

# bypass capacitors, both top plates under one TopMetal1 cover (sense)
CAP = 12.0
cap_gap = 1.8
cap_n_y = res_ring[3] - RING / 2 - 2.0 - 2 * CAP - cap_gap - 2.6
cap_p_y = cap_n_y + CAP + cap_gap
for y in (cap_n_y, cap_p_y):
    place("cmim", {"w": "12u", "l": "12u"}, cap_left, y)
sense_stack = (cap_left + CAP / 2, sense_route_y)
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"}, *sense_stack)
box("TopMetal1", cap_left - 0.6, cap_n_y - 0.6, cap_left + CAP + 0.6, sense_stack[1] + 0.82)

# bottom plates out to the right on metal5 tabs
plate_stacks = {}
for name, y, reach in (("outn", cap_n_y, 2.0), ("outp", cap_p_y, 3.6)):
    tab_right = cap_left + CAP + 0.6 + reach
    box("Metal5", cap_left + CAP, y + 4.0, tab_right, y + 8.0)
    stack = (tab_right - 0.6, y + 6.0)
    place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"}, *stack)
    plate_stacks[name] = stack

# sense route: resistors, cap cover, pair gate
pair_s = pairs["s"][0]
channel_x = core_left - 2.0
wire("Metal2", [((sense_left + sense_right) / 2, sense_y), ((sense_left + sense_right) / 2, sense_route_y),
                (channel_x, sense_route_y), (channel_x, pair_s.gate_y), (pair_s.gate(0)[0] + 0.2, pair_s.gate_y)])
via1(pair_s.gate(0)[0] + 0.2, pair_s.gate_y)

# outputs: resistor bottoms to the plate stacks, and down to the edge on metal3
out_rows = {"outp": res_ring[1] + 1.2, "outn": res_ring[1] + 2.2}
for name, index in (("outp", 1), ("outn", 2)):
    x, y = res_end(index, False)
    via1(x, y)
    row = out_rows[name]
    stack = plate_stacks[name]
    wire("Metal2", [(x, y), (x, row), (stack[0], row)])
    via2(stack[0], row)
    wire("Metal3", [(stack[0], block_bottom), stack])

# power-down: the output holds share their vcm diffusion, and the cmfb pull-down sits beside them
# The holds sit centred between the two output trunks, so that each drain steps out to its own trunk
# on the same layers and the two routes are mirror images.
HOLD_W, OFF_W = 1.0, 0.5
hold_axis = (plate_stacks["outn"][0] + plate_stacks["outp"][0]) / 2
hold_x, hold_y = hold_axis - 0.66, 5.0
off_x = hold_x + 2 * 0.51 + 0.30 + 1.0
hold_top = hold_y + HOLD_W
place("nmos", {"w": um(2 * HOLD_W), "l": "0.13u", "ng": 2}, hold_x, hold_y)
place("nmos", {"w": um(OFF_W), "l": "0.13u", "ng": 1}, off_x, hold_top - OFF_W)
hold_strips = [hold_x + 0.15 + index * 0.51 for index in range(3)]
hold_gates = [hold_x + 0.405 + index * 0.51 for index in range(2)]
off_strips = [off_x + 0.15, off_x + 0.66]
off_gate = off_x + 0.405

# pd: one strap over the three gates, up to Metal3 and out to the right edge
box("GatPoly", hold_gates[0] - 0.15, hold_top + 0.18, off_gate + 0.15, hold_top + 0.60)
for x in hold_gates + [off_gate]:
    box("Cont", x - 0.08, hold_top + 0.31, x + 0.08, hold_top + 0.47)
box("Metal1", hold_gates[0] - 0.13, hold_top + 0.26, off_gate + 0.13, hold_top + 0.52)
pd_y = hold_top + 1.3
box("Metal1", off_gate - 0.13, hold_top + 0.26, off_gate + 0.13, pd_y)
via1(off_gate, pd_y)
via2(off_gate, pd_y)
wire("Metal3", [(off_gate, pd_y), (vcm_edge, pd_y)])

hold_ring = ring(hold_x - 1.0, hold_y - 1.6, off_x + 0.81 + 1.0, pd_y + 0.8, "ptap1")
box("Metal1", hold_ring[0] - 0.2, nmos_ring[1], hold_ring[0] + 0.2, hold_ring[1])

# each output drain out to its trunk on Metal2
out_y = hold_y + 0.5
for name, strip in (("outn", hold_strips[0]), ("outp", hold_strips[2])):
    trunk = plate_stacks[name][0]
    strip_via1(strip, out_y)
    box("Metal2", min(strip, trunk) - 0.145, out_y - 0.145, max(strip, trunk) + 0.145, out_y + 0.145)
    via2(trunk, out_y)

# vcm from the shared strip on Metal4 to the pair's gate wire
vcm_y = hold_y - 1.0
strip_via1(hold_strips[1], hold_y + 0.5)
box("Metal2", hold_strips[1] - 0.145, vcm_y, hold_strips[1] + 0.145, hold_y + 0.645)
via2(hold_strips[1], vcm_y)
via3(hold_strips[1], vcm_y)
vcm_x = vcm_edge - 1.0
wire("Metal4", [(hold_strips[1], vcm_y), (vcm_x, vcm_y), (vcm_x, vcm_device.gate_y)])
via3(vcm_x, vcm_device.gate_y)
via2(vcm_x, vcm_device.gate_y)

# cmfb pull-down: drain over to the cmfb trunk, source onto the ring
off_tap = hold_top - OFF_W / 2
strip_via1(off_strips[0], off_tap)
wire("Metal2", [(off_strips[0], off_tap), (off_strips[0], cmfb_y), (cmfb_x, cmfb_y)])
box("Metal1", off_strips[1] - 0.08, hold_ring[1], off_strips[1] + 0.08, hold_top - OFF_W + 0.1)

# vss between the two ptap rings
box("Metal1", res_ring[2], nmos_ring[1] - 0.42, nmos_ring[0], nmos_ring[1] + 0.42)

# port labels
label("Metal1", "vdd", tail_ring[0], tail_ring[3])
label("Metal1", "vss", nmos_ring[0], nmos_ring[1])
label("Metal2", "pbias", pbias_x, block_top_core - 0.2)
label("Metal2", "vcm", vcm_edge - 0.2, vcm_device.gate_y)
label("Metal2", "cmfb", cmfb_x, block_bottom + 0.2)
label("Metal3", "outp", plate_stacks["outp"][0], block_bottom + 0.2)
label("Metal3", "outn", plate_stacks["outn"][0], block_bottom + 0.2)
label("Metal3", "pd", vcm_edge - 0.2, pd_y)

layout.write(sys.argv[1])
