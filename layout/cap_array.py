#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pcells import ROOT, pcell

# LAYERS
METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = 50, 66, 67, 125, 126
PIN, TEXT = 2, 25

# ARRAY
ROWS, COLUMNS = 8, 4             # active units; a ring of dummies goes around them
PLATE = 9.32                     # Metal5 bottom plate, 0.6 around the 8.12 um MIM
ROW_PITCH = PLATE + 0.6

# HALF-CHANNEL, AS DISTANCES FROM THE COLUMN EDGE
# The Metal4 lines are narrow and far apart because Cs1 and Ci1 see their coupling in parallel.
LINES = {"top": (1.4, 1.7), "bottom": (2.6, 2.9), "ci": (3.8, 4.1)}   # Metal4
SUM_LINE = (4.5, 6.14)                                               # TopMetal1
TOP_STUB = (5.4, 7.4)            # heights above the plate's lower edge
BOTTOM_STUB = (2.14, 2.86)
ISLAND = (6.04, 6.76)

# CHANNELS
CENTRE = 2 * SUM_LINE[1] + 1.64  # sp and sn lines side by side
SHARED = 2 * SUM_LINE[0] + 1.64  # one summing line for both columns
OUTER = SUM_LINE[1] + 1.0        # next to a dummy column
SHARED_EDGES = {(0, "R"), (1, "L"), (2, "R"), (3, "L")}
PIN_EDGES = {(0, "L"), (COLUMNS - 1, "R")}

# BOTTOM ROUTING
# Metal5 tracks, top to bottom. Every p and n pair lies between two vss tracks, so both see the same neighbours.
TRACK_ORDER = ["sp", "sn", "vss", "cin", "cip", "vss", "tp", "tn", "vss", "bn", "bp", "vss"]
TRACK, TRACK_PITCH = 0.8, 1.6
RING_BOTTOM = 1.0 + (len(TRACK_ORDER) - 1) * TRACK_PITCH + TRACK + 0.8


def column_left(column):
    """Columns -1 and 4 are the dummy columns, and x = 0 is the array's axis."""
    if column < COLUMNS / 2:
        return -(column_left(COLUMNS - 1 - column) + PLATE)
    if column == COLUMNS:
        return column_left(COLUMNS - 1) + PLATE + OUTER
    return CENTRE / 2 + (column - COLUMNS // 2) * (PLATE + SHARED)


def row_bottom(row):
    """Row 0 is the top dummy row, rows 1 to 8 are active, row 9 is the bottom dummy row."""
    return RING_BOTTOM + (ROWS + 1 - row) * ROW_PITCH


def track_y(place):
    return 1.0 + (len(TRACK_ORDER) - 1 - place) * TRACK_PITCH


def unit_group(active_row, column):
    """Checkerboard of sides, Cs1 on the two middle rows."""
    side = "p" if (active_row + column) % 2 == 0 else "n"
    kind = "cs" if active_row in (3, 4) else "ci"
    return side, kind


def nets(side, kind):
    if kind == "cs":
        return "t" + side, "b" + side
    return "s" + side, "ci" + side


def channel_side(column, side):
    """Each column connects its p units on one edge and its n units on the other, mirrored about the axis."""
    return "L" if (column in (0, COLUMNS - 1)) == (side == "p") else "R"


def edge(column, where):
    left = column_left(column)
    return (left, -1) if where == "L" else (left + PLATE, 1)


def across(column, where, near, far):
    x, sign = edge(column, where)
    return tuple(sorted((snap(x + sign * near), snap(x + sign * far))))


def sum_line(column, where):
    if (column, where) in SHARED_EDGES:
        return across(column, where, SUM_LINE[0], SHARED - SUM_LINE[0])
    return across(column, where, *SUM_LINE)


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def via4_column(cell, x, y):
    for dy in (-0.205, 0.205):
        box(cell, VIA4, x - 0.095, y + dy - 0.095, x + 0.095, y + dy + 0.095)


def via4_square(cell, x, y):
    for dx in (-0.205, 0.205):
        via4_column(cell, x + dx, y)


def topvia1(cell, x, y):
    box(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def tie(cell, column, where, y0, pad):
    """Top plate to a TopVia1 just outside the Metal5 plate's edge."""
    xa, xb = across(column, where, -2.0, 1.24)
    box(cell, TOPMETAL1, xa, y0 + TOP_STUB[0], xb, y0 + TOP_STUB[1])
    xa, xb = across(column, where, *pad)
    box(cell, METAL5, xa, y0 + ISLAND[0], xb, y0 + ISLAND[1])
    topvia1(cell, sum(across(column, where, 0.4, 0.82)) / 2, y0 + sum(ISLAND) / 2)


# PINS
def _pins():
    col0 = column_left(0) + PLATE / 2
    col1 = column_left(1) + PLATE / 2
    left = {"sp": (sum(sum_line(0, "L")) / 2, 1.64, TOPMETAL1), "tp": (col0 - 2.5, 1.0, METAL4),
            "bp": (col0 + 2.5, 1.0, METAL4), "cip": (col1, 1.0, METAL4), "vss": (0.0, 1.0, METAL4)}
    pins = {}
    for net, (x, width, layer) in left.items():
        x0, x1 = snap(x - width / 2), snap(x + width / 2)
        pins[net] = ((layer, 0), x0, 0.0, x1, 1.0)
        if net != "vss":
            pins[net[:-1] + "n"] = ((layer, 0), -x1, 0.0, -x0, 1.0)
    return pins


PINS = _pins()               # net -> ((layer, datatype), x0, y0, x1, y1), on the cell's lower edge at y = 0


def _units():
    """(row, column, side, kind) of every unit; a dummy has no side."""
    units = []
    for row in range(ROWS + 2):
        for column in range(-1, COLUMNS + 1):
            if 1 <= row <= ROWS and 0 <= column < COLUMNS:
                units.append((row, column, *unit_group(row - 1, column)))
            else:
                units.append((row, column, None, None))
    return units


def cap_array_cell(lib):
    unit = pcell("cmim", w="8.12u", l="8.12u")
    if unit.name not in {cell.name for cell in lib.cells}:
        lib.add(unit)
    cell = lib.new_cell("cap_array")
    lines = {}                   # (layer, x0, x1) -> [net, highest y, reaches the lower edge]

    def reach(layer, span, net, high, to_edge=False):
        line = lines.setdefault((layer, *span), [net, high, to_edge])
        line[1] = max(line[1], high)

    # UNITS AND THEIR STUBS
    for row, column, side, kind in _units():
        x0, y0 = column_left(column), row_bottom(row)
        cell.add(gdstk.Reference(unit, (x0 + 0.6, y0 + 0.6)))
        if side is None:
            continue
        top, bottom = nets(side, kind)
        where = channel_side(column, side)

        if kind == "ci":
            xa, xb = across(column, where, -2.0, SUM_LINE[1])
            box(cell, TOPMETAL1, xa, y0 + TOP_STUB[0], xb, y0 + TOP_STUB[1])
            reach(TOPMETAL1, sum_line(column, where), top, y0 + TOP_STUB[1], (column, where) in PIN_EDGES)
            line = LINES["ci"]
        else:
            tie(cell, column, where, y0, (0.3, LINES["top"][1]))
            via4_column(cell, sum(across(column, where, *LINES["top"])) / 2, y0 + sum(ISLAND) / 2)
            reach(METAL4, across(column, where, *LINES["top"]), top, y0 + ISLAND[1])
            line = LINES["bottom"]

        xa, xb = across(column, where, -0.5, line[1])
        box(cell, METAL5, xa, y0 + BOTTOM_STUB[0], xb, y0 + BOTTOM_STUB[1])
        via4_column(cell, sum(across(column, where, *line)) / 2, y0 + sum(BOTTOM_STUB) / 2)
        reach(METAL4, across(column, where, *line), bottom, y0 + BOTTOM_STUB[1])

    # DUMMY RING
    # Both plates of every dummy sit on one Metal5 ring, which the channel lines cross below and above.
    left, right = column_left(-1), column_left(COLUMNS) + PLATE
    bottom, top = row_bottom(ROWS + 1), row_bottom(0) + PLATE
    box(cell, METAL5, left, bottom, right, bottom + PLATE)
    box(cell, METAL5, left, top - PLATE, right, top)
    box(cell, METAL5, left, bottom, left + PLATE, top)
    box(cell, METAL5, right - PLATE, bottom, right, top)
    for row, column, side, _ in _units():
        if side is None:
            if column in (-1, COLUMNS):
                where = "L" if column < 0 else "R"
            else:
                where = "L" if column < COLUMNS / 2 else "R"
            tie(cell, column, where, row_bottom(row), (-0.1, 0.92))

    # CHANNEL LINES DOWN TO THE TRACKS
    spans = {net: [] for net in TRACK_ORDER if net != "vss"}
    for (layer, xa, xb), (net, high, to_edge) in lines.items():
        centre = track_y(TRACK_ORDER.index(net)) + TRACK / 2
        if layer == TOPMETAL1:
            box(cell, TOPMETAL1, xa, 0.0 if to_edge else centre - 0.7, xb, high)
            topvia1(cell, (xa + xb) / 2, centre)
        else:
            box(cell, METAL4, xa, centre - TRACK / 2, xb, high)
            via4_column(cell, (xa + xb) / 2, centre)
        spans[net].append((xa + xb) / 2)

    # PINS
    for net, ((layer, _), x0, y0, x1, y1) in PINS.items():
        x = (x0 + x1) / 2
        if net == "vss":
            box(cell, METAL4, x - 0.5, 0, x + 0.5, bottom + 1.0)
            via4_square(cell, x, bottom + 0.5)
        elif layer == METAL4:
            ty = track_y(TRACK_ORDER.index(net))
            box(cell, METAL4, x - 0.5, 0, x + 0.5, ty + TRACK)
            via4_square(cell, x, ty + TRACK / 2)
            spans[net].append(x)
        box(cell, layer, x0, y0, x1, y1, PIN)
        cell.add(gdstk.Label(net, (snap(x), (y0 + y1) / 2), layer=layer, texttype=TEXT))

    # TRACKS
    west = min(min(xs) for xs in spans.values()) - 0.5
    east = max(max(xs) for xs in spans.values()) + 0.5
    for place, net in enumerate(TRACK_ORDER):
        ty = track_y(place)
        if net == "vss":
            box(cell, METAL5, west, ty, east, ty + TRACK)
            via4_square(cell, 0.0, ty + TRACK / 2)
        else:
            box(cell, METAL5, min(spans[net]) - 0.5, ty, max(spans[net]) + 0.5, ty + TRACK)
    return cell


if __name__ == "__main__":
    lib = gdstk.Library("cap_array")
    cell = cap_array_cell(lib)
    out = ROOT / "build" / "gds" / "cap_array.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
