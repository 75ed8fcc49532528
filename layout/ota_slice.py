import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pcells import pcell  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)

GRID = 0.005
TRACK = 0.3  # Metal2 track and via pad width
PORT = 0.5  # port stub width
RAIL = 2.0
OUT_TWISTS = (17.4, 33.4)
SHIELD_TOP = 26.0
IN_TWISTS = (17.3, 27.75, 33.3)

# Port stubs of every cell by name, as (y of the stub centre, stub width). Each stub ends on the
# cell's right edge, at x = SIZES[cell][0].
PINS = {}
SIZES = {}  # width and height, origin at the lower left


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


# DEVICES
_devices = {}


def mos(cell, kind, w, l, x, y, ng=1):
    """Place a kit MOS flattened with its Activ corner at (x, y); w is the width of one finger."""
    key = (kind, w, l, ng)
    if key not in _devices:
        _devices[key] = pcell(kind, w=f"{w * ng:g}u", l=f"{l:g}u", ng=ng)
    device = _devices[key]
    for polygon in device.polygons:
        cell.add(polygon.copy().translate(x, y))

    def boxes(layer):
        found = {tuple(map(tuple, p.bounding_box())) for p in device.polygons
                 if (p.layer, p.datatype) == layer}
        return sorted(found)

    strips = boxes(METAL1)
    gates = boxes(POLY)
    activ = max(boxes(ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    channel = [b for b in boxes(ACTIV) if b[1][0] - b[0][0] > 0.31] or [activ]
    return SimpleNamespace(
        s=[x + (b[0][0] + b[1][0]) / 2 for b in strips],
        g=[(x + b[0][0], x + b[1][0]) for b in gates],
        sy=(y + strips[0][0][1], y + strips[0][1][1]),
        gy=(y + gates[0][0][1], y + gates[0][1][1]),
        y0=y + channel[0][0][1], y1=y + channel[0][1][1],
        x0=x + activ[0][0], x1=x + activ[1][0],
    )


# WIRING
def via1(cell, x, y):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def m1(cell, x, y0, y1, width=0.16):
    rect(cell, METAL1, x - width / 2, y0, x + width / 2, y1)


def m1h(cell, x0, x1, y, width=0.16):
    rect(cell, METAL1, x0, y - width / 2, x1, y + width / 2)


def m2(cell, x0, x1, y, width=TRACK):
    rect(cell, METAL2, x0, y - width / 2, x1, y + width / 2)


def twist(cell, x0, x1, xt, low, high):
    """Two tracks that swap rows at xt, the first starting on the low row.

    The first jogs on Metal2 and the second drops to a Metal1 L under it, so keep Metal1 clear
    for 0.75 um either side of xt.
    """
    m2(cell, x0, xt + TRACK / 2, low)
    rect(cell, METAL2, xt - TRACK / 2, low, xt + TRACK / 2, high)
    m2(cell, xt - TRACK / 2, x1, high)
    m2(cell, x0, xt - 0.6, high)
    via1(cell, xt - 0.6, high)
    m1(cell, xt - 0.6, low - 0.08, high)
    m1h(cell, xt - 0.68, xt + 0.6, low)
    via1(cell, xt + 0.6, low)
    m2(cell, xt + 0.6, x1, low)


def lane(first, x, xt, low, high):
    """Row of a twisted track at x, for the track that starts low (first) or high."""
    return low if (x < xt) == first else high


def strip(cell, device, index, y, via=True):
    """Run a source or drain strip on to y and drop a via there."""
    x = device.s[index]
    low, high = device.sy
    if y > high:
        m1(cell, x, high - 0.1, y)
    elif y < low:
        m1(cell, x, y, low + 0.1)
    if via:
        via1(cell, x, y)
    return x


def gate(cell, device, index, y, via=True, shift=0.0):
    """Run a gate finger on to y and contact it there, shifted sideways through poly if asked."""
    x0, x1 = device.g[index]
    x = (x0 + x1) / 2
    low, high = device.gy
    if y > high:
        rect(cell, POLY, x0, high - 0.05, x1, y + 0.15)
    elif y < low:
        rect(cell, POLY, x0, y - 0.15, x1, low + 0.05)
    if shift:
        rect(cell, POLY, x, y - 0.15, x + shift, y + 0.15)
        x += shift
    half = max(0.15, (x1 - x0) / 2) if not shift else 0.15
    rect(cell, POLY, x - half, y - 0.15, x + half, y + 0.15)
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if via:
        via1(cell, x, y)
    return x


def bar(cell, device, y0, y1):
    """Join every gate finger of a device by a poly bar between y0 and y1."""
    low, high = device.gy
    for x0, x1 in device.g:
        rect(cell, POLY, x0, min(y0, low + 0.05), x1, max(y1, high - 0.05))
    rect(cell, POLY, device.g[0][0], y0, device.g[-1][1], y1)


def psd_join(cell, *devices):
    """Close the pSD gaps between neighbouring PMOS, which the kit draws per device."""
    x0 = min(d.x0 for d in devices) - 0.18
    x1 = max(d.x1 for d in devices) + 0.18
    y0 = min(d.y0 for d in devices) - 0.3
    y1 = max(d.y1 for d in devices) + 0.3
    rect(cell, PSD, x0, y0, x1, y1)


def poly_contact(cell, x, y, via=True):
    rect(cell, POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if via:
        via1(cell, x, y)


def tap(cell, x0, x1, y, ptype, height=0.36):
    """Tap strip of one contact row centred on y."""
    rect(cell, ACTIV, x0, y - height / 2, x1, y + height / 2)
    if ptype:
        rect(cell, PSD, x0 - 0.1, y - height / 2 - 0.1, x1 + 0.1, y + height / 2 + 0.1)
    count = int((x1 - x0 - 0.14 + 0.2) / 0.36)
    start = (x0 + x1) / 2 - (count - 1) * 0.18
    for i in range(count):
        cx = start + i * 0.36
        rect(cell, CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    rect(cell, METAL1, x0, y - 0.15, x1, y + 0.15)


def vtap(cell, x, y0, y1, ptype, width=0.36):
    """Vertical tap strip of one contact column centred on x."""
    rect(cell, ACTIV, x - width / 2, y0, x + width / 2, y1)
    if ptype:
        rect(cell, PSD, x - width / 2 - 0.1, y0 - 0.1, x + width / 2 + 0.1, y1 + 0.1)
    count = int((y1 - y0 - 0.14 + 0.2) / 0.36)
    start = (y0 + y1) / 2 - (count - 1) * 0.18
    for i in range(count):
        cy = start + i * 0.36
        rect(cell, CONT, x - 0.08, cy - 0.08, x + 0.08, cy + 0.08)
    rect(cell, METAL1, x - 0.15, y0, x + 0.15, y1)


def port(cell, name, pins, y, x0, x1, width=PORT):
    """Metal2 track out to the cell's right edge at x1, widened to the stub and labelled there."""
    if width < RAIL:
        if x0 < x1 - 0.8:
            m2(cell, x0 - TRACK / 2, x1 - 0.8, y)
        x0 = x1 - 0.8
    m2(cell, x0, x1, y, width)
    cell.add(gdstk.Label(name, (snap(x1 - 0.3), snap(y)), layer=METAL2_TEXT[0],
                         texttype=METAL2_TEXT[1]))
    pins[name] = (round(y, 3), width)


def rails(cell, pins, width, vdd_y):
    """Supply rails along the bottom and top edges, each a tap strip under Metal1 and Metal2."""
    for y, ptype in ((1.0, True), (vdd_y, False)):
        rect(cell, METAL1, 0.2, y - 0.8, width - 0.7, y + 0.8)
        tap(cell, 0.7, width - 0.9, y, ptype)
        for x in range(1, int(width - 0.7)):
            for dy in (-0.4, 0.4):
                rect(cell, VIA1, x - 0.095, y + dy - 0.095, x + 0.095, y + dy + 0.095)
    port(cell, "vss", pins, 1.0, 0.0, width, RAIL)
    port(cell, "vdd", pins, vdd_y, 0.0, width, RAIL)


# OTA SLICE
def ota_slice_cell(lib):
    cell = gdstk.Cell("ota_slice")
    pins = {}
    center = 13.0
    width = 37.0

    def mirror(x):
        return 2 * center - x

    # Sinks in ABBAABBAAB
    sink = mos(cell, "nmos", 2, 2, center - 12.05, 3.0, ng=10)
    for k in range(1, 10, 2):
        m1(cell, sink.s[k], 1.7, sink.sy[0] + 0.1)
    sink_rows = (center, 5.45, 6.05)
    for k in (0, 4, 8):
        strip(cell, sink, k, lane(True, sink.s[k], *sink_rows))
    for k in (2, 6, 10):
        strip(cell, sink, k, lane(False, sink.s[k], *sink_rows))
    twist(cell, sink.s[0] - 0.15, sink.s[10] + 0.15, *sink_rows)
    bar(cell, sink, 2.35, 2.65)
    rect(cell, POLY, sink.g[-1][1], 2.35, sink.x1 + 0.6, 2.65)
    poly_contact(cell, sink.x1 + 0.45, 2.5)
    gsink_x = sink.x1 + 0.45

    # Second NMOS row
    row = 8.4
    chop_left = mos(cell, "nmos", 1, 0.13, center - 1.62, row, ng=2)
    chop_right = mos(cell, "nmos", 1, 0.13, center + 0.3, row, ng=2)
    cascode1 = mos(cell, "nmos", 1.2, 0.5, center - 6.93, row, ng=5)
    cascode2 = mos(cell, "nmos", 1.2, 0.5, mirror(center - 6.93) - 4.7, row, ng=5)
    casn1 = mos(cell, "nmos", 3, 1, center - 9.2, row)
    casn2 = mos(cell, "nmos", 3, 1, mirror(center - 9.2) - 1.68, row)

    for k in (1, 3, 5):
        strip(cell, cascode1, k, lane(True, cascode1.s[k], *sink_rows))
    for k in (0, 2, 4):
        strip(cell, cascode2, k, lane(False, cascode2.s[k], *sink_rows))
    for device, x in ((cascode1, cascode1.x0 - 0.22), (cascode2, cascode2.x1 + 0.22)):
        bar(cell, device, 7.9, 8.2)
        rect(cell, POLY, min(x, device.g[0][0]), 7.9, max(x, device.g[-1][1]), 8.2)
        poly_contact(cell, x, 8.05, via=False)
        m1(cell, x, 6.65, 8.05)
        via1(cell, x, 6.65)
    vbsc_x = cascode1.x0 - 0.22
    m2(cell, sink.s[0] - 0.15, vbsc_x, 6.65)  # covers both sink rows alike

    gate(cell, chop_left, 0, 7.85)
    gate(cell, chop_left, 1, 7.25)
    gate(cell, chop_right, 0, 7.25)
    gate(cell, chop_right, 1, 7.85)

    # Folding channel
    fold1_y, fold2_y, casn1_y, casn2_y, gcn_y = 11.2, 11.8, 10.0, 10.6, 12.4
    for k in (0, 2, 4):
        strip(cell, cascode1, k, fold1_y)
        strip(cell, cascode2, k + 1, fold2_y)
    strip(cell, chop_left, 0, casn1_y)
    strip(cell, chop_left, 1, fold1_y)
    strip(cell, chop_left, 2, casn2_y)
    strip(cell, chop_right, 0, casn1_y)
    strip(cell, chop_right, 1, fold2_y)
    strip(cell, chop_right, 2, casn2_y)
    strip(cell, casn1, 1, casn1_y)
    strip(cell, casn2, 0, casn2_y)
    gate(cell, casn1, 0, gcn_y)
    gate(cell, casn2, 0, gcn_y)

    # Input pair in its own well
    pair = mos(cell, "pmos", 4, 0.5, center - 1.91, 12.9, ng=4)
    tail_y, inp_y, inn_y = 17.1, 17.7, 18.3
    strip(cell, pair, 0, fold1_y)
    strip(cell, pair, 4, fold1_y)
    strip(cell, pair, 2, fold2_y)
    strip(cell, pair, 1, tail_y)
    strip(cell, pair, 3, tail_y)
    gate(cell, pair, 0, inp_y)
    gate(cell, pair, 3, inp_y)
    gate(cell, pair, 1, inn_y)
    gate(cell, pair, 2, inn_y)
    for x in (pair.x0 - 0.71, mirror(pair.x0 - 0.71)):
        vtap(cell, x, pair.y0, pair.y1, False)
        m1(cell, x, pair.y1 - 0.1, tail_y, 0.3)
        via1(cell, x, tail_y)
    rect(cell, NWELL, pair.x0 - 1.19, pair.y0 - 0.31, mirror(pair.x0 - 1.19), pair.y1 + 0.31)

    # Tail source
    gtail_y = 16.2
    tail = mos(cell, "pmos", 12, 1, 1.0, 16.5)
    gate(cell, tail, 0, gtail_y)
    strip(cell, tail, 1, tail_y)

    # PMOS cascodes and load chopper
    row = 20.1
    casp1 = mos(cell, "pmos", 5, 0.5, casn1.x0, row)
    casp2 = mos(cell, "pmos", 5, 0.5, mirror(casn1.x0) - 1.18, row)
    lchop_left = mos(cell, "pmos", 2, 0.13, center - 1.62, row, ng=2)
    lchop_right = mos(cell, "pmos", 2, 0.13, center + 0.3, row, ng=2)
    chop_y, chop_b_y = 18.9, 19.65
    gate(cell, lchop_left, 0, chop_y)
    gate(cell, lchop_left, 1, chop_b_y)
    gate(cell, lchop_right, 0, chop_b_y)
    gate(cell, lchop_right, 1, chop_y)
    psd_join(cell, lchop_left, lchop_right)
    m1(cell, casn1.s[0], casn1.sy[1] - 0.1, casp1.sy[0] + 0.1)
    m1(cell, casn2.s[1], casn2.sy[1] - 0.1, casp2.sy[0] + 0.1)

    casp1_y, casp2_y, top1_y, top2_y, gcp_y = 22.6, 23.2, 23.8, 24.4, 25.4
    strip(cell, casp1, 1, casp1_y)
    strip(cell, casp2, 0, casp2_y)
    strip(cell, lchop_left, 0, top1_y)
    strip(cell, lchop_left, 1, casp1_y)
    strip(cell, lchop_left, 2, top2_y)
    strip(cell, lchop_right, 0, top1_y)
    strip(cell, lchop_right, 1, casp2_y)
    strip(cell, lchop_right, 2, top2_y)
    gate(cell, casp1, 0, gcp_y)
    gate(cell, casp2, 0, gcp_y)

    # Load sources in ABBA
    load = mos(cell, "pmos", 3, 1, center - 2.91, 25.9, ng=4)
    strip(cell, load, 0, top1_y)
    strip(cell, load, 4, top1_y)
    strip(cell, load, 2, top2_y)
    rect(cell, METAL1, lchop_left.s[2] - 0.15, top2_y - 0.15, load.s[2] + 0.15, top2_y + 0.15)
    bar(cell, load, 29.15, 29.45)
    rect(cell, POLY, load.g[-1][1], 29.15, load.x1 + 0.65, 29.45)
    gload_x, gload_y = load.x1 + 0.5, 28.6
    poly_contact(cell, gload_x, 29.3, via=False)
    m1(cell, gload_x, gload_y, 29.3)
    via1(cell, gload_x, gload_y)

    # Pulls between the wells
    pull_a = mos(cell, "nmos", 0.3, 0.5, 16.45, 14.0, ng=2)
    pull_b = mos(cell, "nmos", 0.3, 0.5, 18.85, 14.0, ng=2)
    vss_y, enb_y = 13.3, 14.6
    # The top1 strip steps left beside the pair's tap before it rises, which clears Metal1 for the
    # input twist in the middle of the chop row.
    top1_x, jog_y = 16.05, 16.9
    m1(cell, pull_a.s[0], pull_a.sy[1] - 0.1, jog_y + 0.08)
    m1h(cell, top1_x - 0.08, pull_a.s[0] + 0.08, jog_y)
    m1(cell, top1_x, jog_y - 0.08, top1_y)
    rect(cell, METAL1, load.s[4], top1_y - 0.15, top1_x + 0.08, top1_y + 0.15)
    strip(cell, pull_a, 2, casp1_y)
    strip(cell, pull_b, 0, casp2_y)
    # The top2 strip steps left off the outp riser before it rises, since outn has nothing
    # beside it.
    top2_x, top2_jog_y = 19.6, 15.15
    m1(cell, pull_b.s[2], pull_b.sy[1] - 0.1, top2_jog_y + 0.08)
    m1h(cell, top2_x - 0.08, pull_b.s[2] + 0.08, top2_jog_y)
    m1(cell, top2_x, top2_jog_y - 0.08, top2_y)
    via1(cell, top2_x, top2_y)
    for device in (pull_a, pull_b):
        strip(cell, device, 1, vss_y)
        gate(cell, device, 0, enb_y)
        gate(cell, device, 1, enb_y)

    # Output shields
    # Both output risers get a vss line beside their outer side, rising from the sinks' own
    # vss strips. The one by outp keeps the chop risers off it, the one by outn the tail.
    for x in (sink.s[1], sink.s[9]):
        m1(cell, x, sink.sy[1] - 0.1, SHIELD_TOP)

    # Chop risers
    chop_x, chop_b_x = 22.95, 23.45
    chop_port_y, chop_b_port_y = 21.8, 22.8
    m1(cell, chop_x, 7.25, chop_port_y)
    m1(cell, chop_b_x, 7.85, chop_b_port_y)
    for y in (7.25, chop_y, chop_port_y):
        via1(cell, chop_x, y)
    for y in (7.85, chop_b_y, chop_b_port_y):
        via1(cell, chop_b_x, y)

    # Sink gate switches
    gsoff = mos(cell, "nmos", 1, 0.13, 25.85, 3.0)
    gsn = mos(cell, "nmos", 0.5, 0.13, 27.2, 3.0)
    m1(cell, gsoff.s[0], 1.7, gsoff.sy[0] + 0.1)
    strip(cell, gsoff, 1, 2.5)
    strip(cell, gsn, 0, 2.5)
    strip(cell, gsn, 1, 3.25)
    gate(cell, gsoff, 0, 4.45)
    gate(cell, gsn, 0, 3.85)
    m2(cell, gsink_x, gsn.s[0], 2.5)
    vss_x = 30.0
    rect(cell, METAL1, vss_x - 0.15, 1.7, vss_x + 0.15, vss_y)
    via1(cell, vss_x, vss_y)

    # Folding pulls and cascode gate
    row = 9.6
    pfold1 = mos(cell, "nmos", 0.3, 0.5, 23.75, row)
    pfold2 = mos(cell, "nmos", 0.3, 0.5, 25.4, row)
    gcnoff = mos(cell, "nmos", 0.5, 0.13, 27.0, row)
    gcnn = mos(cell, "nmos", 0.5, 0.13, 28.3, row)
    pcasn = mos(cell, "pmos", 0.3, 0.5, 31.0, row, ng=2)
    gcnp = mos(cell, "pmos", 0.5, 0.13, 33.45, row)
    vbcn_y, en_low, enb_low = 13.9, 9.1, 8.5
    strip(cell, pfold1, 0, fold1_y)
    strip(cell, pfold2, 0, fold2_y)
    strip(cell, gcnoff, 0, gcn_y)
    strip(cell, gcnn, 0, gcn_y)
    strip(cell, gcnp, 0, gcn_y)
    for device in (pfold1, pfold2, gcnoff):
        strip(cell, device, 1, vss_y)
        gate(cell, device, 0, enb_low)
    strip(cell, gcnn, 1, vbcn_y)
    strip(cell, gcnp, 1, vbcn_y)
    gate(cell, gcnn, 0, en_low)
    gate(cell, gcnp, 0, enb_low)
    strip(cell, pcasn, 0, casn1_y)
    strip(cell, pcasn, 2, casn2_y)
    vdd_jumper_y = fold1_y  # free right of pfold2
    strip(cell, pcasn, 1, vdd_jumper_y)
    gate(cell, pcasn, 0, en_low)
    gate(cell, pcasn, 1, en_low)
    psd_join(cell, pcasn, gcnp)
    vdd_x = 34.9
    vtap(cell, vdd_x, 8.3, 14.4, False)
    via1(cell, vdd_x, vdd_jumper_y)
    m2(cell, pcasn.s[1], vdd_x, vdd_jumper_y)
    rect(cell, NWELL, 30.55, 8.0, 36.3, 14.7)

    # Tail pull
    ptail = mos(cell, "nmos", 0.3, 0.5, 32.5, 15.1)
    strip(cell, ptail, 0, vss_y)
    strip(cell, ptail, 1, tail_y)
    gate(cell, ptail, 0, enb_y)

    # Gate switches across the well edge
    # Each NMOS gate runs in poly under its own strips to the contact of the off device
    # beside it, which takes en too. Both strips then rise straight into the PMOS above.
    low, high = 18.75, 20.3
    en_high, enb_high = 19.65, 21.13
    vbtail_y, vbcp_y, vctrl_y = 23.8, 24.8, 29.3
    gtn = mos(cell, "nmos", 0.5, 0.13, 24.0, low)
    gtp = mos(cell, "pmos", 0.5, 0.13, 24.0, high)
    gtoff = mos(cell, "pmos", 0.15, 1, 25.1, high)
    gcpn = mos(cell, "nmos", 0.5, 0.13, 27.5, low)
    gcpp = mos(cell, "pmos", 0.5, 0.13, 27.5, high)
    gcpoff = mos(cell, "pmos", 0.5, 0.13, 28.8, high)
    gln = mos(cell, "nmos", 2, 0.13, 31.0, 17.2)
    glp = mos(cell, "pmos", 2, 0.13, 31.0, high)
    gloff = mos(cell, "pmos", 0.15, 1, 32.3, high)
    for nmos, pmos, off in ((gtn, gtp, gtoff), (gcpn, gcpp, gcpoff), (gln, glp, gloff)):
        psd_join(cell, pmos, off)
        for k in (0, 1):
            m1(cell, nmos.s[k], nmos.sy[1] - 0.1, pmos.sy[0] + 0.1)
        off_x = gate(cell, off, 0, en_high)
        gate(cell, nmos, 0, en_high, via=False, shift=off_x - sum(nmos.g[0]) / 2)
        m1h(cell, pmos.s[1], off.s[0], high + 0.15)
    psd_join(cell, gtp, gtoff, gcpp, gcpoff)
    strip(cell, gtn, 1, gtail_y)
    strip(cell, gtp, 0, vbtail_y)
    strip(cell, gcpp, 0, vbcp_y)
    strip(cell, gcpp, 1, gcp_y)
    strip(cell, glp, 0, vctrl_y)
    strip(cell, glp, 1, gload_y)
    gate(cell, gtp, 0, enb_high, shift=0.3)
    gate(cell, gcpp, 0, enb_high, shift=-0.8)
    glp_x = gate(cell, glp, 0, glp.gy[1] + 0.15, via=False, shift=-0.8)
    m1(cell, glp_x, enb_high, glp.gy[1] + 0.15)
    via1(cell, glp_x, enb_high)
    m1(cell, gtoff.s[1], gtoff.sy[1] - 0.05, 30.0)
    m1(cell, gcpoff.s[1], gcpoff.sy[1] - 0.05, 30.0)
    m1h(cell, gloff.s[1], vdd_x, high + 0.15)
    rect(cell, METAL1, vdd_x - 0.15, 14.4, vdd_x + 0.15, 30.0)

    # Enable spines
    en_x, enb_x = 35.45, 35.95
    m1(cell, en_x, 3.85 - 0.15, en_high + 0.15, 0.2)
    m1(cell, enb_x, 4.45 - 0.15, enb_high + 0.15, 0.2)
    for y in (3.85, 5.45, en_low, en_high):
        via1(cell, en_x, y)
    for y in (4.45, enb_low, enb_y, enb_high):
        via1(cell, enb_x, y)

    # Tracks
    # Symmetric pairs share one x range, so both nodes of a pair carry the same wire. The fold
    # and chop rows reach past the outn riser as well, since they all cross the outp riser.
    m2(cell, casn1.s[1], pcasn.s[2], casn1_y)
    m2(cell, casn1.s[1], pcasn.s[2], casn2_y)
    m2(cell, casn1.s[0] - 0.25, pfold2.s[0], fold1_y)
    m2(cell, casn1.s[0] - 0.25, pfold2.s[0], fold2_y)
    m2(cell, sum(casn1.g[0]) / 2, gcnp.s[0], gcn_y)
    m2(cell, chop_left.g[1][0], chop_x, 7.25)
    m2(cell, chop_left.g[0][0], chop_b_x, 7.85)
    m2(cell, pull_a.s[1], ptail.s[0], vss_y)
    m2(cell, pull_a.g[0][0], enb_x, enb_y)
    m2(cell, pfold1.g[0][0], enb_x, enb_low)
    m2(cell, gcnn.g[0][0], en_x, en_low)
    m2(cell, gsn.g[0][0], en_x, 3.85)
    m2(cell, sum(tail.g[0]) / 2, gtn.s[1], gtail_y)
    m2(cell, tail.s[1], ptail.s[1], tail_y)
    m2(cell, mirror(chop_x), chop_x, chop_y)
    m2(cell, mirror(chop_x), chop_b_x, chop_b_y)
    m2(cell, gtoff.g[0][0], en_x, en_high)
    m2(cell, gtp.g[0][0], enb_x, enb_high)
    m2(cell, casp1.s[1], casp2.s[0], casp1_y)
    m2(cell, casp1.s[1], casp2.s[0], casp2_y)
    m2(cell, load.s[0], top2_x, top1_y)
    m2(cell, load.s[0], top2_x, top2_y)
    m2(cell, sum(casp1.g[0]) / 2, width - 1.1, gcp_y)  # under both outputs from end to end
    m2(cell, casp1.s[0] - 0.3, width - 1.1, gload_y)  # over both outputs from end to end

    # Inputs
    # The tail row runs below the inputs and the chop and en rows above, each over its own
    # stretch. The first twist halves the chop row, the second the tail row and the third the
    # en row, so both inputs see each of them alike. The first twist drops its Metal1 L on the
    # upper row, which evens out the pieces of Metal1 each input carries.
    ends = [sum(pair.g[0]) / 2 - 0.15, *IN_TWISTS[:-1], width - 0.8]
    ends[1:-1] = [(a + b) / 2 for a, b in zip(IN_TWISTS, IN_TWISTS[1:])]
    rows = ((inn_y, inp_y), (inp_y, inn_y), (inp_y, inn_y))
    for k, xt in enumerate(IN_TWISTS):
        twist(cell, ends[k], ends[k + 1], xt, *rows[k])
    port(cell, "inn", pins, inp_y - 0.1, width, width)
    port(cell, "inp", pins, inn_y + 0.15, width, width)

    # Outputs
    # Both outputs run between gcp below and gload above, and then between the vbcp and vctrl
    # stubs. The first twist halves gcp and gload, the second the two stubs, so each output ends
    # on the row it starts on and takes the Metal1 L of one twist.
    low, high = 26.5, 27.5
    ends = [casp1.s[0] - 0.15, sum(OUT_TWISTS) / 2, width - 0.8]
    strip(cell, casp1, 0, high)
    strip(cell, casp2, 1, high if OUT_TWISTS[0] < casp2.s[1] < OUT_TWISTS[1] else low)
    for k, xt in enumerate(OUT_TWISTS):
        twist(cell, ends[k], ends[k + 1], xt, low, high)
    port(cell, "outp", pins, low, width, width)
    port(cell, "outn", pins, high, width, width)

    # Rails
    vdd_y = 30.8
    for k in (1, 3):
        m1(cell, load.s[k], load.sy[1] - 0.1, vdd_y)
    m1(cell, tail.s[0], tail.sy[1] - 0.1, vdd_y)
    rails(cell, pins, width, vdd_y)
    rect(cell, NWELL, 0.4, 19.79, width - 0.4, vdd_y + 0.75)
    rect(cell, NWELL, tail.x0 - 0.31, tail.y0 - 0.31, tail.x1 + 0.31, 20.0)

    # Ports
    for name, y, x in (
        ("vbn", 3.25, gsn.s[1]), ("en_b", 4.45, gsoff.g[0][0]), ("en", 5.45, en_x),
        ("vbsc", 6.65, vbsc_x), ("vbcn", vbcn_y, gcnn.s[1]), ("chop", chop_port_y, chop_x),
        ("chop_b", chop_b_port_y, chop_b_x), ("vbtail", vbtail_y, gtp.s[0]),
        ("vbcp", vbcp_y, gcpp.s[0]),
        ("vctrl", vctrl_y, glp.s[0]),
    ):
        port(cell, name, pins, y, x, width)

    lib.add(cell)
    PINS["ota_slice"] = pins
    SIZES["ota_slice"] = (width, vdd_y + RAIL / 2)
    return cell


# SLICE CHOP
def slice_chop_cell(lib):
    cell = gdstk.Cell("slice_chop")
    pins = {}
    width, vdd_y = 7.5, 10.6

    # Gates and off pulls, mirrored
    low, high = 3.4, 6.6
    chsn = mos(cell, "nmos", 2, 0.13, 1.5, low)
    chsp = mos(cell, "pmos", 2, 0.13, 1.5, high)
    chsoff = mos(cell, "nmos", 0.5, 0.13, 2.7, low)
    chsboff = mos(cell, "nmos", 0.5, 0.13, 4.0, low)
    chsbn = mos(cell, "nmos", 2, 0.13, 5.2, low)
    chsbp = mos(cell, "pmos", 2, 0.13, 5.2, high)
    for nmos, pmos in ((chsn, chsp), (chsbn, chsbp)):
        for k in (0, 1):
            m1(cell, nmos.s[k], nmos.sy[1] - 0.1, pmos.sy[0] + 0.1)
    m1h(cell, chsn.s[1], chsoff.s[0], low + 0.25)
    m1h(cell, chsboff.s[1], chsbn.s[0], low + 0.25)
    m1(cell, chsoff.s[1], 1.7, low + 0.1)
    m1(cell, chsboff.s[0], 1.7, low + 0.1)

    # Gates
    sl_en_y, sl_en_b_y, top_y = 2.9, 4.25, 8.93
    for device in (chsn, chsbn):
        gate(cell, device, 0, sl_en_y)
    for device in (chsoff, chsboff):
        gate(cell, device, 0, sl_en_b_y)
    for device in (chsp, chsbp):
        gate(cell, device, 0, top_y)
    riser_x = 0.6
    m1(cell, riser_x, sl_en_b_y, top_y)
    via1(cell, riser_x, sl_en_b_y)
    via1(cell, riser_x, top_y)
    m2(cell, riser_x, sum(chsbp.g[0]) / 2, top_y)

    # Ports
    port(cell, "sl_en", pins, sl_en_y, sum(chsn.g[0]) / 2, width)
    port(cell, "sl_en_b", pins, sl_en_b_y, riser_x, width)
    for name, y, x in (
        ("chop", 5.25, chsn.s[0]), ("chop_b", 6.25, chsbn.s[1]),
        ("chsl", 7.25, chsn.s[1]), ("chsl_b", 8.25, chsbn.s[0]),
    ):
        via1(cell, x, y)
        port(cell, name, pins, y, x, width)
    rails(cell, pins, width, vdd_y)
    rect(cell, NWELL, 0.3, high - 0.31, width - 0.4, vdd_y + 0.75)

    lib.add(cell)
    PINS["slice_chop"] = pins
    SIZES["slice_chop"] = (width, vdd_y + RAIL / 2)
    return cell


def main():
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for build in (ota_slice_cell, slice_chop_cell):
        lib = gdstk.Library()
        cell = build(lib)
        lib.write_gds(str(out / f"{cell.name}.gds"))


if __name__ == "__main__":
    main()
