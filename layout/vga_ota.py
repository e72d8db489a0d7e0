import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(kit, "python"),
                os.path.join(kit, "python/pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vga_ota")

LAYERS = {"GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
          "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "NWell": 31, "pSD": 14,
          "TopMetal1": 126}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def box(name, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(LAYERS[name], 0)).insert(shape)


def label(name, text, x, y):
    top.shapes(layout.layer(LAYERS[name], 2)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def vias(x, y, low, high, columns=1, rows=1):
    width = (columns - 1) * 0.41 + 0.29
    height = (rows - 1) * 0.41 + 0.29
    for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
        # pads between two cuts stand alone, so they must meet the minimum metal area
        grow = 0.055 if metal not in (low, high) else 0
        box(metal, x - width / 2 - grow, y - height / 2 - grow, x + width / 2 + grow, y + height / 2 + grow)
    for cut in CUTS[METALS.index(low):METALS.index(high)]:
        for i in range(columns):
            for j in range(rows):
                cx = x + (i - (columns - 1) / 2) * 0.41
                cy = y + (j - (rows - 1) / 2) * 0.41
                box(cut, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


class Mos:
    def __init__(self, kind, finger, length, fingers, x, y):
        pcell(kind, x, y, w=f"{finger * fingers:.3f}u", l=f"{length}u", ng=fingers)
        self.length = length
        self.y0, self.y1 = y, y + finger
        pitch = length + 0.38
        self.strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + i * pitch for i in range(fingers)]

    def taps(self, strips, y):
        # a Via1 does not fit on a 0.16 um strip, so each gets a Metal1 pad
        for i in strips:
            x = self.strips[i]
            box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            vias(x, y, "Metal1", "Metal2")

    def strap(self, first, last, up):
        bottom = self.y1 + 0.18 if up else self.y0 - 0.6
        overhang = max(self.length / 2, 0.15)
        box("GatPoly", self.gates[first] - overhang, bottom, self.gates[last] + overhang, bottom + 0.42)
        for x in self.gates[first:last + 1]:
            box("Cont", x - 0.08, bottom + 0.13, x + 0.08, bottom + 0.29)
        box("Metal1", self.gates[first] - 0.13, bottom + 0.08, self.gates[last] + 0.13, bottom + 0.34)
        return bottom + 0.21


def tap_ring(kind, x1, y1, x2, y2):
    # side bars fit between the top and bottom bars, so no contacts overlap
    pcell(kind, x1, y1, w=f"{x2 - x1:.3f}u", l="1u")
    pcell(kind, x1, y2 - 1, w=f"{x2 - x1:.3f}u", l="1u")
    pcell(kind, x1, y1 + 1, w="1u", l=f"{y2 - y1 - 2:.3f}u")
    pcell(kind, x2 - 1, y1 + 1, w="1u", l=f"{y2 - y1 - 2:.3f}u")
    box("Metal1", x1 + 0.08, y1 + 0.11, x2 - 0.08, y1 + 0.89)
    box("Metal1", x1 + 0.08, y2 - 0.89, x2 - 0.08, y2 - 0.11)
    box("Metal1", x1 + 0.08, y1 + 0.11, x1 + 0.92, y2 - 0.11)
    box("Metal1", x2 - 0.92, y1 + 0.11, x2 - 0.08, y2 - 0.11)
    if kind == "ntap1":
        box("NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)


def even(mos):
    return range(0, len(mos.strips), 2)


def odd(mos):
    return range(1, len(mos.strips), 2)


def bus(y, x1, x2, height):
    box("Metal2", x1, y - height / 2, x2, y + height / 2)


def gate_bus(mos, unit_centres, strap_y, up, near, far, nets):
    # the unit's own net decides whether it lands on the near bus or climbs to the far one
    step = 0.86 if up else -0.86
    for x, net in zip(unit_centres, nets):
        if net == near:
            vias(x, strap_y, "Metal1", "Metal2")
        else:
            box("Metal1", x - 0.145, strap_y, x + 0.145, strap_y + step + (0.145 if up else -0.145))
            vias(x, strap_y + step, "Metal1", "Metal2")
    return {near: strap_y, far: strap_y + step}


OUT_X = 56.35       # output trunks, under the Miller capacitors' bottom plates
MID_X = 22.9        # first-stage output trunks, over the tail-catch devices
EDGE_X = 56.8
BOTTOM = -2.54
TOP = 91.96
gate_buses = {"inp": [], "inn": []}

# vdd well: second-stage sources, tail catch and tail, four rows of 8 um fingers
ROWS = [0.0, 8.78, 17.38, 26.16]
SEGMENTS = [("source_p", 20), ("catch_p", 10), ("tail", 40), ("catch_n", 10), ("source_n", 20)]
widths = [fingers * 0.88 + 0.3 for _, fingers in SEGMENTS]
left = -(sum(widths) + 0.6 * (len(SEGMENTS) - 1)) / 2
starts = []
for width in widths:
    starts.append(left)
    left += width + 0.6
row_left, row_right = starts[0], starts[-1] + widths[-1]

for y in ROWS:
    row = {name: Mos("pmos", 8, 0.5, fingers, x, y) for (name, fingers), x in zip(SEGMENTS, starts)}
    low, high = y + 1.5, y + 5.5
    for side, sign in (("p", -1), ("n", 1)):
        source, catch = row["source_" + side], row["catch_" + side]
        source.taps(even(source), low)
        source.taps(odd(source), high)
        bus(low, min(source.strips) - 0.3, max(source.strips) + 0.3, 1.0)
        if side == "p":
            bus(high, -EDGE_X + 0.05, max(source.strips[1::2]) + 0.3, 1.0)
        else:
            bus(high, min(source.strips[1::2]) - 0.3, EDGE_X - 0.05, 1.0)
        vias(sign * OUT_X, high, "Metal2", "Metal3", 1, 2)
        catch.taps(odd(catch), low)
        catch.taps(even(catch), high)
        bus(low, min(catch.strips) - 0.3, max(catch.strips) + 0.3, 1.0)
        vias(sign * MID_X, low, "Metal2", "Metal3", 1, 2)
    tail = row["tail"]
    tail.taps(even(tail), low)
    tail.taps(odd(tail), high)
    bus(low, min(tail.strips) - 0.3, max(tail.strips) + 0.3, 1.0)
    bus(high, min(row["catch_p"].strips) - 0.3, max(row["catch_n"].strips) + 0.3, 1.0)
    vias(0, high, "Metal2", "Metal4", 3, 2)
    for x in (-41, -33, -12, -5.5, 5.5, 12, 33, 41):
        vias(x, low, "Metal2", "Metal3", 2, 2)

# one poly strap a pair of rows, all on pbias
gate_x = [g for x, (_, fingers) in zip(starts, SEGMENTS)
          for g in [x + 0.59 + i * 0.88 for i in range(fingers)]]
for y in (ROWS[0] + 8.18, ROWS[2] + 8.18):
    box("GatPoly", gate_x[0] - 0.25, y, gate_x[-1] + 0.25, y + 0.42)
    for x in gate_x:
        box("Cont", x - 0.08, y + 0.13, x + 0.08, y + 0.29)
    box("Metal1", row_left - 0.8, y + 0.08, row_right + 0.8, y + 0.34)
    for x in (row_left - 0.6, row_right + 0.6):
        vias(x, y + 0.21, "Metal1", "Metal3")
for x in (row_left - 0.6, row_right + 0.6):
    box("Metal3", x - 0.4, BOTTOM, x + 0.4, ROWS[2] + 8.39 + 0.145)

tap_ring("ntap1", row_left - 2.18, -2.3, row_right + 2.18, 36.46)
# one implant over all rows: the PCells' own pSD boxes leave gaps under 0.31 um
box("pSD", row_left - 0.18, -0.3, row_right + 0.18, ROWS[-1] + 8.3)
box("Metal2", row_left - 2.1, -2.19, row_right + 2.1, -1.41)
for x in (-41, -33, -12, -5.5, 5.5, 12, 33, 41):
    vias(x, -1.8, "Metal1", "Metal3", 2, 1)
    box("Metal3", x - 0.5, -2.0, x + 0.5, ROWS[-1] + 2.0)

# substrate ties of every nmos group, joined by one vss rail
RAIL = 38.2
bus(RAIL, -EDGE_X, EDGE_X, 0.7)
tap_ring("ptap1", -16.38, 37.7, 16.38, 50.3)
for x in (-43.94, 36.06):
    tap_ring("ptap1", x, 37.7, x + 7.88, 47.3)
for x in (-40, -8, 8, 40):
    vias(x, RAIL, "Metal1", "Metal2", 3, 1)

# cross-coupled pair: gates below, drains up to the mid lines, source joins the loads
cross = Mos("nmos", 1, 0.15, 2, -0.68, 40.2)
box("GatPoly", -0.34, 39.0, -0.19, 40.02)
box("GatPoly", -0.415, 39.0, -0.115, 39.42)
box("Cont", -0.345, 39.13, -0.185, 39.29)
box("Metal1", -0.395, 39.08, 0.45, 39.34)
vias(0.3, 39.21, "Metal1", "Metal2")
box("Metal2", 0.155, 39.065, 1.15, 39.355)
box("Metal2", 0.85, 39.065, 1.15, 42.0)
box("GatPoly", 0.115, 39.6, 0.415, 40.02)
box("Cont", 0.185, 39.73, 0.345, 39.89)
box("Metal1", -1.145, 39.68, 0.395, 39.94)
vias(-1.0, 39.81, "Metal1", "Metal2")
box("Metal2", -1.15, 39.665, -0.85, 42.0)
for x in (-0.53, 0.53):
    box("Metal1", x - 0.08, 41.0, x + 0.08, 41.8)
cross.taps([0, 2], 41.8)
box("Metal1", -0.08, 41.0, 0.08, 42.8)
bus(41.8, -MID_X - 0.3, -0.3, 0.4)
bus(41.8, 0.3, MID_X + 0.3, 0.4)
for sign in (-1, 1):
    vias(sign * MID_X, 41.8, "Metal2", "Metal3")

# first-stage loads, ABBA, with a dummy finger at each end on the vss diffusion
loads = Mos("nmos", 5, 1, 18, -12.57, 42.6)
drains = {"mid_p": [], "mid_n": []}
for k in range(8):
    drains["mid_p" if k % 4 in (0, 3) else "mid_n"].append(2 * k + 2)
loads.taps([0] + list(range(1, 18, 2)) + [18], 43.3)
bus(43.3, -15.88, 15.88, 0.6)
for x in (-15.88, 15.88):
    vias(x, 43.3, "Metal1", "Metal2", 1, 2)
loads.taps(drains["mid_p"], 44.5)
bus(44.5, -MID_X - 0.3, loads.strips[max(drains["mid_p"])] + 0.3, 0.5)
loads.taps(drains["mid_n"], 46.35)
bus(46.35, loads.strips[min(drains["mid_n"])] - 0.3, MID_X + 0.3, 0.5)
vias(-MID_X, 44.5, "Metal2", "Metal3")
vias(MID_X, 46.35, "Metal2", "Metal3")
loads.strap(1, 16, True)
for first, reach in ((0, (loads.strips[0] - 0.08, loads.gates[0] + 0.13)),
                     (17, (loads.gates[17] - 0.13, loads.strips[18] + 0.08))):
    strap = loads.strap(first, first, True)
    box("Metal1", reach[0], loads.y1 - 0.5, reach[1], strap + 0.13)
# cmfb runs down the axis on Metal5, over the tail trunk; its stack sits off the axis to clear that trunk's Metal4
box("Metal1", 1.6, 47.86, 1.9, 48.7)
vias(1.75, 48.55, "Metal1", "Metal5")
box("Metal5", -0.5, BOTTOM, 0.5, 48.7)
box("Metal5", -0.5, 48.405, 1.895, 48.695)

# power-down pulls on the first-stage outputs, mirrored below the ends of the load row
# Each drain rises to the cross-coupled pair's mid line, which is drawn alike on both halves, so the
# two pulls load mid_p and mid_n equally.
PD_Y = 49.5
PULL_X, PULL_Y = 13.57, 40.0
for sign in (-1, 1):
    x = PULL_X if sign > 0 else -PULL_X - 0.81
    pull = Mos("nmos", 0.5, 0.13, 1, x, PULL_Y)
    drain, source = pull.strips if sign > 0 else pull.strips[::-1]
    box("Metal1", drain - 0.08, PULL_Y + 0.25, drain + 0.08, 41.8)
    vias(drain, 41.8, "Metal1", "Metal2")
    box("Metal1", sign * 15.6, PULL_Y + 0.1, source - sign * 0.08, PULL_Y + 0.4)
    gate_y = pull.strap(0, 0, False)
    gate = pull.gates[0]
    box("Metal1", gate - 0.15, gate_y - 0.17, gate + 0.15, gate_y + 0.17)
    vias(gate, gate_y, "Metal1", "Metal3")
    box("Metal3", gate - 0.145, gate_y, gate + 0.145, PD_Y)
    vias(gate, PD_Y, "Metal2", "Metal3")
bus(PD_Y, -14.175, EDGE_X - 0.05, 0.4)

# second-stage drivers and nulling resistors, mirrored
for sign, side in ((-1, "p"), (1, "n")):
    x0 = -41.74 if side == "p" else 38.26
    drive = Mos("nmos", 5, 0.15, 6, x0, 39.9)
    drive.taps([0, 2, 4, 6], 40.6)
    bus(40.6, x0 - 1.7, x0 + 5.18, 0.6)
    for x in (x0 - 1.7, x0 + 5.18):
        vias(x, 40.6, "Metal1", "Metal2", 1, 2)
    drive.taps([1, 3, 5], 42.8)
    if side == "p":
        bus(42.8, -EDGE_X + 0.05, drive.strips[5] + 0.3, 1.0)
    else:
        bus(42.8, drive.strips[1] - 0.3, EDGE_X - 0.05, 1.0)
    vias(sign * OUT_X, 42.8, "Metal2", "Metal3", 1, 2)
    strap = drive.strap(0, 5, True)
    for x in drive.strips[1:6:2]:
        vias(x, strap, "Metal1", "Metal2")
    bus(strap, sign * (MID_X - 0.3), drive.strips[0] if side == "p" else drive.strips[-1], 0.46)
    vias(sign * MID_X, strap, "Metal2", "Metal3")

    pcell("rppd", sign * 30 - 0.5, 40.0, w="1u", l="2u")
    vias(sign * 30, 39.72, "Metal1", "Metal2")
    bus(39.72, sign * 30.3, sign * (MID_X - 0.3), 0.44)
    vias(sign * MID_X, 39.72, "Metal2", "Metal3")
    pcell("via_stack", sign * 30, 42.7, b_layer="Metal1", t_layer="TopMetal1")
    box("TopMetal1", sign * 30 - 0.82, 41.88, sign * 30 + 0.82, 60.3)

# tail well: input pair rows over neutraliser rows, ringed by taps on tail
# The deck sees the tail device join this well to the vdd well and skips their spacing, so the
# nmos band between them holds the gap far above NBL.d (2.2 um).
tap_ring("ntap1", -20.81, 51.6, 20.81, 91.72)
box("pSD", -18.81, 54.08, 18.81, 89.24)


def pair_row(y, up, flip, tracks, near, far):
    mos = Mos("pmos", 10, 0.5, 42, -18.63, y)
    # ABBA over BAAB in units of two fingers; True marks the p device
    units = [(k % 4 in (0, 3)) != flip for k in range(20)]
    tail_y, mid_p_y, mid_n_y = (y + t for t in tracks)
    mos.taps([0, 42] + list(range(1, 42, 2)), tail_y)
    bus(tail_y, -20.31, 20.31, 1.2)
    for x in (-20.31, 20.31):
        vias(x, tail_y, "Metal1", "Metal2", 1, 2)
    vias(0, tail_y, "Metal2", "Metal4", 3, 2)
    mos.taps([2 * k + 2 for k in range(20) if units[k]], mid_p_y)
    mos.taps([2 * k + 2 for k in range(20) if not units[k]], mid_n_y)
    bus(mid_p_y, -MID_X - 0.3, max(mos.strips[2 * k + 2] for k in range(20) if units[k]) + 0.3, 0.6)
    bus(mid_n_y, min(mos.strips[2 * k + 2] for k in range(20) if not units[k]) - 0.3, MID_X + 0.3, 0.6)
    for y_mid, sign in ((mid_p_y, -1), (mid_n_y, 1)):
        vias(sign * MID_X, y_mid, "Metal2", "Metal3", 1, 2)

    for k in range(20):
        strap = mos.strap(2 * k + 1, 2 * k + 2, up)
    # end fingers are dummies with gate and both diffusions on tail
    mos.strap(0, 0, up)
    mos.strap(41, 41, up)
    edge = mos.y1 - 0.5 if up else mos.y0 + 0.5
    reach = strap + (0.13 if up else -0.13)
    box("Metal1", mos.strips[0] - 0.08, edge, mos.gates[0] + 0.13, reach)
    box("Metal1", mos.gates[41] - 0.13, edge, mos.strips[42] + 0.08, reach)
    nets = ["inp" if p_device else "inn" for p_device in units]
    lines = gate_bus(mos, [mos.strips[2 * k + 2] for k in range(20)], strap, up, near, far, nets)
    for net, y_line in lines.items():
        bus(y_line, -18.78, 18.78, 0.46)
        gate_buses[net].append(y_line)
    return tail_y


def neutral_row(y, up, flip, near, far):
    units = [(k % 4 in (0, 3)) != flip for k in range(20)]
    groups = []
    for p_device in units:
        if groups and groups[-1][0] == p_device:
            groups[-1][1] += 1
        else:
            groups.append([p_device, 1])
    x = -15.66
    strips = {"mid_p": [], "mid_n": []}
    dummies = [Mos("pmos", 5, 0.13, 1, x, y)]
    x += 0.81 + 0.5
    # units of different nets cannot share diffusion, so each run of one device is its own pcell
    for p_device, count in groups:
        mos = Mos("pmos", 5, 0.13, 2 * count, x, y)
        diffusion = "mid_n" if p_device else "mid_p"
        mos.taps(range(2 * count + 1), y + (1.5 if diffusion == "mid_n" else 3.5))
        strips[diffusion] += mos.strips
        strap = mos.strap(0, 2 * count - 1, up)
        lines = gate_bus(mos, mos.strips[1::2], strap, up, near, far, ["inp" if p_device else "inn"] * count)
        x += 2 * count * 0.51 + 0.3 + 0.5
    dummies.append(Mos("pmos", 5, 0.13, 1, x, y))
    bus(y + 3.5, -MID_X - 0.3, max(strips["mid_p"]) + 0.3, 0.6)
    bus(y + 1.5, min(strips["mid_n"]) - 0.3, MID_X + 0.3, 0.6)
    vias(-MID_X, y + 3.5, "Metal2", "Metal3", 1, 2)
    vias(MID_X, y + 1.5, "Metal2", "Metal3", 1, 2)
    for dummy, ring_x in zip(dummies, (-20.0, 20.0)):
        strap_y = dummy.strap(0, 0, up)
        reach = strap_y + (0.13 if up else -0.13)
        box("Metal1", dummy.strips[0] - 0.08, y + 2.0, dummy.strips[1] + 0.08, reach)
        box("Metal1", ring_x, y + 2.0, dummy.strips[0 if ring_x > 0 else 1], y + 3.0)
    for net, y_line in lines.items():
        bus(y_line, -15.81, 15.81, 0.46)
        gate_buses[net].append(y_line)


# the mid track nearest the gate strap, and the near gate bus, swap between the rows
tails = [pair_row(78.94, True, False, (1.2, 4.6, 7.8), "inn", "inp"),
         pair_row(68.34, False, True, (8.8, 2.2, 5.4), "inp", "inn")]
neutral_row(59.98, True, False, "inn", "inp")
neutral_row(54.38, False, True, "inp", "inn")

for net, x in (("inp", -5), ("inn", 5)):
    for y in gate_buses[net]:
        vias(x, y, "Metal2", "Metal3")
    box("Metal3", x - 0.4, min(gate_buses[net]) - 0.2, x + 0.4, TOP)

# trunks across the bands
box("Metal4", -1, ROWS[0] + 5.0, 1, max(tails) + 0.6)
for sign in (-1, 1):
    box("Metal3", sign * MID_X - 0.4, ROWS[0] + 1.0, sign * MID_X + 0.4, 87.2)
    box("Metal3", sign * OUT_X - 0.4, ROWS[0] + 5.0, sign * OUT_X + 0.4, 76.0)

# miller capacitors, top plate on the resistor, bottom plate on the output
for sign in (-1, 1):
    pcell("cmim", -56.2 if sign < 0 else 24.6, 59.76, w="31.6u", l="31.6u")
    vias(sign * OUT_X, 75.5, "Metal3", "Metal5", 1, 3)

label("Metal3", "inp", -5, TOP - 0.3)
label("Metal3", "inn", 5, TOP - 0.3)
label("Metal3", "outp", -OUT_X, 50)
label("Metal3", "outn", OUT_X, 50)
label("Metal1", "vdd", 0, -1.8)
label("Metal2", "vss", -EDGE_X + 0.3, RAIL)
label("Metal5", "cmfb", 0, BOTTOM + 0.3)
label("Metal3", "pbias", row_left - 0.6, BOTTOM + 0.3)
label("Metal2", "pd", EDGE_X - 0.3, PD_Y)

layout.write(sys.argv[1])
