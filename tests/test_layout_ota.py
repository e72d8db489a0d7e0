"""Geometry of the built OTA that the kit's deck does not check."""

from pathlib import Path

import klayout.db as db
import pytest

GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "vga_ota.gds"
NWELL = (31, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL1_PIN = (8, 2)
WELL_GAP_UM = 2.2

# the mid pull-downs are the only nmos with a 0.5 um by 0.13 um gate
PULL_GATE_UM = (0.13, 0.5)
PULL_REACH_UM = (1.0, 1.5)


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


def nmos_gates(layout, cell, size):
    """Boxes of the nmos gates (poly over active, outside every n-well) of exactly size (x, y) in um."""
    def region(number):
        return db.Region(cell.begin_shapes_rec(layout.layer(*number)))

    gates = (region(GATPOLY) & region(ACTIV)) - region(NWELL)
    width, height = (round(value / layout.dbu) for value in size)
    return [polygon.bbox() for polygon in gates.merged().each()
            if (polygon.bbox().width(), polygon.bbox().height()) == (width, height)]


def mirror_mismatches(layout, cell, window, twice_axis):
    """Layers whose shapes inside window, reflected about x = twice_axis / 2, differ from those
    inside the reflected window. twice_axis is in database units."""
    mirror = db.Trans(db.Vector(twice_axis, 0)) * db.Trans.M90
    near = db.Region(window)
    far = db.Region(window.transformed(mirror))
    mismatches = []
    for index in layout.layer_indexes():
        shapes = db.Region(cell.begin_shapes_rec(index))
        if not ((shapes & near).transformed(mirror) ^ (shapes & far)).is_empty():
            mismatches.append(layout.get_info(index).to_s())
    return mismatches


def pull_mismatches(layout, cell):
    """Layers on which the two mid pull-downs and their wiring are not mirror images about the
    cell's vertical centre line."""
    outline = cell.bbox()
    twice_axis = outline.left + outline.right
    gates = nmos_gates(layout, cell, PULL_GATE_UM)
    assert len(gates) == 2, f"expected two mid pull-downs, found {len(gates)}"
    left = min(gates, key=lambda gate: gate.center().x)
    reach = [round(value / layout.dbu) for value in PULL_REACH_UM]
    return mirror_mismatches(layout, cell, left.enlarged(db.Vector(*reach)), twice_axis)


def pull_probe(shift_drain=0.0, drain_layer=METAL1):
    """Two 0.5 um nmos gates mirrored about x = 0, each with a drain lead; the right lead can be moved
    up by shift_drain or drawn on another layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for sign in (-1, 1):
        gate = sign * 14.0
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(gate - 0.4, 40.0, gate + 0.4, 40.5))
        cell.shapes(layout.layer(*GATPOLY)).insert(db.DBox(gate - 0.065, 39.82, gate + 0.065, 40.68))
        shift, layer = (shift_drain, drain_layer) if sign > 0 else (0.0, METAL1)
        drain = gate - sign * 0.25
        lead = db.DBox(drain - 0.08, 40.25 + shift, drain + 0.08, 41.8 + shift)
        cell.shapes(layout.layer(*layer)).insert(lead)
    # a wide cell that is symmetric about x = 0 apart from the leads
    cell.shapes(layout.layer(*NWELL)).insert(db.DBox(-20, 50, 20, 52))
    return layout, cell


def test_mirrored_pulls_pass():
    layout, cell = pull_probe()
    assert pull_mismatches(layout, cell) == []


def test_pulls_with_a_moved_or_relayered_lead_fail():
    layout, cell = pull_probe(shift_drain=0.5)
    assert pull_mismatches(layout, cell) == ["8/0"]
    layout, cell = pull_probe(drain_layer=METAL2)
    assert sorted(pull_mismatches(layout, cell)) == ["10/0", "8/0"]


def test_pull_search_needs_both_devices():
    layout, cell = pull_probe()
    cell.shapes(layout.layer(*GATPOLY)).clear()
    with pytest.raises(AssertionError, match="found 0"):
        pull_mismatches(layout, cell)


def test_mid_pulls_are_mirror_images():
    assert GDS.exists(), f"{GDS} is missing: build it with make build/gds/vga_ota.gds"
    layout = db.Layout()
    layout.read(str(GDS))
    mismatches = pull_mismatches(layout, layout.cell("vga_ota"))
    assert mismatches == [], f"the mid pull-downs differ on layers {', '.join(mismatches)}"
