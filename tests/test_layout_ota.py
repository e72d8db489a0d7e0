"""The OTA's tail n-well stays at least the NBL.d distance from its vdd n-well."""

from pathlib import Path

import klayout.db as db

GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "vga_ota.gds"
NWELL = (31, 0)
METAL1_PIN = (8, 2)
WELL_GAP_UM = 2.2


def vdd_well_gap(layout, cell):
    """Smallest gap in um from the n-well under the vdd label to every other n-well.

    The wells are the merged NWell shapes. Every well that does not hold the vdd label is
    taken to be on another net, so wells that are in fact on vdd are measured too.
    """
    wells = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged()
    marks = [text.position() for text in db.Texts(cell.begin_shapes_rec(layout.layer(*METAL1_PIN))).each()
             if text.string == "vdd"]
    assert marks, "no vdd label on Metal1"
    probe = db.Region(db.Box(marks[0], marks[0] + db.Vector(1, 1)))
    vdd = wells.interacting(probe)
    others = wells.not_interacting(probe)
    assert vdd.count() == 1 and others.count() >= 1, "expected the vdd well and at least one other"

    pairs = vdd.separation_check(others, int(1000 / layout.dbu))
    return min(pair.distance() for pair in pairs.each()) * layout.dbu


def test_gap_of_a_known_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    nwell = layout.layer(*NWELL)
    cell.shapes(nwell).insert(db.DBox(0, 0, 10, 6))
    cell.shapes(nwell).insert(db.DBox(8, 4, 12, 9))
    cell.shapes(nwell).insert(db.DBox(14.75, 0, 20, 6))
    cell.shapes(nwell).insert(db.DBox(-3, 10.5, 9, 14))
    cell.shapes(layout.layer(*METAL1_PIN)).insert(db.DText("vdd", db.DTrans(db.DVector(2, 2))))
    assert abs(vdd_well_gap(layout, cell) - 1.5) < 1e-6


def test_tail_well_keeps_clear_of_vdd_well():
    assert GDS.exists(), f"{GDS} is missing: build it with make build/gds/vga_ota.gds"
    layout = db.Layout()
    layout.read(str(GDS))
    gap = vdd_well_gap(layout, layout.cell("vga_ota"))
    print(f"gap from the vdd n-well to the tail n-well: {gap:.3f} um")
    assert gap >= WELL_GAP_UM
