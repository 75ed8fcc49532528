import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cap_array  # noqa: E402
import ota_slice  # noqa: E402
from pcells import ROOT  # noqa: E402

METAL2, VIA2, METAL3, VIA3, METAL4 = (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = 25
VIA = 0.19
TRACK = 0.5
POWER = 2.0
PITCH = 1.0
GAP = 3.0   # between cells, clear of the wells' and the MIM's spacing rules

# Slice 0 always runs, so its enables sit on the rails and it takes the plain chop.
SLICE_NETS = {
    0: {"en": "vdd", "en_b": "vss", "chop": "chop", "chop_b": "chop_b"},
    1: {"en": "sl_en", "en_b": "sl_en_b", "chop": "chsl", "chop_b": "chsl_b"},
}
SHARED = {"inp": "gp", "inn": "gn", "outp": "op", "outn": "on"}

# Twins sit side by side between two quiet lines (vdd, vss or a vss shield), and the right channel
# takes them in the opposite order, so that the stubs, columns and rows of a twin pair add up equally.
# The outputs come first, so their stubs pass the vbcp and vctrl stubs for a short length only, and the
# shield keeps the inputs off vbtail, whose line carries the tail current of every slice.
LEFT_ORDER = ["vdd", "op", "on", "vss", "gp", "gn", "vss_shield", "vbtail", "vbn", "vbsc", "vbcn", "vbcp",
              "vctrl", "sl_en", "sl_en_b", "chsl", "chsl_b", "chop", "chop_b"]
RIGHT_ORDER = ["vdd", "on", "op", "vss", "gn", "gp", "vss_shield", "vbtail", "vbn", "vbsc", "vbcn", "vbcp",
               "vctrl", "sl_en_b", "sl_en", "chsl_b", "chsl"]

ROWS = ["vdd", "op", "on", "vss", "gp", "gn", "vss_shield", "vbtail", "vbn", "vbsc", "vbcn", "vbcp", "vctrl",
        "sl_en", "sl_en_b", "chsl", "chsl_b", "chop", "chop_b"]
SHIELDS = {"vss_shield": "vss"}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, width, height):
    # One cut for a signal crossing, at most three by three on a power line, since larger arrays need wider spacing.
    count_x = min(3, max(1, int((width - 0.1 + 0.22) // (VIA + 0.22))))
    count_y = min(3, max(1, int((height - 0.1 + 0.22) // (VIA + 0.22))))
    span_x = count_x * VIA + (count_x - 1) * 0.22
    span_y = count_y * VIA + (count_y - 1) * 0.22
    for i in range(count_x):
        for j in range(count_y):
            left = x - span_x / 2 + i * (VIA + 0.22)
            bottom = y - span_y / 2 + j * (VIA + 0.22)
            box(cell, layer, left, bottom, left + VIA, bottom + VIA)


def width_of(key):
    return POWER if key in ("vdd", "vss") else TRACK


def net_of_key(key):
    return SHIELDS.get(key, key)


def net_of(slice_index, port):
    nets = SLICE_NETS[0 if slice_index == 0 else 1]
    return nets.get(port, SHARED.get(port, port))


class Channel:
    """Metal3 verticals beside a column of cells, each ending on the highest Metal4 row of its net."""

    def __init__(self, cell, x_start, direction, order=()):
        self.cell = cell
        self.x = x_start
        self.direction = direction
        self.columns = {}
        for key in order:
            self.column(key)

    def column(self, key):
        if key not in self.columns:
            half = width_of(key) / 2
            centre = self.x + self.direction * half
            self.x = centre + self.direction * (half + PITCH - TRACK)
            self.columns[key] = [centre, None, None]
        return self.columns[key]

    def tap(self, net, edge_x, y, stub_width):
        column = self.column(net)
        half = width_of(net) / 2
        box(self.cell, METAL2, edge_x, y - stub_width / 2, column[0] + self.direction * half, y + stub_width / 2)
        via(self.cell, VIA2, column[0], y, width_of(net), stub_width)
        column[1] = y - stub_width / 2 if column[1] is None else min(column[1], y - stub_width / 2)
        column[2] = y + stub_width / 2 if column[2] is None else max(column[2], y + stub_width / 2)

    def close(self, rows):
        # Supply and shield columns run the whole length of the channel, so every twin has them beside it.
        bottom = min(low for key, (_, low, _) in self.columns.items() if low is not None and key != "vss")
        for key, (x, low, high) in self.columns.items():
            net = net_of_key(key)
            reached = [row for row in rows if net_of_key(row) == net]
            top = max(rows[row] for row in reached)
            half = width_of(key) / 2
            if net in ("vdd", "vss"):
                low = bottom if low is None else min(low, bottom)
            box(self.cell, METAL3, x - half, low, x + half, top + width_of(net) / 2)
            for row in reached:
                via(self.cell, VIA3, x, rows[row], 2 * half, width_of(row))
                rows.reach(row, x - half, x + half)


class Rows(dict):
    """Metal4 rows of the top channel, drawn once every column has reached them."""

    def __init__(self, y_start):
        super().__init__()
        y = y_start
        for key in ROWS:
            half = width_of(key) / 2
            self[key] = y + half
            y += 2 * half + PITCH - TRACK
        self.top = y
        self.spans = {}

    def reach(self, key, x0, x1):
        low, high = self.spans.get(key, (x0, x1))
        self.spans[key] = (min(low, x0), max(high, x1))

    def draw(self, cell):
        for key, (x0, x1) in self.spans.items():
            half = width_of(key) / 2
            box(cell, METAL4, x0, self[key] - half, x1, self[key] + half)
            if key not in SHIELDS:
                cell.add(gdstk.Label(key, (snap(x0 + 0.3), snap(self[key])), layer=METAL4[0], texttype=TEXT))


def build(lib):
    slice_cell = ota_slice.ota_slice_cell(lib)
    chop_cell = ota_slice.slice_chop_cell(lib)
    array = cap_array.cap_array_cell(lib)
    core = lib.new_cell("int1_core")

    (array_x0, array_y0), (array_x1, array_y1) = array.bounding_box()
    (slice_x0, slice_y0), (slice_x1, slice_y1) = slice_cell.bounding_box()
    slice_height = slice_y1 - slice_y0
    pins = ota_slice.PINS["ota_slice"]

    # CAPACITOR ARRAY
    core.add(gdstk.Reference(array, (0, 0)))

    # SLICES
    # Two slices a side, their port edges facing the array across a channel of Metal3 verticals.
    channel_width = sum(width_of(net) + PITCH - TRACK for net in ROWS) + GAP
    left_edge = array_x0 - GAP - channel_width
    right_edge = array_x1 + GAP + channel_width
    left = Channel(core, left_edge + 1.0, +1, LEFT_ORDER)
    right = Channel(core, right_edge - 1.0, -1, RIGHT_ORDER)
    stack = [array_y1 - 2 * slice_height - GAP, array_y1 - slice_height]
    places = [(0, left, 0), (1, left, 1), (2, right, 0), (3, right, 1)]
    for index, channel, level in places:
        y = stack[level] - slice_y0
        if channel is left:
            core.add(gdstk.Reference(slice_cell, (left_edge - slice_x1, y)))
            edge = left_edge
        else:
            core.add(gdstk.Reference(slice_cell, (right_edge + slice_x1, y), rotation=3.141592653589793,
                                     x_reflection=True))
            edge = right_edge
        for port in sorted(pins, key=lambda name: pins[name][0]):
            pin_y, stub = pins[port]
            channel.tap(net_of(index, port), edge, y + pin_y, stub)

        # A vss line between the input stubs and the chop stub, out past the input columns, so a chop
        # edge couples to neither input. Without it inp, the nearer one, took 0.4 fF more chop charge.
        shield_y = y + (max(pins["inp"][0], pins["inn"][0]) + pins["chop"][0]) / 2
        vss_x = channel.columns["vss"][0]
        far_x = max((channel.columns[net][0] for net in ("gp", "gn")), key=lambda x: x * channel.direction)
        box(core, METAL2, edge + channel.direction * 0.3, shield_y - TRACK / 2,
            far_x + channel.direction * 1.0, shield_y + TRACK / 2)
        via(core, VIA2, vss_x, shield_y, POWER, TRACK)

    # SLICE CHOP GATES
    chop_pins = ota_slice.PINS["slice_chop"]
    (chop_x0, chop_y0), (chop_x1, chop_y1) = chop_cell.bounding_box()
    rows = Rows(max(array_y1, stack[1] + slice_height) + GAP)
    chop_edge = (array_x0 + array_x1) / 2 - 6.0
    chop_y = rows.top + GAP
    core.add(gdstk.Reference(chop_cell, (chop_edge - chop_x1, chop_y - chop_y0)))
    upper = Channel(core, chop_edge + 1.0, +1)
    for port in sorted(chop_pins, key=lambda name: chop_pins[name][0]):
        pin_y, stub = chop_pins[port]
        upper.tap(port, chop_edge, chop_y - chop_y0 + pin_y, stub)

    # DUMMY RING
    # The dummies' plates join the core's vss below the array, away from the other pins.
    layer, x0, y0, x1, y1 = cap_array.PINS["vss"]
    column = left.column("vss")
    box(core, METAL4, x0, -2.0 - POWER, x1, y1)
    box(core, METAL4, column[0] - POWER / 2, -2.0 - POWER, x1, -2.0)
    via(core, VIA3, column[0], -2.0 - POWER / 2, POWER, POWER)
    column[1] = min(column[1], -2.0 - POWER)

    # TOP CHANNEL
    for channel in (left, right):
        channel.close(rows)
    for net, (x, low, high) in upper.columns.items():
        half = width_of(net) / 2
        box(core, METAL3, x - half, rows[net] - half, x + half, high)
        via(core, VIA3, x, rows[net], width_of(net), width_of(net))
        rows.reach(net, x - half, x + half)
    rows.draw(core)

    # ARRAY PORTS
    # Labelled on a copy of each pin's shape in the top cell.
    for net, (layer, x0, y0, x1, y1) in cap_array.PINS.items():
        box(core, layer, x0, y0, x1, y1)
        core.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=TEXT))
    return core


if __name__ == "__main__":
    library = gdstk.Library("int1_core", unit=1e-6, precision=1e-9)
    build(library)
    output = ROOT / "build" / "gds" / "int1_core.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
