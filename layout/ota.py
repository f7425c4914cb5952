# ----------------------------------------------------------------------
# ota.py   drawn folded-cascode OTA, cell dac_ota
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv  # noqa: E402

# ----------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------
# Each group is count single-gate devices of one size, as in cells/ota.sp.

GROUPS = {
    # name          model              w      l     count  drain   gate    source
    "diode":       ("pfet_01v8",       2.0,   1.0,   4,    "IBIAS", "IBIAS", "VDD"),
    "sink_ref":    ("pfet_01v8",       2.0,   1.0,   2,    "VBN",   "IBIAS", "VDD"),
    "ncasc_ref":   ("pfet_01v8",       2.0,   1.0,   2,    "VCN",   "IBIAS", "VDD"),
    "tail":        ("pfet_01v8",       2.0,   1.0,   20,   "TAIL",  "IBIAS", "VDD"),
    "pair_p":      ("pfet_01v8_lvt",   16.0,  1.5,   6,    "FL",    "INP",   "TAIL"),
    "pair_n":      ("pfet_01v8_lvt",   16.0,  1.5,   6,    "FR",    "INN",   "TAIL"),
    "pcasc_ref":   ("pfet_01v8_lvt",   8.0,   2.0,   1,    "VCP",   "VCP",   "SCP"),
    "pcasc_l":     ("pfet_01v8_lvt",   16.0,  2.0,   1,    "MIR",   "VCP",   "PL"),
    "pcasc_r":     ("pfet_01v8_lvt",   16.0,  2.0,   1,    "OUT",   "VCP",   "PR"),
    "mirror_l":    ("pfet_01v8",       2.0,   0.5,   4,    "PL",    "MIR",   "VDD"),
    "mirror_r":    ("pfet_01v8",       2.0,   0.5,   4,    "PR",    "MIR",   "VDD"),
    "pd_inv_p":    ("pfet_01v8",       0.84,  0.25,  1,    "PDB",   "PD_N",  "VDD"),
    "pu_ibias":    ("pfet_01v8",       0.42,  0.25,  1,    "IBIAS", "PD_N",  "VDD"),
    "pu_vcp":      ("pfet_01v8",       0.42,  0.25,  1,    "VCP",   "PD_N",  "VDD"),
    "pu_mir":      ("pfet_01v8",       0.42,  0.25,  1,    "MIR",   "PD_N",  "VDD"),
    "sink_diode":  ("nfet_01v8",       16.0,  6.0,   1,    "VBN",   "VBN",   "VSS"),
    "pcasc_sink":  ("nfet_01v8",       16.0,  6.0,   1,    "VCP",   "VBN",   "VSS"),
    "sink_l":      ("nfet_01v8",       16.0,  6.0,   7,    "FL",    "VBN",   "VSS"),
    "sink_r":      ("nfet_01v8",       16.0,  6.0,   7,    "FR",    "VBN",   "VSS"),
    "ncasc_diode": ("nfet_01v8",       0.42,  1.2,   1,    "VCN",   "VCN",   "VSS"),
    "ncasc_l":     ("nfet_01v8",       24.0,  1.0,   1,    "MIR",   "VCN",   "FL"),
    "ncasc_r":     ("nfet_01v8",       24.0,  1.0,   1,    "OUT",   "VCN",   "FR"),
    "pd_inv_n":    ("nfet_01v8",       0.42,  0.15,  1,    "PDB",   "PD_N",  "VSS"),
    "pd_vbn":      ("nfet_01v8",       0.42,  0.15,  1,    "VBN",   "PDB",   "VSS"),
    "pd_vcn":      ("nfet_01v8",       0.42,  0.15,  1,    "VCN",   "PDB",   "VSS"),
    "pd_out":      ("nfet_01v8",       0.42,  0.5,   1,    "OUT",   "PDB",   "VSS"),
}

# groups whose source/drain columns carry met1 only near their tracks, to
# keep the fold nodes light; li1 carries their few microamps
LIGHT_COLUMNS = {"pair_p", "pair_n", "sink_diode", "pcasc_sink", "sink_l",
                 "sink_r"}
LIGHT_REACH = 0.6

# cascodes whose drain columns are light; their sources keep met1, because
# li1 there would degenerate the cascode
LIGHT_DRAINS = {"pcasc_l", "pcasc_r", "ncasc_l", "ncasc_r"}

# XRCP, drawn as bars in series between its two nets over the substrate
RESISTOR = {"w": 0.35, "l": 64.0, "bars": 8, "ends": ("VDD", "SCP")}

# ----------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------
# Rows from the top down, each PMOS ("p", in the n-well) or NMOS ("n").
# "up" rows have their gates above the diffusion and their source/drain
# tracks below it; "down" rows are mirrored. An item is a tap, the
# resistor, one group, or a common-centroid block:
# ("centroid", groups, number of rows, which row, units between taps).
# A two-row block gives its second row the point reflection of its first.

SINKS = ("sink_diode", "pcasc_sink", "sink_l", "sink_r")
BIAS = ("diode", "sink_ref", "ncasc_ref", "tail")

ROWS = [
    ("bias", "up", "p", [("centroid", BIAS, 1, 0, 7)]),
    ("pair", "up", "p", ["tap", "pu_ibias", "pu_vcp", "pu_mir", "pd_inv_p",
                         "tap", "pcasc_ref", "pcasc_l",
                         ("centroid", ("mirror_l", "mirror_r"), 1, 0, 4),
                         "pcasc_r",
                         ("centroid", ("pair_p", "pair_n"), 1, 0, 3)]),
    ("sink_a", "down", "n", ["tap", "ncasc_l", "tap", "ncasc_diode",
                             "pd_inv_n", "pd_vbn", "pd_vcn", "pd_out",
                             ("centroid", SINKS, 2, 0, 2), "ncasc_r", "tap"]),
    ("sink_b", "up", "n", ["resistor", ("centroid", SINKS, 2, 1, 2)]),
]

# track order nearest the devices first; other nets follow as met
SD_ORDER = {
    "bias":   ["VDD", "IBIAS", "VBN", "VCN", "TAIL"],
    "pair":   ["FL", "TAIL", "FR", "PL", "VDD", "PR", "VCP", "SCP", "IBIAS",
               "PDB", "MIR", "OUT"],
    "sink_a": ["FL", "VSS", "FR", "VCP", "VBN", "VCN", "PDB", "MIR", "OUT"],
    "sink_b": ["FL", "VSS", "FR", "VDD", "SCP"],
}
# PD_N sits farthest from the INN track
GATE_ORDER = {
    "pair":   ["INN", "INP", "VCP", "MIR", "PD_N"],
    "sink_a": ["VBN", "VCN", "PDB", "PD_N"],
}

# met3 trunks joining a net's tracks in different rows; a net listed twice
# gets two
TRUNKS = ["VDD", "VDD", "VSS", "VSS", "IBIAS", "PD_N", "PDB", "SCP", "VCP",
          "MIR", "OUT", "VCN", "FL", "TAIL", "FR", "VBN"]

# switched nets whose trunks must not cross the INN track
QUIET_SIDE = {"PD_N", "PDB"}

# port, edge and the row whose track carries it
EDGE_PINS = {
    "IBIAS": ("left", "bias", "gate"),
    "PD_N":  ("left", "pair", "gate"),
    "INP":   ("right", "pair", "gate"),
    "INN":   ("right", "pair", "gate"),
    "OUT":   ("right", "sink_a", "sd"),
}

# ----------------------------------------------------------------------
# Spacing (um)
# ----------------------------------------------------------------------

UNIT_GAP = 0.4
TAP_GAP = 0.6
RESISTOR_GAP = 1.2
TAP_WIDTH = 0.29
TRACK_WIDTH = 0.38
TRACK_PITCH = 0.6
TRACK_OFFSET = 0.5
GATE_TRACK_OFFSET = 0.955
ROW_GAP = 0.6
WELL_MARGIN = 0.5
TRUNK_WIDTH = 0.4
TRUNK_MARGIN = 1.0
TRUNK_PITCH = 1.2
RAIL_HEIGHT = 1.2
EDGE_MARGIN = 0.6
PIN_LENGTH = 0.8

# ----------------------------------------------------------------------
# Common-centroid order
# ----------------------------------------------------------------------


def centroid_order(counts, rows):
    """Group names for a block of rows (1 or 2), left to right per row.

    Every unit has a point-reflected partner of its own group; groups of
    odd count share the most central pairs, two groups to a pair. The
    rest are spread over the first half by error diffusion.
    """
    total = sum(count for _, count in counts)
    if total % rows:
        raise ValueError("%d units do not fill %d rows" % (total, rows))
    columns = total // rows
    if rows == 2:
        representatives = [(0, column) for column in range(columns)]
    else:
        representatives = [(0, column) for column in range((columns + 1) // 2)]

    def partner(position):
        row, column = position
        return (rows - 1 - row, columns - 1 - column)

    grid = {}
    central = sorted(representatives,
                     key=lambda position: (abs(position[1] - (columns - 1) / 2),
                                           position[1]))
    odd = [name for name, count in counts if count % 2]
    halves = {name: count // 2 for name, count in counts}
    for position in central:
        if not odd:
            break
        if partner(position) == position:
            grid[position] = odd.pop(0)
        elif len(odd) >= 2:
            grid[position] = odd.pop(0)
            grid[partner(position)] = odd.pop(0)
    if odd:
        raise ValueError("odd groups left without a central pair: %s" % odd)

    free = [position for position in representatives if position not in grid]
    assigned = {name: 0 for name in halves}
    for index, position in enumerate(free):
        best = max((name for name in halves if assigned[name] < halves[name]),
                   key=lambda name: halves[name] * (index + 1) / len(free)
                   - assigned[name])
        assigned[best] += 1
        grid[position] = best
        grid[partner(position)] = best
    return [[grid[(row, column)] for column in range(columns)]
            for row in range(rows)]


def expand_items(items):
    """Row items as a flat list of units: ("mos", group, mirrored),
    ("tap",) and ("resistor",), and the index of the first unit of a
    two-row block (None without one), which lines the two rows up."""
    units = []
    anchor = None
    for item in items:
        if item == "tap":
            units.append(("tap",))
        elif item == "resistor":
            units.append(("resistor",))
        elif isinstance(item, str):
            units.append(("mos", item, False))
        else:
            _, groups, rows, which, between = item
            order = centroid_order([(name, GROUPS[name][3]) for name in groups],
                                   rows)[which]
            count = len(order)
            if rows == 2 and anchor is None:
                anchor = len(units)
            units.append(("tap",))
            for index, name in enumerate(order):
                offset = index - count // 2
                if index and offset % between == 0:
                    units.append(("tap",))
                mirrored = index >= count / 2 if rows == 1 else which == 1
                units.append(("mos", name, mirrored))
            units.append(("tap",))
    return units, anchor

# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------


def unit_width(unit):
    if unit[0] == "tap":
        return TAP_WIDTH
    if unit[0] == "resistor":
        bars = RESISTOR["bars"]
        return (bars - 1) * (RESISTOR["w"] + 0.5) + RESISTOR["w"]
    _, w, l, _, _, _, _ = GROUPS[unit[1]]
    return dv.mosfet_size(w, l)[0]


def gap(left, right):
    kinds = {left[0], right[0]}
    if "resistor" in kinds:
        return RESISTOR_GAP
    if "tap" in kinds:
        return TAP_GAP
    return UNIT_GAP


def row_width(units):
    width = sum(unit_width(unit) for unit in units)
    return width + sum(gap(a, b) for a, b in zip(units, units[1:]))


class Row:
    """One row of units in its own cell, gates up in local coordinates."""

    def __init__(self, layout, name, kind, units, x0, prefix="dac_ota"):
        self.name = name
        self.cell = layout.create_cell(prefix + "_" + name)
        self.kind = kind
        self.units = units
        self.x0 = x0
        self.sd_nets = list(SD_ORDER.get(name, []))
        self.gate_nets = list(GATE_ORDER.get(name, []))
        self.sd_points = {}
        self.gate_points = {}
        self.height = max(self.unit_height(unit) for unit in units)
        self.diffs = []

    def unit_height(self, unit):
        if unit[0] == "tap":
            return 0.0
        if unit[0] == "resistor":
            return RESISTOR["l"] / RESISTOR["bars"] + 2 * dv.RES_HEAD / 1000
        return GROUPS[unit[1]][1]

    def sd_track(self, net):
        if net not in self.sd_nets:
            self.sd_nets.append(net)
        return -(TRACK_OFFSET + TRACK_PITCH * self.sd_nets.index(net))

    def gate_track(self, net):
        if net not in self.gate_nets:
            self.gate_nets.append(net)
        return (self.height + GATE_TRACK_OFFSET
                + TRACK_PITCH * self.gate_nets.index(net))

    def drop(self, column, net):
        """A met1 column down to its source/drain track, with a via."""
        y = self.sd_track(net)
        center = column.center().x
        dv.rect(self.cell, "met1", center - 0.13, y - 0.165, center + 0.13,
                column.bottom + 0.01)
        dv.via_stack(self.cell, center, y, "met1", "met2")
        self.sd_points.setdefault(net, []).append(center)

    def rise(self, strip, net):
        """A met1 stub up from a gate strip to its gate track, with a via."""
        y = self.gate_track(net)
        center = dv.snap(dv.nm(strip.center().x)) / 1000
        dv.rect(self.cell, "met1", center - 0.13, strip.top - 0.01,
                center + 0.13, y + 0.165)
        dv.via_stack(self.cell, center, y, "met1", "met2")
        self.gate_points.setdefault(net, []).append(center)

    def draw(self):
        x = self.x0
        lvt_spans = []
        run = []
        previous = None
        for unit in self.units:
            if previous is not None:
                x += gap(previous, unit)
            x = dv.snap(dv.nm(x)) / 1000
            if unit[0] == "mos":
                diff = self.draw_mos(x, unit)
                run.append(diff)
                if GROUPS[unit[1]][0].endswith("lvt"):
                    lvt_spans.append(diff)
            else:
                self.join_implant(run)
                run = []
                if unit[0] == "tap":
                    self.draw_tap(x)
                else:
                    self.draw_resistor(x)
            x += unit_width(unit)
            previous = unit
        self.join_implant(run)
        self.bridge_lvtn(lvt_spans)

    def join_implant(self, diffs):
        """One implant box over a run of units, so no narrow gap is left."""
        if not diffs:
            return
        grow = dv.IMPLANT_ENCLOSURE / 1000
        dv.rect(self.cell, "psdm" if self.kind == "p" else "nsdm",
                diffs[0].left - grow, -grow, diffs[-1].right + grow,
                max(box.top for box in diffs) + grow)

    def draw_tap(self, x):
        top = max(self.height, 1.0)
        tap = dv.tap(self.cell, "n" if self.kind == "p" else "p", x, 0.0,
                     x + TAP_WIDTH, top, well=False)
        self.drop(tap["met1"], "VDD" if self.kind == "p" else "VSS")
        self.diffs.append(tap["tap"])

    def draw_resistor(self, x):
        made = dv.poly_resistor(self.cell, RESISTOR["w"],
                                RESISTOR["l"] / RESISTOR["bars"],
                                RESISTOR["bars"], x, 0.0)
        for column, net in zip(made["ends"], RESISTOR["ends"]):
            self.drop(column, net)

    def draw_mos(self, x, unit):
        _, name, mirrored = unit
        model, w, l, _, drain, gate, source = GROUPS[name]
        reach = LIGHT_REACH if name in LIGHT_COLUMNS else None
        if name in LIGHT_DRAINS:
            reach = [LIGHT_REACH, None] if mirrored else [None, LIGHT_REACH]
        made = dv.mosfet(self.cell, model, w, l, 1, x, 0.0, gate="top",
                         well=False, sd_reach=reach)
        left, right = made["source"][0], made["drain"][0]
        if mirrored:
            left, right = right, left
        self.drop(left, source)
        self.drop(right, drain)
        self.rise(made["gate"], gate)
        self.diffs.append(made["diff"])
        return made["diff"]

    def bridge_lvtn(self, spans):
        """Joins lvtn over neighbouring low-threshold units."""
        for first, second in zip(spans, spans[1:]):
            if second.left - first.right < 1.0:
                grow = dv.LVTN_ENCLOSURE / 1000
                dv.rect(self.cell, "lvtn", first.right,
                        min(first.bottom, second.bottom) - grow, second.left,
                        max(first.top, second.top) + grow)

    def tracks(self):
        """Every (kind, net, local y) of this row."""
        found = [("sd", net, self.sd_track(net)) for net in self.sd_points]
        found += [("gate", net, self.gate_track(net)) for net in self.gate_points]
        return found

    def draw_tracks(self, reach):
        """Draws each track from its first to its last point or reach."""
        half = TRACK_WIDTH / 2
        for kind, net, y in self.tracks():
            points = (self.sd_points if kind == "sd" else self.gate_points)[net]
            xs = points + reach.get((kind, net), [])
            dv.rect(self.cell, "met2", min(xs) - 0.2, y - half, max(xs) + 0.2,
                    y + half)

    def extent(self):
        """Local bottom and top of the row, tracks included."""
        bottom = -(TRACK_OFFSET + TRACK_PITCH * (len(self.sd_nets) - 1)) - 0.4
        top = (self.height + GATE_TRACK_OFFSET
               + TRACK_PITCH * (max(len(self.gate_nets), 1) - 1) + 0.4)
        return bottom, top

# ----------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------


def place_trunks(rows, crossings, width):
    """x of every trunk, as (x, net), near the middle of what it joins.

    A net listed n times in TRUNKS gets n trunks, each at the median of
    one n-th of its contacts taken left to right. Trunks of QUIET_SIDE
    nets stay left of the INN track, and neighbours keep TRUNK_PITCH.
    """
    inn = min(x for row, _ in rows
              for x in row.gate_points.get("INN", [width]))
    wanted = []
    for net in dict.fromkeys(TRUNKS):
        if len(crossings.get(net, [])) < 2 and net not in ("VDD", "VSS"):
            continue
        points = sorted(x for row, kind, _, _ in crossings[net]
                        for x in (row.sd_points if kind == "sd"
                                  else row.gate_points)[net])
        count = TRUNKS.count(net)
        for index in range(count):
            share = points[len(points) * index // count:
                           len(points) * (index + 1) // count]
            x = share[len(share) // 2]
            if net in QUIET_SIDE:
                x = min(x, inn - 2 * TRUNK_PITCH)
            wanted.append((x, net))
    wanted.sort()
    placed = []
    for x, net in wanted:
        low = placed[-1][0] + TRUNK_PITCH if placed else TRUNK_MARGIN
        placed.append((max(x, low), net))
    for index in range(len(placed) - 1, -1, -1):
        high = (placed[index + 1][0] - TRUNK_PITCH if index + 1 < len(placed)
                else width - TRUNK_MARGIN)
        placed[index] = (min(placed[index][0], high), placed[index][1])
    return [(dv.snap(dv.nm(x)) / 1000, net) for x, net in placed]

# ----------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------


def draw(layout, name="dac_ota"):
    """Draws dac_ota into layout; returns the cell and its pins.

    The pins are a dict of port name to (metal, DBox) on the cell's edge.
    """
    cell = layout.create_cell(name)
    specs = [(row_name, direction, kind) + expand_items(items)
             for row_name, direction, kind, items in ROWS]

    # two-row blocks line up, every other row is centred
    prefixes = {}
    for row_name, _, _, units, anchor in specs:
        if anchor is not None:
            prefix = row_width(units[:anchor])
            if anchor:
                prefix += gap(units[anchor - 1], units[anchor])
            prefixes[row_name] = prefix
    widths = {spec[0]: row_width(spec[3]) for spec in specs}
    free = [widths[name] for name in widths if name not in prefixes]
    left = max(prefixes.values(), default=0.0)
    right = max((widths[name] - prefixes[name] for name in prefixes),
                default=0.0)
    width = max(free + [left + right])
    origin = left + (width - left - right) / 2

    # rows, stacked from the top down
    rows = []
    y = 0.0
    for row_name, direction, kind, units, _ in specs:
        if row_name in prefixes:
            x0 = origin - prefixes[row_name]
        else:
            x0 = (width - widths[row_name]) / 2
        row = Row(layout, row_name, kind, units, x0, name)
        row.draw()
        bottom, top = row.extent()
        if direction == "up":
            base = y - top
            trans = db.Trans(0, dv.nm(base))
            y = base + bottom
        else:
            base = y + bottom
            trans = db.Trans(db.Trans.M0, 0, dv.nm(base))
            y = base - top
        y = dv.snap(dv.nm(y - ROW_GAP)) / 1000
        rows.append((row, trans))

    def global_y(trans, local):
        return trans.to_dtype(0.001).trans(db.DPoint(0, local)).y

    crossings = {}
    for row, trans in rows:
        for kind, net, local in row.tracks():
            crossings.setdefault(net, []).append((row, kind, local, trans))
    trunk_x = place_trunks(rows, crossings, width)
    reach = {row.name: {} for row, _ in rows}
    trunk_ys = []
    for x, net in trunk_x:
        ys = []
        for row, kind, local, trans in crossings[net]:
            reach[row.name].setdefault((kind, net), []).append(x)
            ys.append(global_y(trans, local))
        trunk_ys.append((net, x, ys))

    # edge pins reach the cell's sides
    left_edge = -EDGE_MARGIN - PIN_LENGTH
    right_edge = width + EDGE_MARGIN + PIN_LENGTH
    for port, (side, row_name, kind) in EDGE_PINS.items():
        reach[row_name].setdefault((kind, port), []).append(
            left_edge + 0.2 if side == "left" else right_edge - 0.2)

    for row, trans in rows:
        row.draw_tracks(reach[row.name])
        cell.insert(db.CellInstArray(row.cell.cell_index(), trans))

    # n-well over every PMOS row
    well = None
    for row, trans in rows:
        if row.kind != "p":
            continue
        for box in row.diffs:
            placed = box.transformed(trans.to_dtype(0.001))
            well = placed if well is None else well + placed
    well = well.enlarged(WELL_MARGIN, WELL_MARGIN)
    dv.rect(cell, "nwell", well.left, well.bottom, well.right, well.top)

    # rails
    everything = cell.dbbox()
    top_rail = dv.rect(cell, "met3", left_edge, everything.top + 1.0,
                       right_edge, everything.top + 1.0 + RAIL_HEIGHT)
    bottom_rail = dv.rect(cell, "met3", left_edge,
                          everything.bottom - 1.0 - RAIL_HEIGHT, right_edge,
                          everything.bottom - 1.0)

    # trunks
    half = TRUNK_WIDTH / 2
    for net, x, ys in trunk_ys:
        low, high = min(ys), max(ys)
        if net == "VDD":
            high = top_rail.center().y
        if net == "VSS":
            low = bottom_rail.center().y
        dv.rect(cell, "met3", x - half, low - 0.2, x + half, high + 0.2)
        for y in ys:
            dv.via_stack(cell, x, y, "met2", "met3")

    # pins
    pins = {"VDD": ("met3", dv.pin(cell, "met3", top_rail, "VDD")),
            "VSS": ("met3", dv.pin(cell, "met3", bottom_rail, "VSS"))}
    for port, (side, row_name, kind) in EDGE_PINS.items():
        row, trans = next(entry for entry in rows if entry[0].name == row_name)
        local = row.sd_track(port) if kind == "sd" else row.gate_track(port)
        y = global_y(trans, local)
        x0 = left_edge if side == "left" else right_edge - PIN_LENGTH
        box = db.DBox(x0, y - TRACK_WIDTH / 2, x0 + PIN_LENGTH,
                      y + TRACK_WIDTH / 2)
        pins[port] = ("met2", dv.pin(cell, "met2", box, port))

    # lower left corner to the origin
    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    shift = db.DVector(-corner.x / 1000, -corner.y / 1000)
    return cell, {port: (metal, box.moved(shift))
                  for port, (metal, box) in pins.items()}


def main():
    root = Path(__file__).resolve().parent.parent
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw(layout)
    target = root / "build" / "gds" / "dac_ota.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = cell.dbbox()
    print("dac_ota %.3f x %.3f um" % (box.width(), box.height()))
    for port, (metal, pin_box) in pins.items():
        print("%-6s %-5s %s" % (port, metal, pin_box))


if __name__ == "__main__":
    main()
