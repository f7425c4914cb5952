# ----------------------------------------------------------------------
# test_layout.py   drawn primitives and the OTA floor plan
# ----------------------------------------------------------------------

import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import devices  # noqa: E402
import ota  # noqa: E402


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def mean_columns(rows):
    """Mean column and mean row of every group in a block."""
    places = {}
    for row_index, row in enumerate(rows):
        for column, name in enumerate(row):
            places.setdefault(name, []).append((column, row_index))
    return {name: (sum(c for c, _ in spots) / len(spots),
                   sum(r for _, r in spots) / len(spots))
            for name, spots in places.items()}

# ----------------------------------------------------------------------
# Common-centroid order
# ----------------------------------------------------------------------


def test_even_groups_share_the_centre_exactly():
    counts = [("diode", 4), ("sink_ref", 2), ("ncasc_ref", 2), ("tail", 20)]
    rows = ota.centroid_order(counts, 1)
    assert Counter(rows[0]) == dict(counts)
    assert rows[0] == [name for name in reversed(rows[0])]
    for name, (column, _) in mean_columns(rows).items():
        assert column == pytest.approx(13.5), name


def test_two_rows_keep_odd_pairs_near_the_centre():
    counts = [("sink_diode", 1), ("pcasc_sink", 1), ("sink_l", 7), ("sink_r", 7)]
    rows = ota.centroid_order(counts, 2)
    assert Counter(rows[0] + rows[1]) == dict(counts)
    means = mean_columns(rows)
    for name in ("sink_l", "sink_r"):
        column, row = means[name]
        assert abs(column - 3.5) <= 0.1, name
        assert abs(row - 0.5) <= 0.1, name
    assert {rows[0][3], rows[1][4]} == {"sink_diode", "pcasc_sink"}


def test_centroid_refuses_a_block_that_does_not_fill_its_rows():
    with pytest.raises(ValueError):
        ota.centroid_order([("a", 3), ("b", 2)], 2)


def test_taps_sit_symmetrically_in_a_block():
    units, anchor = ota.expand_items([("centroid", ("pair_p", "pair_n"), 1, 0, 3)])
    kinds = [unit[0] for unit in units]
    assert anchor is None
    assert kinds == list(reversed(kinds))
    assert kinds.count("tap") == 5

# ----------------------------------------------------------------------
# Group table against the schematic
# ----------------------------------------------------------------------


def schematic_devices():
    found = Counter()
    for line in (ROOT / "cells" / "ota.sp").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("XM"):
            continue
        drain, gate, source = fields[1:4]
        model = fields[5].replace("sky130_fd_pr__", "")
        sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
        found[(model, float(sizes["w"]), float(sizes["l"]), drain, gate,
               source)] += 1
    return found


def test_groups_match_the_schematic():
    table = Counter()
    for model, w, l, count, drain, gate, source in ota.GROUPS.values():
        table[(model, w, l, drain, gate, source)] += count
    assert table == schematic_devices()


def test_every_unit_is_placed_once():
    placed = Counter()
    for _, _, _, items in ota.ROWS:
        units, _ = ota.expand_items(items)
        placed.update(unit[1] for unit in units if unit[0] == "mos")
    assert placed == {name: group[3] for name, group in ota.GROUPS.items()}

# ----------------------------------------------------------------------
# Drawn shapes
# ----------------------------------------------------------------------


def off_grid(cell):
    layout = cell.layout()
    bad = []
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            polygon = shapes.shape().polygon
            if polygon is not None:
                for point in polygon.transformed(shapes.trans()).each_point_hull():
                    if point.x % 5 or point.y % 5:
                        bad.append((layout.get_info(index), point))
            shapes.next()
    return bad


@pytest.mark.parametrize("model", sorted(devices.MODELS))
def test_mosfet_terminals_and_grid(model):
    layout = new_layout()
    cell = layout.create_cell("unit")
    made = devices.mosfet(cell, model, 1.0, 0.5, fingers=3, x=0.12, y=0.3)
    assert len(made["source"]) == 2 and len(made["drain"]) == 2
    assert made["gate"].bottom > made["diff"].top
    assert made["diff"].width() == pytest.approx(devices.mosfet_size(1.0, 0.5, 3)[0])
    assert not off_grid(cell)


def test_light_columns_keep_met1_near_the_exit():
    layout = new_layout()
    cell = layout.create_cell("unit")
    made = devices.mosfet(cell, "nfet_01v8", 16.0, 6.0, sd_reach=[0.6, None])
    light, full = made["source"][0], made["drain"][0]
    assert light.height() < 1.0
    assert full.height() >= 16.0


def test_ota_pins_lie_on_the_edge():
    layout = new_layout()
    cell, pins = ota.draw(layout)
    box = cell.dbbox()
    assert set(pins) == {"VDD", "VSS", "PD_N", "IBIAS", "INP", "INN", "OUT"}
    for port, (metal, pin) in pins.items():
        edges = (pin.left - box.left, box.right - pin.right,
                 pin.bottom - box.bottom, box.top - pin.top)
        assert min(edges) == pytest.approx(0.0, abs=1e-6), port
    assert pins["INN"][1].left == pytest.approx(pins["OUT"][1].left)
    assert not off_grid(cell)
