# ----------------------------------------------------------------------
# devices.py   drawn sky130 primitives for the core
# ----------------------------------------------------------------------
# Arguments and returned boxes are in um (klayout.db.DBox). Every shape is
# snapped to the 5 nm grid before it is drawn.

import klayout.db as db

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "polyres":  (66, 13),
    "licon":    (66, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "capm":     (89, 44),
    "rpm":      (86, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "lvtn":     (125, 44),
    "boundary": (235, 4),
}

# label text and pin box purposes
PIN_PURPOSES = {
    "li1":  ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}

METALS = ["li1", "met1", "met2", "met3", "met4"]

# ----------------------------------------------------------------------
# Rules (nm)
# ----------------------------------------------------------------------

GRID = 5

MIN_WIDTH = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
MIN_AREA = {"li1": 57000, "met1": 84000, "met2": 68000, "met3": 241000,
            "met4": 241000}

# cut layer: (size, space, lower metal, (all, pair), upper metal, (all, pair))
CUTS = {
    "mcon": (170, 190, "li1", (0, 0), "met1", (30, 60)),
    "via":  (150, 170, "met1", (55, 85), "met2", (55, 85)),
    "via2": (200, 200, "met2", (40, 85), "met3", (65, 65)),
    "via3": (200, 200, "met3", (60, 90), "met4", (65, 65)),
}
CUT_ABOVE = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

LICON = 170
LICON_SPACE = 170
GATE_TO_LICON = 60        # licon.11 asks 55
SD_ENCLOSURE = 60         # diff around licon along the finger
ENDCAP = 130
GATE_CONTACT_GAP = 150    # diff edge to the gate contact bar
POLY_LICON_TO_DIFF = 255  # licon.14 asks 235 to p-diff
IMPLANT_ENCLOSURE = 125
WELL_ENCLOSURE = 180
LVTN_ENCLOSURE = 180
NPC_ENCLOSURE = 100
SD_COLUMN = 260           # met1 wide enough for a via

MODELS = {
    "nfet_01v8":     ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8":     ("p", False),
    "pfet_01v8_lvt": ("p", True),
}

# ----------------------------------------------------------------------
# Units and shapes
# ----------------------------------------------------------------------


def nm(value):
    """A length in um as an integer number of nm on the 5 nm grid."""
    raw = int(round(value * 1000))
    return raw - raw % GRID


def snap(value):
    return int(value) - int(value) % GRID


def um_box(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000,
                   box.top / 1000)


def nm_box(box):
    return db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def shape(cell, name, box):
    """Draws a box given in nm on a named layer."""
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def rect(cell, name, x0, y0, x1, y1):
    """Draws a box given in um and returns it in um."""
    box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)),
                 nm(max(y0, y1)))
    shape(cell, name, box)
    return um_box(box)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.Box(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def cut_array(cell, name, region, size, space):
    """Fills a region (nm) with centred square cuts and returns their bbox."""
    pitch = size + space
    columns = max(1, (region.width() + space) // pitch)
    rows = max(1, (region.height() + space) // pitch)
    span_x = columns * pitch - space
    span_y = rows * pitch - space
    x0 = snap(region.left + (region.width() - span_x) // 2)
    y0 = snap(region.bottom + (region.height() - span_y) // 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            shape(cell, name, db.Box(x, y, x + size, y + size))
    return db.Box(x0, y0, x0 + span_x, y0 + span_y)


def fit_area(box, metal, vertical=True):
    """Stretches a pad until it meets the metal's width and area rules."""
    width = MIN_WIDTH[metal]
    if box.width() < width:
        box = grow(box, snap((width - box.width() + GRID + 1) // 2), 0)
    if box.height() < width:
        box = grow(box, 0, snap((width - box.height() + GRID + 1) // 2))
    while box.width() * box.height() < MIN_AREA[metal]:
        box = grow(box, 0, GRID) if vertical else grow(box, GRID, 0)
    return box

# ----------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------


def via(cell, cut, region, vertical=True):
    """One cut layer filled over a region (nm), with both metal pads.

    The wider enclosure goes along the long side of the array, or along y
    when vertical is set and the array is square.
    """
    size, space, lower, lower_enc, upper, upper_enc = CUTS[cut]
    cuts = cut_array(cell, cut, region, size, space)
    along_y = cuts.height() > cuts.width() or (
        cuts.height() == cuts.width() and vertical)
    pads = {}
    for metal, (every, pair) in ((lower, lower_enc), (upper, upper_enc)):
        pad = grow(cuts, every, pair) if along_y else grow(cuts, pair, every)
        pads[metal] = fit_area(pad, metal, along_y)
    return cuts, pads


def via_stack(cell, x, y, bottom, top, width=0.0, height=0.0):
    """Vias from one metal up to another, centred on (x, y) in um.

    width and height give the cut region; zero takes one cut. Returns the
    pad of every metal from bottom to top as a DBox.
    """
    first = METALS.index(bottom)
    last = METALS.index(top)
    pads = {}
    for level in range(first, last):
        metal = METALS[level]
        size = CUTS[CUT_ABOVE[metal]][0]
        span_x = max(size, nm(width))
        span_y = max(size, nm(height))
        left = snap(nm(x) - span_x // 2)
        low = snap(nm(y) - span_y // 2)
        region = db.Box(left, low, left + span_x, low + span_y)
        _, made = via(cell, CUT_ABOVE[metal], region)
        for name, pad in made.items():
            pads[name] = pads[name] + pad if name in pads else pad
    for name, pad in pads.items():
        shape(cell, name, pad)
    return {name: um_box(pad) for name, pad in pads.items()}


def poly_contact(cell, x, y, top="met1"):
    """A poly pad with one licon centred on (x, y) in um, up to top.

    Returns the pads from poly to top as DBoxes; npc is drawn around the
    licon.
    """
    left = snap(nm(x) - LICON // 2)
    low = snap(nm(y) - LICON // 2)
    cut = db.Box(left, low, left + LICON, low + LICON)
    shape(cell, "licon", cut)
    poly = shape(cell, "poly", grow(cut, 50, 80))
    shape(cell, "npc", grow(cut, NPC_ENCLOSURE))
    li = shape(cell, "li1", fit_area(grow(cut, 0, 80), "li1"))
    pads = {"poly": um_box(poly), "li1": um_box(li)}
    if top != "li1":
        center = um_box(cut).center()
        pads.update(via_stack(cell, center.x, center.y, "li1", top))
        pads["li1"] = pads["li1"] + um_box(li)
    return pads

# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------


def _sd_column(cell, x0, x1, diff_bottom, diff_top, reach=None,
               exit_top=False):
    """Licons, li1, mcons and a met1 column over one source/drain strip.

    With reach (nm), met1 covers only that much of the strip at its exit
    end and li1 carries the rest.
    """
    left = snap((x0 + x1) // 2 - LICON // 2)
    region = db.Box(left, diff_bottom + SD_ENCLOSURE, left + LICON,
                    diff_top - SD_ENCLOSURE)
    licons = cut_array(cell, "licon", region, LICON, LICON_SPACE)
    li = db.Box(licons.left, min(licons.bottom - 80, diff_bottom), licons.right,
                max(licons.top + 80, diff_top))
    shape(cell, "li1", li)
    zone = li
    if reach is not None and reach < li.height():
        if exit_top:
            zone = db.Box(li.left, li.top - reach, li.right, li.top)
        else:
            zone = db.Box(li.left, li.bottom, li.right, li.bottom + reach)
    mcons = cut_array(cell, "mcon", zone, 170, 190)
    metal = db.Box(licons.center().x - SD_COLUMN // 2,
                   min(mcons.bottom - 60, zone.bottom),
                   licons.center().x - SD_COLUMN // 2 + SD_COLUMN,
                   max(mcons.top + 60, zone.top))
    metal = db.Box(snap(metal.left), metal.bottom, snap(metal.left) + SD_COLUMN,
                   metal.top)
    shape(cell, "met1", metal)
    return metal


def mosfet(cell, model, w, l, fingers=1, x=0.0, y=0.0, gate="top",
           well=True, gate_top="met1", sd_reach=None, setback=None,
           overhang=None):
    """A transistor of fingers gates, each w wide and l long, in a row.

    (x, y) is the lower left corner of the diffusion. Source and drain
    alternate from the left, starting with a source, and the gates are
    joined by a poly bar above (gate="top") or below ("bottom") the
    diffusion with contacts up to gate_top. well draws the minimum n-well
    around a PMOS.

    sd_reach (um, 0.35 or more) keeps the met1 of each source/drain column
    within that distance of the diffusion's edge away from the gate, and
    li1 carries the rest; a list gives one value (or None) per column, left
    to right. This halves a column's capacitance on a node that carries
    little current.

    setback (um) moves the gate contacts that far from the diffusion, and
    overhang (um) carries the poly bar that far past the outer gates, or
    further where the contact needs it.

    Returns a dict of DBoxes: source and drain (lists of met1 columns, left
    to right), gate (the bar's gate_top strip), gate_poly, diff and bbox
    (everything drawn, with implants and well).
    """
    kind, low_vt = MODELS[model.replace("sky130_fd_pr__", "")]
    width, length = nm(w), nm(l)
    pitch = length + 2 * GATE_TO_LICON + LICON
    end = GATE_TO_LICON + LICON + SD_ENCLOSURE
    x0, y0 = nm(x), nm(y)
    diff = db.Box(x0, y0, x0 + 2 * end + fingers * length + (fingers - 1) *
                  (pitch - length), y0 + width)
    shape(cell, "diff", diff)

    # source and drain columns
    if not isinstance(sd_reach, (list, tuple)):
        sd_reach = [sd_reach] * (fingers + 1)
    columns = []
    for index in range(fingers + 1):
        left = x0 + index * pitch
        reach = sd_reach[index]
        columns.append(_sd_column(cell, left, left + end, y0, y0 + width,
                                  None if reach is None else nm(reach),
                                  gate == "bottom"))

    # gates and their bar
    gates = []
    for index in range(fingers):
        gx = x0 + end + index * pitch
        gates.append(db.Box(gx, y0, gx + length, y0 + width))
    licon_gap = POLY_LICON_TO_DIFF if setback is None else nm(setback)
    bar_gap = licon_gap - (POLY_LICON_TO_DIFF - GATE_CONTACT_GAP)
    bar_height = 2 * 80 + LICON + (POLY_LICON_TO_DIFF - GATE_CONTACT_GAP - 80)
    if gate == "top":
        bar = db.Box(gates[0].left, y0 + width + bar_gap,
                     gates[-1].right, y0 + width + bar_gap + bar_height)
        licon_y = y0 + width + licon_gap
        far_cap = y0 - ENDCAP
    else:
        bar = db.Box(gates[0].left, y0 - bar_gap - bar_height,
                     gates[-1].right, y0 - bar_gap)
        licon_y = y0 - licon_gap - LICON
        far_cap = y0 + width + ENDCAP
    if overhang is not None:
        bar = grow(bar, nm(overhang), 0)
    if bar.width() < LICON + 100:
        bar = grow(bar, snap((LICON + 100 - bar.width() + GRID + 1) // 2), 0)
    for box in gates:
        if gate == "top":
            shape(cell, "poly", db.Box(box.left, far_cap, box.right, bar.bottom))
        else:
            shape(cell, "poly", db.Box(box.left, bar.top, box.right, far_cap))
    shape(cell, "poly", bar)
    row = db.Box(bar.left + 50, licon_y, bar.right - 50, licon_y + LICON)
    licons = cut_array(cell, "licon", row, LICON, LICON_SPACE)
    shape(cell, "npc", grow(licons, NPC_ENCLOSURE))
    gate_li = shape(cell, "li1", fit_area(grow(licons, 80, 0), "li1", False))
    gate_pad = um_box(gate_li)
    if gate_top != "li1":
        mcons = cut_array(cell, "mcon", gate_li, 170, 190)
        gate_m1 = shape(cell, "met1", fit_area(grow(mcons, 60, 30), "met1", False))
        gate_pad = um_box(gate_m1)
        if gate_top != "met1":
            center = gate_pad.center()
            pads = via_stack(cell, center.x, center.y, "met1", gate_top,
                             width=max(0.15, gate_pad.width() - 0.2))
            gate_pad = pads[gate_top]

    # implants, threshold and well
    implant = "nsdm" if kind == "n" else "psdm"
    shape(cell, implant, grow(diff, IMPLANT_ENCLOSURE))
    everything = grow(diff, IMPLANT_ENCLOSURE) + bar
    if low_vt:
        lvtn = grow(db.Box(gates[0].left, y0, gates[-1].right, y0 + width),
                    LVTN_ENCLOSURE)
        lvtn = lvtn + grow(diff, LVTN_ENCLOSURE, 0)
        shape(cell, "lvtn", lvtn)
        everything += lvtn
    if kind == "p" and well:
        everything += shape(cell, "nwell", grow(diff, WELL_ENCLOSURE))
    everything += grow(bar, 50)

    return {
        "source": [um_box(box) for box in columns[0::2]],
        "drain": [um_box(box) for box in columns[1::2]],
        "gate": gate_pad,
        "gate_poly": um_box(bar),
        "diff": um_box(diff),
        "bbox": um_box(everything),
    }


def mosfet_size(w, l, fingers=1):
    """Width and height of a mosfet's diffusion in um."""
    pitch = nm(l) + 2 * GATE_TO_LICON + LICON
    end = GATE_TO_LICON + LICON + SD_ENCLOSURE
    return ((2 * end + fingers * nm(l) + (fingers - 1) * (pitch - nm(l))) / 1000,
            nm(w) / 1000)


def strap(cell, columns, y, metal="met2", height=0.3):
    """A horizontal strap on metal across met1 columns, one via to each.

    y is the strap's centre in um. Each column must reach the strap.
    Returns the strap as a DBox.
    """
    cy = nm(y)
    half = nm(height) // 2
    pads = []
    for column in columns:
        center = column.center()
        made = via_stack(cell, center.x, y, "met1", metal)
        pads.append(made[metal])
    left = min(pad.left for pad in pads)
    right = max(pad.right for pad in pads)
    box = db.Box(nm(left), snap(cy - half), nm(right), snap(cy - half) + nm(height))
    shape(cell, metal, box)
    return um_box(box) + pads[0] + pads[-1]

# ----------------------------------------------------------------------
# Taps and wells
# ----------------------------------------------------------------------


def tap(cell, kind, x0, y0, x1, y1, well=True, margin=0.12):
    """A contacted substrate (kind "p") or well ("n") tap strip in um.

    The strip is contacted along its long side, margin in from its ends.
    well draws the n-well around an n-tap. Returns a dict with the met1
    strip (met1), li1, tap and bbox as DBoxes.
    """
    box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)),
                 nm(max(y0, y1)))
    shape(cell, "tap", box)
    along_x = box.width() >= box.height()
    end = nm(margin)
    if along_x:
        bottom = snap(box.center().y - LICON // 2)
        region = db.Box(box.left + end, bottom, box.right - end, bottom + LICON)
    else:
        left = snap(box.center().x - LICON // 2)
        region = db.Box(left, box.bottom + end, left + LICON, box.top - end)
    licons = cut_array(cell, "licon", region, LICON, LICON_SPACE)
    if along_x:
        li = fit_area(grow(licons, 80, 0), "li1", False)
        mcons = cut_array(cell, "mcon", li, 170, 190)
        metal = fit_area(grow(mcons, 60, 30), "met1", False)
    else:
        li = fit_area(grow(licons, 0, 80), "li1")
        mcons = cut_array(cell, "mcon", li, 170, 190)
        metal = fit_area(grow(mcons, 30, 60), "met1")
    shape(cell, "li1", li)
    shape(cell, "met1", metal)
    shape(cell, "psdm" if kind == "p" else "nsdm", grow(box, IMPLANT_ENCLOSURE))
    everything = grow(box, IMPLANT_ENCLOSURE)
    if kind == "n" and well:
        everything += shape(cell, "nwell", grow(box, WELL_ENCLOSURE))
    return {"met1": um_box(metal), "li1": um_box(li), "tap": um_box(box),
            "bbox": um_box(everything)}


def tap_ring(cell, kind, x0, y0, x1, y1, width=0.29, well=True):
    """A closed tap ring whose outer edge is the box (x0, y0, x1, y1) in um.

    An n-tap ring with well set has its n-well over the whole box. Returns
    the four sides' tap dicts under bottom, top, left and right, and met1,
    the ring's outer met1 box.
    """
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    if kind == "n" and well:
        grown = WELL_ENCLOSURE / 1000
        nwell(cell, x0 - grown, y0 - grown, x1 + grown, y1 + grown)
    sides = {
        "bottom": tap(cell, kind, x0, y0, x1, y0 + width, well, 0.14),
        "top":    tap(cell, kind, x0, y1 - width, x1, y1, well, 0.14),
        "left":   tap(cell, kind, x0, y0 + width, x0 + width, y1 - width,
                      well, 0.12),
        "right":  tap(cell, kind, x1 - width, y0 + width, x1, y1 - width,
                      well, 0.12),
    }
    # li1 and met1 closed at the corners
    for name in ("left", "right"):
        side = sides[name]
        bottom = sides["bottom"]["met1"]
        top = sides["top"]["met1"]
        rect(cell, "met1", side["met1"].left, bottom.bottom, side["met1"].right,
             top.top)
        li_bottom = sides["bottom"]["li1"]
        li_top = sides["top"]["li1"]
        rect(cell, "li1", side["li1"].left, li_bottom.bottom, side["li1"].right,
             li_top.top)
    sides["met1"] = (sides["bottom"]["met1"] + sides["top"]["met1"] +
                     sides["left"]["met1"] + sides["right"]["met1"])
    return sides


def nwell(cell, x0, y0, x1, y1):
    return rect(cell, "nwell", x0, y0, x1, y1)

# ----------------------------------------------------------------------
# Wires and pins
# ----------------------------------------------------------------------


def wire(cell, metal, points, width):
    """A path of straight segments on metal, square ends, in um."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2,
                    width / 2)
    polygon = path.polygon().to_itype(0.001)
    cell.shapes(layer(cell.layout(), metal)).insert(polygon)
    return polygon


def pin(cell, metal, box, name):
    """Metal with a pin box and its port label, box in um."""
    layout = cell.layout()
    drawn = nm_box(box)
    shape(cell, metal, drawn)
    label, pin_box = PIN_PURPOSES[metal]
    cell.shapes(layout.layer(*pin_box)).insert(drawn)
    center = drawn.center()
    text = db.Text(name, db.Trans(db.Vector(snap(center.x), snap(center.y))))
    cell.shapes(layout.layer(*label)).insert(text)
    return um_box(drawn)

# ----------------------------------------------------------------------
# Poly resistor
# ----------------------------------------------------------------------

RES_HEAD = 2200           # poly past the body; the terminal must reach 2.16
RES_LICON = (190, 2000)
RES_MARGIN = 200          # rpm, psdm and npc around the resistor poly


def poly_resistor(cell, w, length, segments=1, x=0.0, y=0.0, space=0.5):
    """A res_high_po of segments vertical bars in series, length each.

    (x, y) is the lower left corner of the first bar's poly. The bars are
    joined alternately at the top and the bottom in met1. Returns a dict of
    DBoxes: ends (the two met1 terminal columns, first bar and last bar),
    and bbox (everything, with rpm). Both ends are at the bottom when
    segments is even.
    """
    width, body = nm(w), nm(length)
    x0, y0 = nm(x), nm(y)
    pitch = width + nm(space)
    top = y0 + 2 * RES_HEAD + body
    heads = []
    for index in range(segments):
        left = x0 + index * pitch
        shape(cell, "poly", db.Box(left, y0, left + width, top))
        shape(cell, "polyres", db.Box(left, y0 + RES_HEAD, left + width,
                                      top - RES_HEAD))
        pair = []
        for bottom in (y0 + 100, top - 100 - RES_LICON[1]):
            cut_left = snap(left + (width - RES_LICON[0]) // 2)
            cut = db.Box(cut_left, bottom, cut_left + RES_LICON[0],
                         bottom + RES_LICON[1])
            shape(cell, "licon", cut)
            li = shape(cell, "li1", grow(cut, 0, 80))
            mcons = cut_array(cell, "mcon", db.Box(li.left + 10, li.bottom,
                                                   li.left + 180, li.top),
                              170, 190)
            pair.append(shape(cell, "met1", grow(mcons, 30, 60)))
        heads.append(pair)

    # series links, top then bottom
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        first, second = heads[index][end], heads[index + 1][end]
        shape(cell, "met1", db.Box(first.left, first.bottom, second.right,
                                   first.top))

    outline = db.Box(x0, y0, x0 + (segments - 1) * pitch + width, top)
    for name in ("rpm", "psdm", "npc"):
        shape(cell, name, grow(outline, RES_MARGIN))
    last = 0 if segments % 2 == 0 else 1
    return {"ends": [um_box(heads[0][0]), um_box(heads[-1][last])],
            "bbox": um_box(grow(outline, RES_MARGIN))}
