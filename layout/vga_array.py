import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(kit, "python"),
                os.path.join(kit, "python/pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# unit positions, top row first
UNITS = [
    ["dummy", "dummy", "dummy", "dummy", "dummy"],
    ["dummy", "x4",    "x2",    "x4",    "dummy"],
    ["dummy", "x1a",   "cf",    "x1b",   "dummy"],
    ["dummy", "x4",    "x2",    "x4",    "dummy"],
    ["dummy", "dummy", "dummy", "dummy", "dummy"],
]
SEGMENTS = ("x1a", "x1b", "x2", "x4")

SIZE = 18.2
PITCH = 20.0
# the pcell's metal5 reaches 0.6 um past the mim, which leaves exactly mn.f (0.60 um) between
# plates. the kit's deck does not flag a narrower gap, so the pitch must not shrink.
OVERHANG = 0.6
INSET = 0.28
EDGE = len(UNITS) * PITCH - PITCH + SIZE
FRAME = 7.0
TIE = 2.5
FIRST_SLOT = 5.5
SLOT = 4.0
BAR_X = EDGE + 8.0
BAR_PITCH = 4.5
END_X = EDGE + 18.0
LEAD = 2.0

METAL4, VIA4, METAL5, TOPMETAL1, TOPMETAL2 = 50, 66, 67, 126, 134

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vga_array")
pcells = {}


def microns(value):
    return f"{value:.3f}u"


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(db.DVector(x, y))))


def box(number, x1, y1, x2, y2):
    top.shapes(layout.layer(number, 0)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(number, text, x, y):
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def segment(column, row):
    return UNITS[len(UNITS) - 1 - row][column]


def origin(column, row):
    return column * PITCH, row * PITCH


def is_input(name):
    return name in SEGMENTS


def top_via(x, y):
    place("via_stack", x, y, b_layer="TopMetal1", t_layer="TopMetal2")


def tie(x, y):
    place("via_stack", x, y, b_layer="Metal5", t_layer="TopMetal2")


def metal4_lead(x_via, y, x_end, text):
    side = 1.0 if x_end > x_via else -1.0
    for step in range(4):
        offset = (step - 1.5) * 0.45
        box(VIA4, x_via - 0.095, y + offset - 0.095, x_via + 0.095, y + offset + 0.095)
    box(METAL4, x_via - 0.2 * side, y - LEAD / 2, x_end, y + LEAD / 2)
    label(METAL4, text, x_end - side, y)


columns = range(len(UNITS[0]))
rows = range(len(UNITS))
last = len(UNITS) - 1

# capacitors
for row in rows:
    for column in columns:
        place("cmim", *origin(column, row), w=microns(SIZE), l=microns(SIZE))

# bottom plates of one net joined across the gaps
gap = PITCH - SIZE - 2 * OVERHANG
for row in rows:
    for column in columns:
        here = segment(column, row)
        x, y = origin(column, row)
        for right, up in ((1, 0), (0, 1)):
            if column + right > last or row + up > last:
                continue
            there = segment(column + right, row + up)
            same = (is_input(here) and is_input(there)) or here == there == "dummy"
            if not same:
                continue
            if right:
                box(METAL5, x + SIZE + OVERHANG, y - OVERHANG, x + SIZE + OVERHANG + gap, y + SIZE + OVERHANG)
            else:
                box(METAL5, x - OVERHANG, y + SIZE + OVERHANG, x + SIZE + OVERHANG, y + SIZE + OVERHANG + gap)

# dummy plane carried out over the tap ring
outer = db.DBox(-FRAME, -FRAME, EDGE + FRAME, EDGE + FRAME)
inner = db.DBox(-OVERHANG, -OVERHANG, EDGE + OVERHANG, EDGE + OVERHANG)
frame = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
top.shapes(layout.layer(METAL5, 0)).insert(frame)
label(METAL5, "vss", -FRAME + 1.0, -FRAME + 1.0)

# ptap ring on vss
ring = FRAME - 1.0
span = EDGE + 2 * ring
place("ptap1", -ring, -ring, w=microns(1.0), l=microns(span))
place("ptap1", EDGE + ring - 1.0, -ring, w=microns(1.0), l=microns(span))
place("ptap1", -ring + 1.0, -ring, w=microns(span - 2.0), l=microns(1.0))
place("ptap1", -ring + 1.0, EDGE + ring - 1.0, w=microns(span - 2.0), l=microns(1.0))
middle = ring - 0.5
for step in (0.5, 1.5, 3.5, 4.5):
    along = step * PITCH
    for x, y in ((-middle, along), (EDGE + middle, along), (along, -middle), (along, EDGE + middle)):
        place("via_stack", x, y, b_layer="Metal1", t_layer="Metal5")

# dummy top plates tied outward to the plane
near = INSET + 1.0
for row in rows:
    for column in columns:
        if segment(column, row) != "dummy":
            continue
        x, y = origin(column, row)
        middle_x, middle_y = x + SIZE / 2, y + SIZE / 2
        if row == 0:
            via, pad = (middle_x, y + near), (middle_x, -TIE)
        elif row == last:
            via, pad = (middle_x, y + SIZE - near), (middle_x, EDGE + TIE)
        elif column == 0:
            via, pad = (x + near, middle_y), (-TIE, middle_y)
        else:
            via, pad = (x + SIZE - near, y + near), (EDGE + TIE, y + near)
        top_via(*via)
        tie(*pad)
        box(TOPMETAL2, min(via[0], pad[0]) - LEAD / 2, min(via[1], pad[1]) - LEAD / 2,
            max(via[0], pad[0]) + LEAD / 2, max(via[1], pad[1]) + LEAD / 2)

# top-plate leads: one topmetal2 track a segment in each row, out to the right edge
tracks = {}
for row in rows[1:-1]:
    names = []
    for column in columns[1:-1]:
        if segment(column, row) not in names:
            names.append(segment(column, row))
    for slot, name in enumerate(names):
        y = row * PITCH + FIRST_SLOT + slot * SLOT
        start = min(origin(column, row)[0] for column in columns if segment(column, row) == name)
        box(TOPMETAL2, start + SIZE - near - LEAD / 2, y - LEAD / 2, END_X, y + LEAD / 2)
        label(TOPMETAL2, "sum" if name == "cf" else name, END_X - 1.0, y)
        tracks.setdefault(name, []).append(y)
        for column in columns:
            if segment(column, row) == name:
                top_via(origin(column, row)[0] + SIZE - near, y)

# segments on more than one row meet on a topmetal1 bar beside the ring
bars = [name for name in tracks if len(tracks[name]) > 1]
for index, name in enumerate(bars):
    x = BAR_X + index * BAR_PITCH
    box(TOPMETAL1, x - LEAD / 2, min(tracks[name]) - LEAD / 2, x + LEAD / 2, max(tracks[name]) + LEAD / 2)
    for y in tracks[name]:
        top_via(x, y)

# bottom-plate leads on metal4, in to the left and out to the right
for row in rows:
    for column in columns:
        name = segment(column, row)
        x, y = origin(column, row)
        if name == "cf":
            metal4_lead(x + SIZE + OVERHANG / 2, y + 2.5, END_X, "out")
        elif name == "x1a":
            metal4_lead(x - OVERHANG / 2, y + SIZE / 2, -FRAME - 2.0, "in")

layout.write(sys.argv[1])
