# ----------------------------------------------------------------------
# core.py   drawn integrator core dac_core
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import devices  # noqa: E402
import ota  # noqa: E402

# ----------------------------------------------------------------------
# Capacitor array (nm)
# ----------------------------------------------------------------------
# Seven by seven units on one pitch: the outer ring and three inner units
# are dummies with both plates on VSS. Every gap between bottom plates
# holds a grounded met3 line, which sits exactly at the 1.34 um that
# Magic asks between capm and unrelated met3.
#
# Magic counts met4 over capm as coupling to the bottom plate, although
# capm screens it, so each top plate is reached through one small pad at
# its edge rather than a full met4 plate.

PITCH       = 10000
UNIT        = 6920
CAPM_START  = (PITCH - UNIT) // 2
RIM         = 140      # met3 around capm (capm.3)
STRIP       = 500      # wider rim below capm for the bottom-plate vias
SHIELD      = 400
CUT         = 200
CUT_INSET   = 140      # capm around via3 (capm.4), and via3 to capm
PAD         = (800, 400)
STRAP       = 400
ROW_LINE    = (1040, 1440)

GRID_UNITS  = 7
INT_ROWS    = (1, 2, 4, 5)
ODRV_ROW    = 3
CO_UNITS    = ((2, ODRV_ROW), (4, ODRV_ROW))
RAILS       = {1: 2, 2: 2, 4: 5, 5: 5}   # row: pitch line of its NF rail
VL_BUS      = (PITCH * GRID_UNITS + 800, PITCH * GRID_UNITS + 1200)
ODRV_END    = -1000
NF_END      = PITCH * GRID_UNITS + 2400


def box(cell, name, x0, y0, x1, y1):
    drawn = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(devices.layer(cell.layout(), name)).insert(drawn)
    return drawn


def role(column, row):
    if column in (0, GRID_UNITS - 1) or row in (0, GRID_UNITS - 1):
        return "ring"
    if (column, row) in CO_UNITS:
        return "co"
    if row == ODRV_ROW:
        return "dummy"
    return "int"


def capm_box(column, row):
    x0 = column * PITCH + CAPM_START
    y0 = row * PITCH + CAPM_START
    return db.Box(x0, y0, x0 + UNIT, y0 + UNIT)


def top_pad(cell, capm, edge):
    """Two via3 cuts inside capm at its top or bottom edge, with their met4."""
    middle = capm.center().x
    if edge == "top":
        y1 = capm.top - CUT_INSET
        y0 = y1 - CUT
    else:
        y0 = capm.bottom + CUT_INSET
        y1 = y0 + CUT
    for cx in (middle - CUT - CUT // 2, middle + CUT // 2):
        box(cell, "via3", cx, y0, cx + CUT, y1)
    cy = (y0 + y1) // 2
    return box(cell, "met4", middle - PAD[0] // 2, cy - PAD[1] // 2,
               middle + PAD[0] // 2, cy + PAD[1] // 2)


def unit(cell, column, row):
    """One MIM unit with its plates and vias; a dummy is tied to VSS."""
    capm = capm_box(column, row)
    box(cell, "capm", capm.left, capm.bottom, capm.right, capm.top)
    strip_bottom = capm.bottom - STRIP
    box(cell, "met3", capm.left - RIM, strip_bottom, capm.right + RIM,
        capm.top + RIM)

    kind = role(column, row)
    if kind in ("int", "co"):
        for cx in range(capm.left + 60, capm.right - CUT, 2 * CUT):
            box(cell, "via2", cx, strip_bottom + 100, cx + CUT,
                strip_bottom + 100 + CUT)
        edge = "bottom" if RAILS.get(row, 0) == row else "top"
        return top_pad(cell, capm, edge)

    # dummy: top plate down to its own bottom plate, which meets the shield
    pad = top_pad(cell, capm, "bottom")
    middle = capm.center().x
    y1 = capm.bottom - CUT_INSET
    for cx in (middle - CUT - CUT // 2, middle + CUT // 2):
        box(cell, "via3", cx, y1 - CUT, cx + CUT, y1)
    box(cell, "met4", pad.left, y1 - CUT - 65, pad.right, pad.top)
    box(cell, "met3", middle - 1000, row * PITCH + SHIELD // 2, middle + 1000,
        strip_bottom)
    return pad


def capacitor_array(cell):
    """Draws the array with its origin on the lower-left shield corner.

    Returns where each net leaves the array: NF on its met4 rails and their
    join on the right, VL on the met2 bus on the right and ODRV on the met2
    row line on the left.
    """
    size = GRID_UNITS * PITCH
    pads = {}
    for column in range(GRID_UNITS):
        for row in range(GRID_UNITS):
            pads[column, row] = unit(cell, column, row)

    # grounded met3 between every pair of bottom plates
    half = SHIELD // 2
    for line in range(GRID_UNITS + 1):
        box(cell, "met3", -half, line * PITCH - half, size + half,
            line * PITCH + half)
        box(cell, "met3", line * PITCH - half, -half, line * PITCH + half,
            size + half)

    # bottom-plate row lines and the VL bus
    for row in INT_ROWS:
        y = row * PITCH
        box(cell, "met2", PITCH + CAPM_START - RIM, y + ROW_LINE[0],
            VL_BUS[1], y + ROW_LINE[1])
    y = ODRV_ROW * PITCH
    odrv_right = capm_box(CO_UNITS[-1][0], ODRV_ROW).right + RIM
    box(cell, "met2", ODRV_END, y + ROW_LINE[0], odrv_right, y + ROW_LINE[1])
    vl = box(cell, "met2", VL_BUS[0], min(INT_ROWS) * PITCH + ROW_LINE[0],
             VL_BUS[1], max(INT_ROWS) * PITCH + ROW_LINE[1])

    # met2 shields either side of the ODRV row, tied up to the met3 grid
    for line in (ODRV_ROW, ODRV_ROW + 1):
        y = line * PITCH
        box(cell, "met2", -half, y - half, size + half, y + half)
        for x in range(PITCH // 2, size, PITCH):
            box(cell, "via2", x - CUT // 2, y - CUT // 2, x + CUT // 2,
                y + CUT // 2)

    # NF rails in the gaps, with a stub down or up to every top plate
    inner = range(1, GRID_UNITS - 1)
    rails = sorted(set(RAILS.values()))
    for line in rails:
        left = pads[1, line].center().x - STRAP // 2
        box(cell, "met4", left, line * PITCH - STRAP // 2, NF_END,
            line * PITCH + STRAP // 2)
    for row, line in RAILS.items():
        for column in inner:
            pad = pads[column, row]
            box(cell, "met4", pad.center().x - STRAP // 2, pad.center().y,
                pad.center().x + STRAP // 2, line * PITCH)
    for column, row in CO_UNITS:
        pad = pads[column, row]
        above = pads[column, row + 1]
        box(cell, "met4", pad.center().x - STRAP // 2, pad.center().y,
            pad.center().x + STRAP // 2, above.center().y)
    nf = box(cell, "met4", NF_END - STRAP, rails[0] * PITCH - STRAP // 2,
             NF_END, rails[-1] * PITCH + STRAP // 2)

    odrv = db.Box(ODRV_END, ODRV_ROW * PITCH + ROW_LINE[0], ODRV_END + 1000,
                  ODRV_ROW * PITCH + ROW_LINE[1])
    vss = db.Box(-half, -half, size + half, half)
    return {"NF": nf, "VL": vl, "ODRV": odrv, "VSS": vss}

# ----------------------------------------------------------------------
# Switches (um)
# ----------------------------------------------------------------------
# Sizes follow cells/sw.sp. Fingers are the schematic's parallel
# instances; each dummy is drawn next to the main switch on the side of
# its charge net. S3 and S4 put OUTS on their middle column, under which
# the gate contact sits, to keep it away from NF and VL.
#
# The dummies of S3 and S4 must see exactly the gate coupling of their
# main switches, and Magic adds fringe from every edge to whatever lies
# within 8 um of it. Each gate of the row therefore sees NF or VL only
# through its own contact columns: grounded li1 under the met1 bar hides
# the gate contacts, a grounded li1 plate and met2 strap over the row hide
# the straps, and the poly bar of every switch overhangs its outer gates
# as far as the dummy's single-contact bar does.

SWITCH_MODEL = "nfet_01v8_lvt"

SWITCHES = {
    #  name    gate   drain   source  w     l     fingers
    "S1":   ("G1",  "XDRV", "VP",   1.00, 0.15, 2),
    "S1D":  ("G1D", "XDRV", "XDRV", 1.00, 0.15, 1),
    "S1H":  ("G1H", "XDRV", "VLO",  1.00, 0.15, 2),
    "S2":   ("G2",  "ODRV", "VP",   1.00, 0.15, 2),
    "S2D":  ("G2D", "ODRV", "ODRV", 1.00, 0.15, 1),
    "S2H":  ("G2H", "ODRV", "VLO",  1.00, 0.15, 2),
    "S3":   ("G3",  "OUTS", "NF",   0.42, 0.15, 2),
    "S3D":  ("G3D", "NF",   "NF",   0.42, 0.15, 1),
    "S4":   ("G4",  "OUTS", "VL",   0.42, 0.15, 2),
    "S4D":  ("G4D", "VL",   "VL",   0.42, 0.15, 1),
}

DEVICE_GAP   = 0.60
GATE_SETBACK = 1.50     # S3 and S4 gate contacts below their diffusion
BAR_OVERHANG = 0.06     # a 0.27 um contact bar past a 0.15 um gate
STRAP_PITCH  = 0.60
STRAP_WIDTH  = 0.30
LI_SPACE     = 0.175    # li1 to li1 (li.3 asks 0.17)


def switch_row(cell, names, x, y, strap_nets, setback=None, overhang=None):
    """A row of switches on one diffusion baseline with met2 straps above.

    strap_nets lists the nets from the lowest strap up; nets sharing a
    level are given as a tuple, and None leaves a level free. Returns the
    straps by net, the gate pads by gate net, the drawn devices by name and
    the row's outline.
    """
    devices_drawn = {}
    columns = {}
    cursor = x
    for name in names:
        gate, drain, source, w, l, fingers = SWITCHES[name]
        drawn = devices.mosfet(cell, SWITCH_MODEL, w, l, fingers, cursor, y,
                               gate="bottom", setback=setback,
                               overhang=overhang)
        devices_drawn[name] = drawn
        for column in drawn["source"]:
            columns.setdefault(source, []).append(column)
        for column in drawn["drain"]:
            columns.setdefault(drain, []).append(column)
        cursor = drawn["diff"].right + DEVICE_GAP

    # one implant and threshold layer over the whole row
    outline = devices_drawn[names[0]]["bbox"]
    for drawn in devices_drawn.values():
        outline = outline + drawn["bbox"]
    diff = devices_drawn[names[0]]["diff"]
    for drawn in devices_drawn.values():
        diff = diff + drawn["diff"]
    devices.rect(cell, "nsdm", diff.left - 0.125, diff.bottom - 0.125,
                 diff.right + 0.125, diff.top + 0.125)
    lvtn = db.DBox(diff.left - 0.18, diff.bottom - 0.18, diff.right + 0.18,
                   diff.top + 0.18)
    devices.rect(cell, "lvtn", lvtn.left, lvtn.bottom, lvtn.right, lvtn.top)

    # straps
    straps = {}
    top = max(column.top for group in columns.values() for column in group)
    for level, nets in enumerate(strap_nets):
        strap_y = top + 0.45 + level * STRAP_PITCH
        if nets is None:
            continue
        for net in (nets if isinstance(nets, tuple) else (nets,)):
            for column in columns[net]:
                devices.rect(cell, "met1", column.left, column.top,
                             column.right, strap_y + 0.16)
            straps[net] = devices.strap(cell, columns[net], strap_y, "met2",
                                        STRAP_WIDTH)
            devices.rect(cell, "met2", straps[net].left, straps[net].bottom,
                         straps[net].right, straps[net].top)
            outline = outline + straps[net]

    gates = {SWITCHES[name][0]: drawn["gate"]
             for name, drawn in devices_drawn.items()}
    return {"straps": straps, "gates": gates, "bbox": outline,
            "diff": diff, "devices": devices_drawn}


def tap_column(cell, x, bottom, top):
    """A vertical substrate tap strip with a via stack up to met3."""
    drawn = devices.tap(cell, "p", x, bottom, x + 0.29, top, well=False)
    middle = drawn["met1"].center()
    pads = devices.via_stack(cell, middle.x, middle.y, "met1", "met3")
    return pads["met3"]


def drive_block(cell, x, y):
    """S1 and S2 with their holds and dummies; lines leave on the left.

    x is the block's left edge, where the pins end. Returns the pins as
    (metal, DBox) by net, the ODRV strap, the taps' met3 and the outline.
    """
    pins = {}
    taps = []
    rows = []
    for level, (names, charge) in enumerate(((("S1", "S1D", "S1H"), "XDRV"),
                                             (("S2", "S2D", "S2H"), "ODRV"))):
        row_y = y + 3.0 + level * 9.0
        row = switch_row(cell, names, x + 4.0, row_y, [charge, "VP", "VLO"])
        rows.append(row)

        # gates down to their own level, then left to the edge
        for index, name in enumerate(names):
            gate = SWITCHES[name][0]
            pad = row["gates"][gate]
            line_y = row_y - 1.2 - 0.6 * index
            center = pad.center()
            devices.rect(cell, "met1", center.x - 0.13, line_y,
                         center.x + 0.13, pad.top)
            devices.via_stack(cell, center.x, line_y, "met1", "met2")
            pins[gate] = ("met2", devices.rect(cell, "met2", x, line_y - 0.15,
                                               center.x + 0.13, line_y + 0.15))

        taps.append(tap_column(cell, row["diff"].right + 1.0,
                               row["diff"].bottom, row["diff"].top))

    strap = rows[0]["straps"]["XDRV"]
    pins["XDRV"] = ("met2", devices.rect(cell, "met2", x, strap.bottom,
                                         strap.right, strap.top))

    # VP and VLO joined on met3 bars at the edge
    for net, bar_x in (("VP", x), ("VLO", x + 1.0)):
        low = rows[0]["straps"][net]
        high = rows[1]["straps"][net]
        bar = devices.rect(cell, "met3", bar_x, low.bottom - 0.1, bar_x + 0.6,
                           high.top + 0.1)
        for strap in (low, high):
            devices.rect(cell, "met2", bar_x, strap.bottom, strap.left,
                         strap.top)
            devices.via_stack(cell, bar_x + 0.3, strap.center().y, "met2",
                              "met3")
        pins[net] = ("met3", bar)

    outline = rows[0]["bbox"] + rows[1]["bbox"] + db.DBox(x, y, x + 1, y + 1)
    for box in taps:
        outline = outline + box
    return {"pins": pins, "odrv": rows[1]["straps"]["ODRV"], "taps": taps,
            "bbox": outline}


def loop_block(cell, x, y):
    """S3 and S4 with their dummies in one row; gates leave downwards.

    y is the lower edge, where the gate lines and OUTS end. Returns the
    pins as (metal, DBox) by net, the NF and VL straps above the row, the
    points where NF and VL land on them, the taps' met3, the grounded bar
    under the row and the outline.
    """
    names = ("S4D", "S4", "S3", "S3D")
    row_y = y + 3.0
    row = switch_row(cell, names, x + 1.6, row_y, [None, ("NF", "VL"), "OUTS"],
                     setback=GATE_SETBACK, overhang=BAR_OVERHANG)
    pins = {}
    for name in names:
        gate = SWITCHES[name][0]
        pad = row["gates"][gate]
        center = pad.center()
        pins[gate] = ("met1", devices.rect(cell, "met1", center.x - 0.13, y,
                                           center.x + 0.13, pad.top))
    outs = row["straps"]["OUTS"]
    right = row["diff"].right + 0.6
    devices.rect(cell, "met2", outs.right - 0.3, outs.bottom, right + 0.3,
                 outs.top)
    pins["OUTS"] = ("met2", devices.rect(cell, "met2", right, y, right + 0.3,
                                         outs.top))

    # substrate taps at both ends, joined by a grounded met1 bar between
    # the gate contacts and the diffusion
    diff = row["diff"]
    shield_bottom = diff.bottom - GATE_SETBACK + 0.2
    left_tap = diff.left - 1.29
    right_tap = right + 1.3
    taps = [tap_column(cell, left_tap, shield_bottom, diff.top),
            tap_column(cell, right_tap, shield_bottom, diff.top)]
    shield = devices.rect(cell, "met1", left_tap, shield_bottom,
                          right_tap + 0.29, diff.bottom - 0.45)

    # grounded li1 under the bar, and a grounded li1 plate over the row up
    # past the OUTS strap, both joined to the taps' li1
    devices.rect(cell, "li1", shield.left, shield.bottom + 0.05, shield.right,
                 shield.top - 0.05)
    columns = [column for drawn in row["devices"].values()
               for column in drawn["source"] + drawn["drain"]]
    plate = devices.rect(cell, "li1", shield.left,
                         max(column.top for column in columns) + LI_SPACE,
                         shield.right, outs.top + 0.4)
    for tap_x in (left_tap, right_tap):
        devices.rect(cell, "li1", tap_x, shield.bottom, tap_x + 0.29,
                     plate.top)

    # grounded met2 strap on the free level below NF and VL, from the left
    # tap's via stack to short of the OUTS line
    level = row["straps"]["VL"].center().y - STRAP_PITCH
    stack = taps[0]
    devices.rect(cell, "met2", stack.left, stack.bottom, stack.right,
                 level + STRAP_WIDTH / 2)
    devices.rect(cell, "met2", stack.left, level - STRAP_WIDTH / 2,
                 right - 0.3, level + STRAP_WIDTH / 2)

    # NF and VL land in the gaps between each switch and its dummy
    drawn = row["devices"]
    drops = {}
    for net, first, second in (("VL", "S4D", "S4"), ("NF", "S3", "S3D")):
        middle = (drawn[first]["diff"].right + drawn[second]["diff"].left) / 2
        drops[net] = db.DPoint(on_grid(middle),
                               row["straps"][net].center().y)

    outline = row["bbox"] + plate + db.DBox(x, y, right_tap + 0.6, y + 1)
    return {"pins": pins, "nf": row["straps"]["NF"], "vl": row["straps"]["VL"],
            "drops": drops, "taps": taps, "shield": shield, "bbox": outline}


def shifted(block, vector):
    """A block's returned boxes moved by vector."""
    def move(item):
        if isinstance(item, db.DBox):
            return item.moved(vector)
        if isinstance(item, db.DPoint):
            return item + vector
        if isinstance(item, tuple):
            return (item[0], item[1].moved(vector))
        if isinstance(item, list):
            return [move(part) for part in item]
        return {key: move(value) for key, value in item.items()}
    return move(block)


# ----------------------------------------------------------------------
# Top level (um)
# ----------------------------------------------------------------------
# The drive switches sit left of the array and the OTA, mirrored so that
# its inputs face the array, on the right. S3 and S4 sit under the
# array's right-hand corner, NF and VL reach them from above and their
# gates leave downwards. NF's upper rail runs straight on to INN.

ARRAY_X      = 22.0
OTA_GAP      = 13.0     # array's right shield to the OTA
BOTTOM_RAIL  = 1.5      # lower edge of the VSS rail
LOOP_DROP    = 10.0     # array's lower shield to the loop row's straps
GATE_COVER   = 1.2      # lower end of the gate lines' shields
TRACK        = 0.4      # NF and VL shield lines


def um(value):
    return value / 1000


def on_grid(value):
    return devices.nm(value) / 1000


def place(top, child, dx, dy, mirror=False):
    """Instantiates child; returns the placement as a DTrans."""
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0,
                      db.DVector(dx, dy))
    top.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def strip_texts(layout, cell):
    """Removes the pin text of a child and its own children, so that only
    the top cell names nets."""
    for index in [cell.cell_index()] + list(cell.called_cells()):
        child = layout.cell(index)
        for layer in layout.layer_indexes():
            shapes = child.shapes(layer)
            for shape in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(shape)


def draw_core(layout):
    top = layout.create_cell("dac_core")
    pins = {}

    # OTA, mirrored, its VSS rail on the lower rail and INN level with NF's
    # upper rail
    ota_cell, ota_pins = ota.draw(layout, "dac_ota")
    strip_texts(layout, ota_cell)
    inn = ota_pins["INN"][1].center().y
    rise = BOTTOM_RAIL - ota_pins["VSS"][1].bottom
    array_y = on_grid(inn + rise - um(RAILS[5] * PITCH))
    ota_dy = on_grid(array_y + um(RAILS[5] * PITCH) - inn)
    ota_dx = (ARRAY_X + um(GRID_UNITS * PITCH) + OTA_GAP
              + ota_cell.dbbox().right)
    ota_trans = place(top, ota_cell, ota_dx, ota_dy, mirror=True)
    ota_pins = {name: (metal, ota_trans * area)
                for name, (metal, area) in ota_pins.items()}

    # capacitor array
    caps = layout.create_cell("dac_caps")
    array = {net: devices.um_box(area).moved(db.DVector(ARRAY_X, array_y))
             for net, area in capacitor_array(caps).items()}
    place(top, caps, ARRAY_X, array_y)
    array["right"] = ARRAY_X + um(GRID_UNITS * PITCH + SHIELD // 2)
    array["top"] = array_y + um(GRID_UNITS * PITCH + SHIELD // 2)

    # S3 and S4 under the array's right-hand corner, VL landing under the bus
    loop_cell = layout.create_cell("dac_loop")
    loop = loop_block(loop_cell, 0.0, 0.0)
    dx = on_grid(array["VL"].center().x - loop["drops"]["VL"].x)
    dy = on_grid(array["VSS"].bottom - LOOP_DROP - loop["vl"].center().y)
    place(top, loop_cell, dx, dy)
    loop = shifted(loop, db.DVector(dx, dy))

    # drive switches on the left, ODRV strap level with the array's line
    drive_cell = layout.create_cell("dac_drive")
    drive = drive_block(drive_cell, 0.0, 0.0)
    dy = on_grid(array["ODRV"].center().y - drive["odrv"].center().y)
    place(top, drive_cell, 0.0, dy)
    drive = shifted(drive, db.DVector(0.0, dy))

    route_drive(top, drive, array, pins)
    route_loop(top, loop, array, pins)
    route_ota(top, ota_pins, array, pins)
    for net, (metal, area) in pins.items():
        label(top, metal, area, net)
    return top


def route_drive(top, drive, array, pins):
    """ODRV into the array's row line, taps to the grid, pins at the edge."""
    odrv = drive["odrv"]
    devices.rect(top, "met2", odrv.right - 0.3, odrv.bottom,
                 array["ODRV"].left, odrv.top)
    pins["ODRV"] = ("met2", db.DBox(odrv.right + 1.0, odrv.bottom,
                                    odrv.right + 2.0, odrv.top))
    for tap in drive["taps"]:
        devices.rect(top, "met3", tap.left, tap.bottom,
                     array["VSS"].left + TRACK, tap.top)
    for net, (metal, area) in drive["pins"].items():
        if metal == "met2":
            area = db.DBox(area.left, area.bottom, area.left + 0.8, area.top)
        pins[net] = (metal, area)


def route_loop(top, loop, array, pins):
    """NF and VL down to S3 and S4, each on its own shielded track."""
    nf, vl = array["NF"], array["VL"]
    right = array["right"]

    # VL: the array's bus straight down onto its strap
    devices.rect(top, "met2", vl.left, loop["vl"].top - 0.1, vl.right,
                 vl.bottom)
    pins["VL"] = ("met2", db.DBox(vl.left, vl.bottom - 2.0, vl.right,
                                  vl.bottom - 1.0))

    # NF: the join down, across above the row, then onto its strap. The
    # jog stays more than Magic's 8 um fringe reach above the gates, which
    # it would otherwise couple to unequally.
    jog_y = loop["nf"].top + 8.5
    drop_x = loop["drops"]["NF"].x
    devices.rect(top, "met4", nf.left, jog_y - 0.2, nf.right, nf.bottom)
    devices.rect(top, "met4", nf.left, jog_y - 0.2, drop_x + 0.2, jog_y + 0.2)
    devices.rect(top, "met4", drop_x - 0.2, loop["nf"].center().y,
                 drop_x + 0.2, jog_y + 0.2)
    devices.via_stack(top, drop_x, loop["nf"].center().y, "met2", "met4")
    pins["NF"] = ("met4", db.DBox(nf.left, nf.bottom - 2.0, nf.right,
                                  nf.bottom - 1.0))

    # grounded met3 over VL and under NF, joined to the array's outer
    # shield at both ends; under 3 um wide so that the wide-metal spacing
    # stays out of the array
    strip = devices.rect(top, "met3", right + 0.4, jog_y + 0.8, right + 3.3,
                         array["top"])
    for y in (array["VSS"].bottom, array["top"] - TRACK):
        devices.rect(top, "met3", right - TRACK, y, strip.left + 0.1,
                     y + TRACK)

    # met2 shield right of VL, met4 shields either side of NF
    devices.rect(top, "met2", vl.right + 0.4, strip.bottom + 0.2,
                 vl.right + 0.4 + TRACK, array["top"] - 0.5)
    for y in frange(strip.bottom + 0.6, array["top"] - 0.6, 4.0):
        devices.via_stack(top, vl.right + 0.4 + TRACK / 2, y, "met2", "met3")
    rails = sorted(set(RAILS.values()))
    gaps = [array_line(array, line) for line in rails]
    sides = ((nf.left - 0.6 - TRACK, gaps), (nf.right + 0.6, gaps[-1:]))
    for x, breaks in sides:
        low = strip.bottom + 0.2
        for middle in breaks + [array["top"] + 1.2]:
            high = middle - 1.2
            devices.rect(top, "met4", x, low, x + TRACK, high)
            for y in frange(low + 0.4, high - 0.2, 4.0):
                devices.via_stack(top, x + TRACK / 2, y, "met3", "met4")
            low = middle + 1.2

    # gates and OUTS to the lower edge
    gates = ("G4D", "G4", "G3", "G3D")
    for net in gates:
        metal, area = loop["pins"][net]
        devices.rect(top, metal, area.left, 0.0, area.right, area.bottom)
        pins[net] = (metal, db.DBox(area.left, 0.0, area.right, 0.8))
    metal, outs = loop["pins"]["OUTS"]
    devices.rect(top, metal, outs.left, 0.0, outs.right, outs.bottom)
    pins["OUTS"] = (metal, db.DBox(outs.left, 0.0, outs.right, 0.8))

    # gate lines between grounded met1 lines under a grounded met2 cover
    shield = loop["shield"]
    centers = [loop["pins"][net][1].center().x for net in gates]
    between = [(a + b) / 2 for a, b in zip(centers, centers[1:])]
    outer = [2 * centers[0] - between[0], 2 * centers[-1] - between[-1]]
    for x in between + outer:
        x = on_grid(x)
        devices.rect(top, "met1", x - 0.15, GATE_COVER, x + 0.15, shield.top)
    cover = devices.rect(top, "met2", on_grid(outer[0]) - 0.15, GATE_COVER,
                         min(on_grid(outer[1]) + 0.15, outs.left - 0.45),
                         shield.top)
    for x in between + outer[:1]:
        for y in (GATE_COVER + 0.4, shield.center().y):
            devices.via_stack(top, on_grid(x), y, "met1", "met2")
    devices.via_stack(top, cover.center().x, BOTTOM_RAIL + 0.6, "met2",
                      "met3")
    for tap in loop["taps"]:
        devices.rect(top, "met3", tap.left, BOTTOM_RAIL, tap.right, tap.top)


def route_ota(top, ota_pins, array, pins):
    """NF to INN on a shielded track; VCM and OUT down the gap; rails and
    bias pins on the edges."""
    nf = array["NF"]
    inn = ota_pins["INN"][1]
    y = on_grid(inn.center().y)
    devices.rect(top, "met4", nf.left, y - 0.2, inn.right, y + 0.2)
    devices.via_stack(top, inn.right - 0.2, y, "met2", "met4")

    # grounded met4 above and below, grounded met3 underneath
    start = nf.right + 0.6
    end = inn.left - 0.8
    devices.rect(top, "met3", array["right"] + 3.2, y - 1.2, end, y + 1.2)
    for side in (-1, 1):
        low = y + side * 1.0 - TRACK / 2
        devices.rect(top, "met4", start, low, end, low + TRACK)
        for x in frange(start + 1.2, end - 0.6, 4.0):
            devices.via_stack(top, x, low + TRACK / 2, "met3", "met4",
                              width=0.6)

    inp = ota_pins["INP"][1]
    for net, pin, offset in (("VCM", inp, 2.4),
                             ("OUT", ota_pins["OUT"][1], 1.2)):
        x = on_grid(inp.left - offset)
        devices.rect(top, "met2", x - 0.15, pin.bottom, pin.right, pin.top)
        devices.rect(top, "met2", x - 0.15, 0.0, x + 0.15, pin.top)
        pins[net] = ("met2", db.DBox(x - 0.15, 0.0, x + 0.15, 0.8))

    # VSS rail along the lower edge, up to the array's grid
    vss = ota_pins["VSS"][1]
    rail = devices.rect(top, "met3", 0.0, vss.bottom, vss.right, vss.top)
    grid = array["VSS"]
    devices.rect(top, "met3", grid.left, rail.bottom, grid.left + TRACK,
                 grid.top)
    pins["VSS"] = ("met3", db.DBox(0.0, rail.bottom, 2.0, rail.top))
    pins["VDD"] = ota_pins["VDD"]
    pins["IBOTA"] = ota_pins["IBIAS"]
    pins["PD_N"] = ota_pins["PD_N"]


def array_line(array, line):
    """The y of one of the array's pitch lines in the top cell."""
    return array["VSS"].center().y + um(line * PITCH)


def frange(start, stop, step):
    values = []
    value = start
    while value <= stop:
        values.append(on_grid(value))
        value += step
    return values

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------


def label(cell, metal, area, name):
    """Pin box and text over metal; area is a Box in nm or a DBox in um."""
    if isinstance(area, db.Box):
        area = devices.um_box(area)
    devices.pin(cell, metal, area, name)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write_caps(path):
    layout = new_layout()
    cell = layout.create_cell("dac_caps")
    ends = capacitor_array(cell)
    label(cell, "met4", ends["NF"], "NF")
    label(cell, "met2", ends["VL"], "VL")
    label(cell, "met2", ends["ODRV"], "ODRV")
    label(cell, "met3", ends["VSS"], "VSS")
    layout.write(path)


def write_switches(path):
    layout = new_layout()
    cell = layout.create_cell("dac_sw")
    drive = drive_block(cell, 0.0, 0.0)
    loop = loop_block(cell, 20.0, 0.0)
    for block in (drive, loop):
        for net, (metal, area) in block["pins"].items():
            label(cell, metal, area, net)
    label(cell, "met2", drive["odrv"], "ODRV")
    label(cell, "met2", loop["nf"], "NF")
    label(cell, "met2", loop["vl"], "VL")

    # taps joined on met3
    taps = drive["taps"] + loop["taps"]
    low = min(box.bottom for box in taps) - 3.0
    rail = devices.rect(cell, "met3", min(box.left for box in taps), low,
                        max(box.right for box in taps), low + 0.6)
    for box in taps:
        devices.rect(cell, "met3", box.left, low, box.right, box.top)
    label(cell, "met3", rail, "VSS")
    layout.write(path)


def write_core(path):
    layout = new_layout()
    draw_core(layout)
    layout.write(path)


WRITERS = {"dac_core": write_core, "dac_caps": write_caps,
           "dac_sw": write_switches}


def main(argv):
    """Writes build/gds/dac_core.gds, or the parts named, each alone."""
    os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
    for part in argv[1:] or ["dac_core"]:
        if part not in WRITERS:
            raise SystemExit(f"core.py: no part named {part}")
        path = os.path.join(ROOT, "build", "gds", part + ".gds")
        WRITERS[part](path)
        print(path)


if __name__ == "__main__":
    main(sys.argv)
