#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_array.py   common-centroid split DAC array drawn with gdstk
# ----------------------------------------------------------------------------
"""Usage: python3 layout/dac_array.py [OUT.gds] (default build/gds/dac_array.gds)"""

import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
CELL = "dac_array"

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------

MET3       = (70, 20)
VIA3       = (70, 44)
MET4       = (71, 20)
CAPM       = (89, 44)
MET4_LABEL = (71, 5)

UNIT          = 4.0    # capm side of Cu, w = l = 4
BRIDGE_L      = 4.275  # Cb, w = 4
TERM_L        = 2.99   # Ct, w = 4
RIM           = 0.14   # met3 around capm (capm.3)
KEEPOUT       = 1.34   # unrelated met3 to capm, Magic's capm.11
VIA           = 0.2
VIA_INSET     = 0.15   # via3 inside capm edge, or outside it (capm.4, capm.5)
M3_PAD        = 0.38   # via3 with 0.09 met3 on every side (via3.5)
M4_ENCLOSURE  = 0.065  # met4 around via3 (m4.3)
WIRE          = 0.3    # bottom-plate wire, met3 minimum
STUB          = 0.4
TRACK         = 0.7    # channel track pitch, keeps a pad 0.3 from the next wire
M4_WIRE       = 0.4
BUS_PITCH     = 0.8
ROW_GAP       = 2.0    # room for a dummy's plate tab between rows
TOP_GAP       = 3.2    # T and B straps
TOOTH_GAP     = 3.2    # T or B tooth, and the Cb plate via beside it
TAB           = 0.6    # width of a dummy's plate tab
GRID          = 0.005

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Columns from left to right: name, side of its bottom-plate channel, side of
# its top-plate tooth. Each unit's bottom plate has its own met3 wire down a
# channel to the bus below the array, and each top plate a short met4 tap to a
# tooth in the next gap, so the T and B wiring never crosses a bottom-plate
# wire and covers only the edge of a capm. Magic extracts met4 over a capm as
# coupling to the bottom plate beneath, so every unit, Cb and Ct gets the
# same short tap, which adds about 0.2 fF to each.

# The main columns pair up about their teeth, so the gaps read the same from
# either end and the 8 x 8 main grid is point-symmetric about its centre.

COLUMNS = [
    ("ring_left", None, None),
    ("m0", "left", "right"), ("m1", "right", "left"),
    ("m2", "left", "right"), ("m3", "right", "left"),
    ("m4", "left", "right"), ("m5", "right", "left"),
    ("m6", "left", "right"), ("m7", "right", "left"),
    ("separator", None, None),
    ("s0", "left", "right"), ("s1", "right", "left"), ("s2", "left", "right"),
    ("ring_right", None, None),
]
MAIN_COLUMNS = [f"m{index}" for index in range(8)]
SUB_COLUMNS  = ["s0", "s1", "s2"]
TOP_ROW      = 7
RING_BOTTOM  = -1
RING_TOP     = TOP_ROW + 1
ROWS         = range(RING_BOTTOM, RING_TOP + 1)

# Sub-DAC, Cb and Ct, top row first (rows 7 to 2 of s0, s1, s2). Every sub
# bit is spread over the rows about the middle of the block.
SUB_MAP = [
    ("bridge", "sub3", "sub3"),
    ("sub3",   "sub2", "sub3"),
    ("sub2",   "sub0", "sub1"),
    ("sub1",   "term", "sub2"),
    ("sub3",   "sub2", "sub3"),
    ("sub3",   "sub3", "dummy"),
]

BUS_NETS = [f"seg{index}" for index in range(15)] + ["b5", "b4", "sub3", "sub2", "sub1", "sub0"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def main_assignment(xs, ys):
    """Bottom net of each main position (column, row), common centroid.

    Every position pairs with its mirror through the centre of the 8 x 8
    grid. By distance from the centre, the nearest pair holds b4 and a
    dummy, the next b5, and segment k the pairs k+2 and 31-k, so every
    segment has its centroid on the centre and a near and a far pair.
    """
    centre_x = (xs["m3"] + xs["m4"] + UNIT) / 2
    centre_y = (ys[3] + ys[4] + UNIT) / 2

    def distance(position):
        column, row = position
        dx = xs[f"m{column}"] + UNIT / 2 - centre_x
        dy = ys[row] + UNIT / 2 - centre_y
        return (round(dx * dx + dy * dy, 6), position)

    firsts = [(column, row) for row in range(8) for column in range(8) if row * 8 + column < 32]
    firsts.sort(key=distance)
    owners = [("b4", "inner_dummy"), ("b5", "b5")] + [None] * 30
    for segment in range(15):
        owners[2 + segment] = (f"seg{segment}",) * 2
        owners[31 - segment] = (f"seg{segment}",) * 2
    nets = {}
    for (near, far), (column, row) in zip(owners, firsts):
        nets[(column, row)] = near
        nets[(7 - column, 7 - row)] = far
    return nets


def cells():
    """Every drawn capacitor: (column, row) -> (kind, bottom net)."""
    placed = {}
    for column in MAIN_COLUMNS:
        for row in range(8):
            placed[(column, row)] = ("unit", None)
    for index, names in enumerate(SUB_MAP):
        row = TOP_ROW - index
        for column, name in zip(SUB_COLUMNS, names):
            kind = {"bridge": "bridge", "term": "term", "dummy": "dummy"}.get(name, "sub")
            net = {"bridge": "bridge", "term": "vss", "dummy": "vss"}.get(name, name)
            placed[(column, row)] = (kind, net)
    for column in SUB_COLUMNS:
        for row in (0, 1):
            placed[(column, row)] = ("dummy", "vss")
    for row in range(0, TOP_ROW + 1):
        placed[("separator", row)] = ("dummy", "vss")
    for column, _, _ in COLUMNS:
        placed[(column, RING_BOTTOM)] = ("dummy", "vss")
        placed[(column, RING_TOP)] = ("dummy", "vss")
    for row in ROWS:
        placed[("ring_left", row)] = ("dummy", "vss")
        placed[("ring_right", row)] = ("dummy", "vss")

    xs, ys = floorplan(placed)
    for (column, row), net in main_assignment(xs, ys).items():
        if net == "inner_dummy":
            placed[(f"m{column}", row)] = ("inner_dummy", "vss")
        else:
            placed[(f"m{column}", row)] = ("unit", net)
    return placed


def wired_rows(placed, column):
    """Rows whose bottom plate leaves on a channel wire, lowest first."""
    return [row for row in ROWS
            if placed.get((column, row), ("", ""))[0] in ("unit", "sub", "term", "inner_dummy")]


def floorplan(placed):
    """x of each column's capm left edge and y of each row."""
    xs = {}
    x = 0.0
    for index, (name, stub, tooth) in enumerate(COLUMNS):
        xs[name] = snap(x)
        if index + 1 == len(COLUMNS):
            break
        right, right_stub, right_tooth = COLUMNS[index + 1]
        tracks = (len(wired_rows(placed, name)) if stub == "right" else 0) + \
                 (len(wired_rows(placed, right)) if right_stub == "left" else 0)
        if tracks:
            gap = math.ceil((2 * KEEPOUT + WIRE + (tracks - 1) * TRACK) * 10 - 1e-9) / 10
        elif tooth == "right" or right_tooth == "left":
            gap = TOOTH_GAP
        else:
            gap = ROW_GAP
        x += UNIT + gap
    ys, y = {}, 0.0
    for row in ROWS:
        ys[row] = snap(y)
        y += UNIT + (TOP_GAP if row == TOP_ROW else ROW_GAP)
    return xs, ys


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell(CELL)

    def rect(self, layer, x0, y0, x1, y1):
        corners = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(*corners, layer=layer[0], datatype=layer[1]))

    def via3(self, x, y, met3_pad=False, met4_pad=True):
        half = VIA / 2
        self.rect(VIA3, x - half, y - half, x + half, y + half)
        if met3_pad:
            self.rect(MET3, x - M3_PAD / 2, y - M3_PAD / 2, x + M3_PAD / 2, y + M3_PAD / 2)
        if met4_pad:
            pad = half + M4_ENCLOSURE
            self.rect(MET4, x - pad, y - pad, x + pad, y + pad)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET4_LABEL[0],
                                  texttype=MET4_LABEL[1]))

    def capacitor(self, x0, y0, width, length):
        """capm over its met3 bottom plate."""
        self.rect(CAPM, x0, y0, x0 + width, y0 + length)
        self.rect(MET3, x0 - RIM, y0 - RIM, x0 + width + RIM, y0 + length + RIM)


def draw(placed):
    xs, ys = floorplan(placed)
    drawing = Drawing()
    sides = {name: (stub, tooth) for name, stub, tooth in COLUMNS}

    def tooth_x(column):
        """Centre of the tooth gap on the tooth side of a column."""
        _, tooth = sides[column]
        if tooth == "right":
            return snap(xs[column] + UNIT + TOOTH_GAP / 2)
        return snap(xs[column] - TOOTH_GAP / 2)

    def geometry(column, row, kind):
        """capm corner and size; Cb and Ct keep w = 4 and are centred on the row."""
        length = {"bridge": BRIDGE_L, "term": TERM_L}.get(kind, UNIT)
        return xs[column], snap(ys[row] + (UNIT - length) / 2), UNIT, length

    # ------------------------------------------------------------------------
    # Capacitors and their top-plate taps
    # ------------------------------------------------------------------------

    top_teeth, bridge_teeth = {}, {}
    for (column, row), (kind, net) in sorted(placed.items()):
        x0, y0, width, length = geometry(column, row, kind)
        drawing.capacitor(x0, y0, width, length)
        centre_y = snap(y0 + length / 2)

        if kind in ("dummy", "inner_dummy"):
            draw_dummy(drawing, column, row, x0, y0)
            continue

        if kind == "bridge":
            # T reaches Cb from the strap above, B leaves its plate under the tooth
            via_y = y0 + length - VIA_INSET - VIA / 2
            drawing.via3(x0 + width / 2, via_y)
            strap_y = ys[TOP_ROW] + UNIT + TOP_GAP / 2
            drawing.rect(MET4, x0 + width / 2 - M4_WIRE / 2, via_y - VIA / 2 - M4_ENCLOSURE,
                         x0 + width / 2 + M4_WIRE / 2, strap_y)
            tooth = tooth_x(column)
            drawing.rect(MET3, x0 + width, centre_y - M3_PAD / 2,
                         tooth + M3_PAD / 2, centre_y + M3_PAD / 2)
            drawing.via3(tooth, centre_y, met4_pad=False)
            bridge_teeth.setdefault(tooth, []).append(centre_y)
            continue

        _, tooth_side = sides[column]
        tooth = tooth_x(column)
        if tooth_side == "right":
            via_x = x0 + width - VIA_INSET - VIA / 2
            start = via_x - VIA / 2 - M4_ENCLOSURE
        else:
            via_x = x0 + VIA_INSET + VIA / 2
            start = via_x + VIA / 2 + M4_ENCLOSURE
        drawing.via3(via_x, centre_y)
        drawing.rect(MET4, start, centre_y - M4_WIRE / 2, tooth, centre_y + M4_WIRE / 2)
        teeth = top_teeth if column.startswith("m") else bridge_teeth
        teeth.setdefault(tooth, []).append(centre_y)

    # ------------------------------------------------------------------------
    # Bottom-plate channels and bus
    # ------------------------------------------------------------------------

    bus_y = {net: snap(ys[RING_BOTTOM] - 0.5 - 2.0 - BUS_PITCH * index)
             for index, net in enumerate(BUS_NETS)}
    ring_strap_y = ys[RING_BOTTOM] + UNIT / 2
    for column, stub, _ in COLUMNS:
        if stub is None:
            continue
        for track, row in enumerate(wired_rows(placed, column)):
            kind, net = placed[(column, row)]
            x0, y0, width, length = geometry(column, row, kind)
            centre_y = snap(y0 + length / 2)
            if stub == "right":
                x = x0 + width + KEEPOUT + WIRE / 2 + TRACK * track
                drawing.rect(MET3, x0 + width, centre_y - STUB / 2, x + WIRE / 2, centre_y + STUB / 2)
            else:
                x = x0 - KEEPOUT - WIRE / 2 - TRACK * track
                drawing.rect(MET3, x - WIRE / 2, centre_y - STUB / 2, x0, centre_y + STUB / 2)
            # Ct's plate ends on the vss strap over the bottom dummy row
            end_y = ring_strap_y if net == "vss" else bus_y[net]
            drawing.rect(MET3, x - WIRE / 2, end_y, x + WIRE / 2, centre_y + STUB / 2)
            drawing.via3(x, end_y, met3_pad=True, met4_pad=False)

    left = xs["ring_left"] - 2.0
    right = xs["ring_right"] + UNIT + 2.0
    for net, y in bus_y.items():
        drawing.rect(MET4, left, y - M4_WIRE / 2, right, y + M4_WIRE / 2)
        drawing.label(net, left + 0.5, y)

    # ------------------------------------------------------------------------
    # T and B teeth and straps
    # ------------------------------------------------------------------------

    strap_y = ys[TOP_ROW] + UNIT + TOP_GAP / 2
    for teeth in (top_teeth, bridge_teeth):
        for x, taps in teeth.items():
            drawing.rect(MET4, x - M4_WIRE / 2, min(taps) - UNIT / 2 - ROW_GAP / 2,
                         x + M4_WIRE / 2, strap_y + M4_WIRE / 2)
    bridge_x = xs["s0"] + UNIT / 2
    drawing.rect(MET4, min(top_teeth) - M4_WIRE / 2, strap_y - M4_WIRE / 2,
                 bridge_x + M4_WIRE / 2, strap_y + M4_WIRE / 2)
    drawing.rect(MET4, min(bridge_teeth) - M4_WIRE / 2, strap_y - M4_WIRE / 2,
                 max(bridge_teeth) + M4_WIRE / 2, strap_y + M4_WIRE / 2)
    drawing.label("top", min(top_teeth), strap_y)
    drawing.label("bridge", max(bridge_teeth), strap_y)

    # ------------------------------------------------------------------------
    # Dummy ring, all on vss
    # ------------------------------------------------------------------------

    low = ys[RING_BOTTOM]
    high = ys[RING_TOP] + UNIT
    first = xs["ring_left"]
    last = xs["ring_right"] + UNIT
    drawing.rect(MET4, first, low - 0.5, last, low + UNIT)
    drawing.rect(MET4, first, ys[RING_TOP], last, high + 0.5)
    drawing.rect(MET4, first - 0.5, low, first + UNIT, high)
    drawing.rect(MET4, last - UNIT, low, last + 0.5, high)
    separator = xs["separator"]
    drawing.rect(MET4, separator, low, separator + UNIT, ys[TOP_ROW] + UNIT)
    for column in SUB_COLUMNS:
        row = 0
        while placed[(column, row + 1)][0] == "dummy":
            row += 1
        drawing.rect(MET4, xs[column], low, xs[column] + UNIT, ys[row] + UNIT)
    drawing.label("vss", first + UNIT / 2, low + UNIT / 2)
    return drawing


def draw_dummy(drawing, column, row, x0, y0):
    """Top plate and bottom plate both to the met4 vss cover.

    The plate's via sits on a tab on the ring's outer side, or below a
    dummy inside the array, where no channel or tooth runs.
    """
    drawing.via3(x0 + UNIT / 2, y0 + UNIT / 2)
    middle = x0 + UNIT / 2
    reach = VIA_INSET + VIA + 0.09
    via_offset = VIA_INSET + VIA / 2
    if column == "ring_left":
        drawing.rect(MET3, x0 - reach, y0 + UNIT / 2 - TAB / 2, x0, y0 + UNIT / 2 + TAB / 2)
        drawing.via3(x0 - via_offset, y0 + UNIT / 2, met4_pad=False)
    elif column == "ring_right":
        drawing.rect(MET3, x0 + UNIT, y0 + UNIT / 2 - TAB / 2, x0 + UNIT + reach, y0 + UNIT / 2 + TAB / 2)
        drawing.via3(x0 + UNIT + via_offset, y0 + UNIT / 2, met4_pad=False)
    elif row == RING_TOP:
        drawing.rect(MET3, middle - TAB / 2, y0 + UNIT, middle + TAB / 2, y0 + UNIT + reach)
        drawing.via3(middle, y0 + UNIT + via_offset, met4_pad=False)
    else:
        drawing.rect(MET3, middle - TAB / 2, y0 - reach, middle + TAB / 2, y0)
        drawing.via3(middle, y0 - via_offset, met4_pad=False)
        # inner dummies get their own cover over the tab
        drawing.rect(MET4, x0, y0 - reach, x0 + UNIT, y0 + UNIT)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "dac_array.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw(cells()).cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
