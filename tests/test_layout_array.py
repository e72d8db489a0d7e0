from pathlib import Path

import klayout.db as db
import pytest

GDS = Path(__file__).resolve().parents[1] / "build/gds/vga_array.gds"
METAL5 = (67, 0)
MN_F = 0.60


def smallest_gap(layout, cell, reach=2.0):
    """Smallest space in um between separate pieces of merged Metal5, or reach if none is closer."""
    metal5 = db.Region(cell.begin_shapes_rec(layout.layer(*METAL5)))
    metal5.merge()
    pairs = metal5.isolated_check(round(reach / layout.dbu))
    return min((pair.distance() for pair in pairs.each()), default=round(reach / layout.dbu)) * layout.dbu


def test_metal5_plates_keep_mn_f():
    assert GDS.exists(), f"{GDS} is missing: make build/gds/vga_array.gds"
    layout = db.Layout()
    layout.read(str(GDS))
    gap = smallest_gap(layout, layout.cell("vga_array"))
    assert gap >= MN_F - 1e-6, f"Metal5 plates of different nets are {gap:.3f} um apart"


def test_gap_measure_sees_a_narrow_gap():
    # two wide plates 0.52 um apart, which the kit's deck lets through
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    metal5 = layout.layer(*METAL5)
    cell.shapes(metal5).insert(db.DBox(0, 0, 12, 12))
    cell.shapes(metal5).insert(db.DBox(12.52, 0, 24.52, 12))
    assert smallest_gap(layout, cell) == pytest.approx(0.52)
