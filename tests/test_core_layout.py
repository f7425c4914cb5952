# ----------------------------------------------------------------------
# test_core_layout.py   capacitor array, switch table and core ports
# ----------------------------------------------------------------------

import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402


def subckt(path, name):
    """Port list and device lines of one subcircuit, continuations joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    body = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        if line.strip() and not line.startswith("*"):
            body.append(line.split())
    return lines[start].split()[2:], body


@pytest.fixture(scope="module")
def drawn_core():
    layout = core.new_layout()
    top = core.draw_core(layout)
    layout.update()
    return layout, top

# ----------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------


def test_array_roles():
    roles = {(column, row): core.role(column, row)
             for column in range(core.GRID_UNITS)
             for row in range(core.GRID_UNITS)}
    assert Counter(roles.values()) == {"ring": 24, "int": 20, "co": 2,
                                       "dummy": 3}
    centre = (core.GRID_UNITS - 1) / 2
    first, second = sorted(unit for unit, kind in roles.items()
                           if kind == "co")
    assert (first[0] + second[0]) / 2 == centre
    assert (first[1] + second[1]) / 2 == centre


def test_array_matches_schematic_counts():
    _, body = subckt(ROOT / "cells" / "caps.sp", "dac_caps")
    plates = Counter((line[1], line[2]) for line in body)
    roles = Counter(core.role(column, row)
                    for column in range(core.GRID_UNITS)
                    for row in range(core.GRID_UNITS))
    assert plates[("NF", "VL")] == roles["int"]
    assert plates[("NF", "ODRV")] == roles["co"]
    assert plates[("VSS", "VSS")] == roles["dummy"]

# ----------------------------------------------------------------------
# Switch table
# ----------------------------------------------------------------------


def test_switch_table_matches_schematic():
    _, body = subckt(ROOT / "cells" / "sw.sp", "dac_sw")
    by_gate = defaultdict(list)
    for line in body:
        drain, gate, source = line[1:4]
        sizes = dict(item.split("=") for item in line[6:])
        by_gate[gate].append((line[5].replace("sky130_fd_pr__", ""),
                              {drain, source}, float(sizes["w"]),
                              float(sizes["l"])))
    assert len(by_gate) == len(core.SWITCHES)
    for gate, drain, source, w, l, fingers in core.SWITCHES.values():
        drawn = [(core.SWITCH_MODEL, {drain, source}, w, l)] * fingers
        assert sorted(by_gate[gate], key=str) == sorted(drawn, key=str), gate


def bar_overhangs(fingers, **options):
    """How far a switch's poly bar reaches past its outer gates, in um."""
    layout = core.new_layout()
    cell = layout.create_cell("bars")
    drawn = core.devices.mosfet(cell, core.SWITCH_MODEL, 0.42, 0.15, fingers,
                                gate="bottom", setback=core.GATE_SETBACK,
                                **options)
    end = (core.devices.GATE_TO_LICON + core.devices.LICON
           + core.devices.SD_ENCLOSURE) / 1000
    bar = drawn["gate_poly"]
    return (round(drawn["diff"].left + end - bar.left, 3),
            round(bar.right - (drawn["diff"].right - end), 3))


def test_main_and_dummy_bars_overhang_alike():
    main = bar_overhangs(2, overhang=core.BAR_OVERHANG)
    dummy = bar_overhangs(1, overhang=core.BAR_OVERHANG)
    assert main == dummy == (core.BAR_OVERHANG, core.BAR_OVERHANG)
    assert bar_overhangs(1) == dummy


def test_bar_flush_without_overhang():
    assert bar_overhangs(2) == (0.0, 0.0)

# ----------------------------------------------------------------------
# Core cell
# ----------------------------------------------------------------------


def test_every_port_labelled_on_metal(drawn_core):
    layout, top = drawn_core
    ports, _ = subckt(ROOT / "cells" / "core.sp", "dac_core")
    found = {}
    for name in ("met1", "met2", "met3", "met4"):
        label_layer, _ = core.devices.PIN_PURPOSES[name]
        metal = db.Region(top.begin_shapes_rec(core.devices.layer(layout,
                                                                  name)))
        for shape in top.shapes(layout.layer(*label_layer)).each():
            point = shape.text.trans.disp
            box = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            assert not (metal & db.Region(box)).is_empty(), shape.text.string
            found[shape.text.string] = name
    assert sorted(found) == sorted(ports)


def test_on_grid(drawn_core):
    layout, top = drawn_core
    for index in layout.layer_indexes():
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(iterator.trans())
                for point in polygon.each_point_hull():
                    assert point.x % 5 == 0 and point.y % 5 == 0
            iterator.next()
