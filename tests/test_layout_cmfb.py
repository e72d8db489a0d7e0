"""Geometry of the built CMFB that the kit's deck does not check."""

from pathlib import Path

import klayout.db as db
import pytest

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
    "gatpoly": (5, 0),
}

# the output holds are the only nmos with 1 um by 0.13 um gates; the window reaches their trunks
HOLD_GATE_UM = (0.13, 1.0)
HOLD_REACH_UM = (1.5, 1.0)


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


def hold_route_mismatches(layout, cell):
    """Layers on which the two hold drains' wiring near the holds is not the mirror image of the other.

    The holds are the two gates of HOLD_GATE_UM, side by side on the shared vcm diffusion. Near them
    (their gates grown by HOLD_REACH_UM) each outer diffusion is traced through contacts and vias,
    and its net's shapes are reflected about the line half way between the gates.
    """
    flat = db.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(cell.name)
    flat_top.copy_tree(cell)
    flat_top.flatten(-1, True)

    def region(name):
        return db.Region(flat_top.begin_shapes_rec(flat.layer(*LAYERS[name])))

    width, height = (round(value / flat.dbu) for value in HOLD_GATE_UM)
    nmos_gates = ((region("gatpoly") & region("activ")) - region("nwell")).merged()
    gates = sorted((polygon.bbox() for polygon in nmos_gates.each()
                    if (polygon.bbox().width(), polygon.bbox().height()) == (width, height)),
                   key=lambda gate: gate.left)
    assert len(gates) == 2, f"expected the two hold gates, found {len(gates)}"
    window = (gates[0] + gates[1]).enlarged(db.Vector(*(round(value / flat.dbu) for value in HOLD_REACH_UM)))
    twice_axis = gates[0].left + gates[1].right

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    near = db.Region(window)
    regions = {name: l2n.make_layer(flat.layer(*number), name) & near for name, number in LAYERS.items()}
    diffusion = regions["activ"] - regions["gatpoly"]
    l2n.register(diffusion, "diffusion")
    for name in CONDUCTORS + ["gatpoly"]:
        l2n.register(regions[name], name + "_near")
    l2n.connect(diffusion)
    l2n.connect(diffusion, regions["cont"])
    l2n.connect(regions["gatpoly"])
    l2n.connect(regions["gatpoly"], regions["cont"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(regions[lower])
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()

    step = round(0.1 / flat.dbu)
    middle = gates[0].center().y
    nets = [l2n.probe_net(diffusion, db.Point(gates[0].left - step, middle)),
            l2n.probe_net(diffusion, db.Point(gates[1].right + step, middle))]
    assert all(nets), "no diffusion beside a hold gate"
    assert nets[0].cluster_id != nets[1].cluster_id, "the two hold drains are one net"

    for net in nets:
        assert not l2n.shapes_of_net(net, regions["metal1"], True).is_empty(), "a hold drain has no contact"

    mirror = db.Trans(db.Vector(twice_axis, 0)) * db.Trans.M90
    mismatches = []
    for name in ["diffusion"] + CONDUCTORS:
        layer = diffusion if name == "diffusion" else regions[name]
        left, right = (l2n.shapes_of_net(net, layer, True).merged() for net in nets)
        if not (left.transformed(mirror) ^ right).is_empty():
            mismatches.append(name)
    return mismatches


def hold_probe(right_layer="metal2"):
    """Two 1 um nmos fingers on a shared middle diffusion, each outer diffusion wired out through a
    contact to a bar; the left bar is on Metal2, the right one on right_layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hold_probe")
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    cell.shapes(layers["activ"]).insert(db.DBox(0, 0, 1.32, 1))
    for gate in (0.34, 0.85):
        cell.shapes(layers["gatpoly"]).insert(db.DBox(gate, -0.18, gate + 0.13, 1.18))
    for sign, strip in ((-1, 0.15), (1, 1.17)):
        cell.shapes(layers["cont"]).insert(db.DBox(strip - 0.08, 0.42, strip + 0.08, 0.58))
        cell.shapes(layers["metal1"]).insert(db.DBox(strip - 0.1, 0.3, strip + 0.1, 0.7))
        cell.shapes(layers["via1"]).insert(db.DBox(strip - 0.095, 0.405, strip + 0.095, 0.595))
        layer = "metal2" if sign < 0 else right_layer
        if layer == "metal3":
            cell.shapes(layers["metal2"]).insert(db.DBox(strip - 0.15, 0.35, strip + 0.15, 0.65))
            cell.shapes(layers["via2"]).insert(db.DBox(strip - 0.095, 0.405, strip + 0.095, 0.595))
        bar = (strip, strip + sign * 0.8)
        cell.shapes(layers[layer]).insert(db.DBox(min(bar) - 0.15, 0.35, max(bar) + 0.15, 0.65))
    return layout, cell


def test_mirrored_hold_routes_pass():
    layout, cell = hold_probe()
    assert hold_route_mismatches(layout, cell) == []


def test_hold_route_on_another_layer_fails():
    layout, cell = hold_probe("metal3")
    assert hold_route_mismatches(layout, cell) == ["metal2", "via2", "metal3"]


def test_hold_search_needs_both_gates():
    layout, cell = hold_probe()
    cell.shapes(layout.layer(*LAYERS["gatpoly"])).clear()
    with pytest.raises(AssertionError, match="found 0"):
        hold_route_mismatches(layout, cell)


def test_cmfb_hold_routes_are_mirror_images():
    assert GDS.exists(), f"{GDS} is missing: build it with make {GDS.relative_to(GDS.parents[2])}"
    layout = db.Layout()
    layout.read(str(GDS))
    mismatches = hold_route_mismatches(layout, layout.cell("vga_cmfb"))
    assert mismatches == [], f"the hold drains' routes differ on {', '.join(mismatches)}"
