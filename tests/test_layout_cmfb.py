"""N-wells of different nets in the drawn CMFB stay apart by the NBL.d distance."""

from pathlib import Path

import klayout.db as db

GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "vga_cmfb.gds"
WELL_GAP_UM = 2.2

# conductors that join a well to its net; diffusion under gates is left out so that no device joins two nets
CONDUCTORS = [
    "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
    "topvia1", "topmetal1",
]
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}


def smallest_well_gap(layout, cell):
    """Smallest gap in um between n-wells on different nets, or None if there is no such pair."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(cell.name)
    flat_top.copy_tree(cell)
    flat_top.flatten(-1, True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    regions = {name: l2n.make_layer(flat.layer(*number), name) for name, number in LAYERS.items()}
    ntap = regions["activ"] & regions["nwell"] - regions["psd"]
    l2n.register(ntap, "ntap")
    l2n.connect(regions["nwell"])
    l2n.connect(regions["nwell"], ntap)
    l2n.connect(ntap, regions["cont"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(regions[lower])
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()

    wells = []
    for net in l2n.netlist().circuit_by_name(flat_top.name).each_net():
        region = l2n.shapes_of_net(net, regions["nwell"], True)
        if not region.is_empty():
            wells.append(region.merged())

    smallest = None
    for first in range(len(wells)):
        for second in range(first + 1, len(wells)):
            pairs = wells[first].separation_check(wells[second], 100000)
            for pair in pairs.each():
                gap = pair.distance() * flat.dbu
                smallest = gap if smallest is None else min(smallest, gap)
    return smallest


def well_with_tap(cell, layout, left, net_x):
    """A 4 um n-well with a tap and a Metal1 strap reaching out to net_x."""
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    cell.shapes(layers["nwell"]).insert(db.DBox(left, 0, left + 4, 4))
    cell.shapes(layers["activ"]).insert(db.DBox(left + 1, 1, left + 3, 3))
    cell.shapes(layers["cont"]).insert(db.DBox(left + 1.9, 1.9, left + 2.06, 2.06))
    cell.shapes(layers["metal1"]).insert(db.DBox(min(left + 1.5, net_x), 1.5, max(left + 2.5, net_x), 2.5))


def test_measure_reads_a_known_gap():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gap_probe")
    well_with_tap(cell, layout, 0.0, 2.0)
    well_with_tap(cell, layout, 5.75, 7.75)
    assert abs(smallest_well_gap(layout, cell) - 1.75) < 1e-6


def test_wells_on_one_net_are_not_measured():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("joined_probe")
    well_with_tap(cell, layout, 0.0, 2.0)
    well_with_tap(cell, layout, 5.75, 2.0)
    assert smallest_well_gap(layout, cell) is None


def test_cmfb_wells_keep_their_distance():
    assert GDS.exists(), f"{GDS} is missing: build it with make {GDS.relative_to(GDS.parents[2])}"
    layout = db.Layout()
    layout.read(str(GDS))
    gap = smallest_well_gap(layout, layout.cell("vga_cmfb"))
    assert gap is not None, "no two n-wells on different nets were found"
    print(f"smallest gap between n-wells on different nets: {gap:.3f} um")
    assert gap >= WELL_GAP_UM
