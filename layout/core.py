#!/usr/bin/env python3
"""Layout of sigma-rail's core (error amplifier, composite power transistor, pass device) from IHP SG13G2 PCells."""

import os
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [TECH + "/python", TECH + "/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Every size, as in spice/ea.sp and spice/cpt.sp: kind, w, l (um), fingers, drain, gate, source.
# Bodies are VSS for nmos and VIN for pmos. A resistor's ends stand in drain and source, and its
# fingers are segments in series (xrz1 to xrz3 of the schematic are xrzp's).
DEVICES = {
    "XMPR": ("pmos", 8, 1, 2, "ib_ea", "ib_ea", "VIN"),
    "XMPRX": ("pmos", 0.5, 0.13, 1, "ib_ea", "en", "VIN"),
    "XMPN1": ("pmos", 4, 1, 1, "nb", "ib_ea", "pnm"),
    "XMPN2": ("pmos", 4, 1, 1, "nb", "ib_ea", "pnm"),
    "XMPN3": ("pmos", 4, 1, 1, "pnm", "ib_ea", "VIN"),
    "XMPN4": ("pmos", 4, 1, 1, "pnm", "ib_ea", "VIN"),
    "XMNR1": ("nmos", 2, 2, 1, "nb", "nb", "nrm"),
    "XMNR2": ("nmos", 2, 2, 1, "nb", "nb", "nrm"),
    "XMNR3": ("nmos", 2, 2, 1, "nrm", "nb", "VSS"),
    "XMNR4": ("nmos", 2, 2, 1, "nrm", "nb", "VSS"),
    "XMNRX": ("nmos", 0.5, 0.13, 1, "nb", "enb", "VSS"),
    "XMT": ("nmos", 10, 2, 5, "tail", "nb", "VSS"),
    "XM1": ("nmos", 32, 2, 8, "fa", "inp", "tail"),
    "XM2": ("nmos", 32, 2, 8, "fb", "inn", "tail"),
    "XMPT1": ("pmos", 16, 1, 4, "fa", "ib_ea", "VIN"),
    "XMPT2": ("pmos", 16, 1, 4, "fb", "ib_ea", "VIN"),
    "XMPC1": ("pmos", 16, 1, 2, "y", "vcp", "fa"),
    "XMPC2": ("pmos", 16, 1, 2, "vgp", "vcp", "fb"),
    "XMFN": ("nmos", 1.2, 1, 1, "vgp", "vbn", "vgn"),
    "XMFP": ("pmos", 4.8, 0.3, 1, "vgn", "vbp", "vgp"),
    "XMNM1": ("nmos", 8, 2, 2, "y", "y", "VSS"),
    "XMNM2": ("nmos", 8, 2, 2, "z", "y", "VSS"),
    "XMNC2": ("nmos", 4, 1, 1, "vgn", "vcn", "z"),
    "XMPB": ("pmos", 2, 1, 1, "vcn", "ib_ea", "VIN"),
    "XMNB1": ("nmos", 0.5, 1, 1, "vcn", "vcn", "nb1"),
    "XMNB2": ("nmos", 0.5, 1, 1, "nb1", "vcn", "nb2"),
    "XMNB3": ("nmos", 0.5, 1, 1, "nb2", "vcn", "nb3"),
    "XMNB4": ("nmos", 0.5, 1, 1, "nb3", "vcn", "nb4"),
    "XMNB5": ("nmos", 0.5, 1, 1, "nb4", "vcn", "nb5"),
    "XMNB6": ("nmos", 0.5, 1, 1, "nb5", "vcn", "VSS"),
    "XMNBX": ("nmos", 0.5, 0.13, 1, "vcn", "enb", "VSS"),
    "XMNP": ("nmos", 1, 2, 1, "vcp", "nb", "VSS"),
    "XMPP1": ("pmos", 0.5, 1, 1, "vcp", "vcp", "pp1"),
    "XMPP2": ("pmos", 0.5, 1, 1, "pp1", "vcp", "VIN"),
    "XMPPX": ("pmos", 0.5, 0.13, 1, "vcp", "en", "VIN"),
    "XMPAB": ("pmos", 1, 2, 1, "vbn", "ib_cpt", "VIN"),
    "XMDN2": ("nmos", 4, 1, 4, "vbn", "vbn", "q1"),
    "XMDN1": ("nmos", 0.75, 2, 1, "q1", "q1", "VSS"),
    "XMDNX": ("nmos", 0.5, 0.13, 1, "vbn", "enb", "VSS"),
    "XMNAB": ("nmos", 4, 2, 2, "vbp", "nb", "VSS"),
    "XMDP2": ("pmos", 16, 0.3, 4, "vbp", "vbp", "q2"),
    "XMDP1": ("pmos", 6, 0.5, 1, "q2", "q2", "VIN"),
    "XMDPX": ("pmos", 0.5, 0.13, 1, "vbp", "en", "VIN"),
    "XMGN": ("nmos", 1, 0.13, 1, "vgn", "enb", "VSS"),
    "XMGP": ("pmos", 2, 0.13, 1, "vgp", "eg", "VIN"),
    # wake boost and dropout recovery
    "XMFAX": ("pmos", 0.5, 0.13, 1, "fa", "en", "VIN"),
    "XMFBX": ("pmos", 0.5, 0.13, 1, "fb", "en", "VIN"),
    "XMWS": ("pmos", 2, 0.13, 1, "ps", "wk", "VIN"),
    "XMSB0": ("pmos", 16, 1, 4, "pb", "ib_ea", "ps"),
    "XMWT": ("pmos", 0.5, 1, 1, "wk", "ib_ea", "VIN"),
    "XMWR": ("nmos", 0.5, 0.13, 1, "wk", "enb", "VSS"),
    "XMSB1": ("pmos", 0.5, 0.5, 1, "sb", "fb", "pb"),
    "XMSB2": ("nmos", 1, 1, 1, "sb", "sb", "VSS"),
    "XMSB3": ("nmos", 3, 1, 3, "vgn", "sb", "VSS"),
    "XMSBR": ("nmos", 1, 0.13, 1, "sb", "fb", "VSS"),
    "XMSK1": ("pmos", 0.5, 0.5, 1, "vgp", "fb", "pb"),
    "XMSA1": ("pmos", 2, 0.3, 1, "pa", "fa", "sa"),
    "XMSA2": ("nmos", 2, 0.3, 1, "pa", "en", "vgp"),
    "XMGA": ("pmos", 1, 0.13, 1, "gate", "fa", "VIN"),
    # detector supply switched by the cascode-current comparator
    "XMYD": ("nmos", 4, 2, 1, "dy", "y", "VSS"),
    "XMYR": ("pmos", 0.5, 0.3, 1, "dy", "fa", "VIN"),
    "XMYX": ("nmos", 0.5, 0.13, 1, "dy", "enb", "VSS"),
    "XMYP": ("pmos", 0.5, 0.13, 1, "dyn", "dy", "VIN"),
    "XMYN": ("nmos", 0.5, 0.13, 1, "dyn", "dy", "VSS"),
    "XMSS": ("pmos", 2, 0.13, 1, "sa", "dyn", "VIN"),
    "XMSK": ("nmos", 0.5, 0.13, 1, "sa", "dyn", "VSS"),
    "XMSAX": ("nmos", 0.5, 0.13, 1, "pa", "enb", "VSS"),
    # wake kick by charge sharing, and the delayed release of vgp
    "XMKC": ("pmos", 0.5, 0.13, 1, "kv", "en", "VIN"),
    "XMKS": ("nmos", 2, 0.13, 1, "kv", "wkb", "km"),
    "XMKN": ("nmos", 1, 0.13, 1, "km", "en", "vgn"),
    "XMWIP": ("pmos", 0.5, 2, 1, "wkb", "wk", "VIN"),
    "XMWIN": ("nmos", 0.5, 2, 1, "wkb", "wk", "VSS"),
    "XMEDP": ("pmos", 0.5, 0.13, 1, "enbd", "en", "VIN"),
    "XMEDN": ("nmos", 0.5, 10, 1, "enbd", "en", "VSS"),
    "XMEIP": ("pmos", 1, 0.13, 1, "ed", "enbd", "VIN"),
    "XMEIN": ("nmos", 0.5, 0.13, 1, "ed", "enbd", "VSS"),
    "XMEBP": ("pmos", 0.5, 0.13, 1, "edb", "ed", "VIN"),
    "XMEBN": ("nmos", 0.5, 0.13, 1, "edb", "ed", "VSS"),
    "XMEGP": ("pmos", 0.5, 2, 1, "eg", "edb", "VIN"),
    "XMEGN": ("nmos", 0.5, 0.13, 1, "eg", "edb", "VSS"),
    "XMKG1": ("nmos", 0.5, 0.5, 1, "vgp", "en", "kg"),
    "XMKG2": ("nmos", 0.5, 0.5, 1, "kg", "edb", "VSS"),
    "xmib": ("pmos", 1, 2, 1, "ib_cpt", "ib_cpt", "VIN"),
    "xmb1": ("pmos", 3, 2, 3, "n2", "ib_cpt", "VIN"),
    "xm5": ("nmos", 1.5, 2, 2, "n2", "vgn", "VSS"),
    "xm6": ("pmos", 6, 0.13, 1, "gate", "n2", "VIN"),
    "xm7": ("pmos", 8, 0.5, 2, "n8", "vgp", "VIN"),
    "xm8": ("nmos", 1, 0.5, 1, "n8", "n8", "VSS"),
    "xm9": ("nmos", 5, 0.5, 5, "gate", "n8", "VSS"),
    "xms1": ("pmos", 1, 2, 1, "ns", "ib_cpt", "VIN"),
    "xms2": ("nmos", 1, 2, 1, "ns", "ns", "VSS"),
    "xms3": ("nmos", 6, 0.13, 1, "VOUT", "ns", "VSS"),
    "xsd1": ("pmos", 0.5, 0.13, 1, "ib_cpt", "en", "VIN"),
    "xsd2": ("pmos", 0.5, 0.13, 1, "n2", "en", "VIN"),
    "xsd3": ("pmos", 2, 0.13, 1, "gate", "en", "VIN"),
    "xsd4": ("nmos", 0.5, 0.13, 1, "n8", "enb", "VSS"),
    "xsd5": ("nmos", 0.5, 0.13, 1, "ns", "enb", "VSS"),
    # load-following amplifier bias
    "xma1": ("pmos", 0.5, 0.13, 1, "na", "gate", "VIN"),
    "xma2": ("nmos", 3, 0.5, 3, "na", "na", "VSS"),
    "xma3": ("nmos", 1, 0.5, 1, "ib_ea", "na", "VSS"),
    "xrzp": ("rppd", 0.5, 35, 3, "gate", None, "rzm"),
    "xrzh": ("rhigh", 0.5, 18, 1, "rzm", None, "n2"),
    "xmp": ("pmos", 500, 0.13, 100, "VOUT", "gate", "VIN"),
}
# cap_cmim: w, l (um), top plate, bottom plate, units in parallel (MIM.g allows 5625 um2 a unit)
CAPS = {
    "xcout": (134, 134, "VOUT", "VSS", 4),
    "xcm": (50, 50, "VOUT", "vgn", 1),
    "xcvg": (38, 38, "vgn", "VSS", 1),
    "xcg": (17, 17, "VOUT", "gate", 1),
    "xcgp": (25, 25, "vgp", "vgn", 1),
    "xcx": (25, 25, "VOUT", "vgp", 1),
    "xcz": (3.5, 3.5, "n2", "gate", 1),
    # wake kick and wake window
    "xcw": (25, 25, "VOUT", "enb", 1),
    "xcwk": (14, 14, "wk", "VSS", 1),
    "xck": (46, 46, "kv", "VSS", 1),
    "xced": (20, 20, "enbd", "VSS", 1),
}

LABELS = ["VIN", "VSS", "inp", "inn", "VOUT", "ib_ea", "ib_cpt", "en", "enb", "vgn", "vgp", "gate", "sa"]
WIDE = {"VIN": 2.0, "VSS": 1.0, "VOUT": 2.0}

# Input pair: units of a quarter of XM1 (A) and XM2 (B) in common centroid, a dummy at each end
PAIR = "ABBAABBA"
UNIT = {"A": "XM1/4", "B": "XM2/4"}
ROWS = [
    ("nmos", ["dummy", *(UNIT[unit] for unit in PAIR), "dummy", "XMT", "XMNM1", "XMNM2", "XMNC2", "XMNR1", "XMNR2", "XMNR3", "XMNR4", "XMNP", "XMKN", "XMKS"]),
    ("nmos", ["XMNB1", "XMNB2", "XMNB3", "XMNB4", "XMNB5", "XMNB6", "XMNBX", "XMNAB", "XMDN2", "XMDNX", "XMDN1", "xm5",
              "XMFN", "XMGN", "XMNRX", "xm8", "xm9", "xsd4", "xms2", "xsd5", "xms3", "xma2", "xma3",
              "XMSB2", "XMSBR", "XMSB3", "XMSA2", "XMSAX", "XMKG1", "XMKG2"]),
    ("pmos", ["XMPR", "XMPT1", "XMPT2", "XMPN1", "XMPN2", "XMPN3", "XMPN4", "XMPC1", "XMPC2", "XMPB", "XMPAB", "XMPP1", "XMPP2",
              "XMDP2", "XMFP", "XMGP", "XMPRX", "XMPPX", "XMDPX", "XMDP1", "xm7", "xms1", "xmib", "xmb1", "xm6", "xsd1", "xsd2", "xsd3", "xma1",
              "XMFAX", "XMFBX", "XMWS", "XMWT", "XMSB0", "XMSB1", "XMSK1", "XMSA1", "XMGA"]),
    ("pmos", ["xmp", "XMYR", "XMYP", "XMSS", "XMKC", "XMWIP", "XMEDP", "XMEIP", "XMEBP", "XMEGP"]),
    # the detector's comparator and the wake's delays, on top, away from the loop's nets, and Rz,
    # too long for the rows below
    ("nmos", ["XMYD", "XMYX", "XMYN", "XMSK", "XMWR", "XMWIN", "XMEDN", "XMEIN", "XMEBN", "XMEGN", "xrzp", "xrzh"]),
]

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Label4": (50, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

GAP = 0.8           # between devices in a row
SEGMENT_PITCH = 1.5  # between the segments of a resistor
STRIP = 2.18        # tie strip's bottom below the row's active edge
TRACK = 0.3

# Coupling from a swinging net into a high-impedance bias net upsets the class-AB loop in a load step
# (n8 next to nb alone doubled the undershoot), so those two kinds are kept apart and supplies lie between.
# The amplifier's outputs vgn and vgp also keep their distance from the other swinging nets (10 fF from
# n8 to vgn cost 12 mV of undershoot).
SPINES = ["gate", "n2", "n8", "fa", "fb", "y", "z", "tail", "inn", "inp", "vgp", "vgn", "VOUT",
          "VIN", "en", "enb", "VSS"]
SHIELDS = {"VIN", "VSS", "en", "enb"}
OUTPUTS = {"vgn", "vgp"}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if isinstance(value, (int, float)) else value
                                                 for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
    return cell


def via(lower, upper, x, y, pad=0.4):
    """Cuts from metal lower to metal upper at (x, y), with pads on the metals between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        box(f"Via{index + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if index > first:
            box(METALS[index], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def spec_of(name):
    if name == "dummy":
        kind, w, l, ng, *_ = DEVICES["XM1"]
        return kind, w / 4, l, ng // 4, "VSS", "VSS", "VSS"
    base, _, parts = name.partition("/")
    kind, w, l, ng, d, g, s = DEVICES[base]
    parts = int(parts or 1)
    return kind, w / parts, l, ng // parts, d, g, s


def footprint(spec):
    """(width, height of the active, height above it) of a device."""
    kind, w, l, ng, *_ = spec
    if kind in ("rppd", "rhigh"):
        return l + 1.22, (ng - 1) * SEGMENT_PITCH + 0.9, 0.0
    return ng * (l + 0.38) + 0.3, w / ng, 0.54


def draw_device(spec, x, y):
    """Place one device with its active's lower left at (x, y); returns its pins (net, x, y, 'down' or 'up')."""
    kind, w, l, ng, drain, gate, source = spec
    if kind in ("rppd", "rhigh"):
        # Segments turned to lie along the row, stacked, and joined head to head at alternate
        # ends on Metal1, so that an odd count leaves the two ends at opposite sides.
        assert ng % 2 == 1
        left, right = x + 0.33, x + l + 0.89
        for segment in range(ng):
            pcell(kind, x + l + 0.61, y + 0.2 + segment * SEGMENT_PITCH, 90, w=w, l=l, b="0")
        for segment in range(ng - 1):
            xj = right if segment % 2 == 0 else left
            yj = y + 0.45 + segment * SEGMENT_PITCH
            box("Metal1", xj - 0.23, yj - 0.13, xj + 0.23, yj + SEGMENT_PITCH + 0.13)
        top = y + 0.45 + (ng - 1) * SEGMENT_PITCH
        via("Metal1", "Metal2", left, y + 0.45)
        via("Metal1", "Metal2", right, top)
        return [(drain, left, y + 0.6, "down"), (source, right, top + 0.15, "down")]
    pcell(kind, x, y, w=w, l=l, ng=str(ng))
    pitch, height, pins = l + 0.38, w / ng, []

    # source and drain stripes, widened for Via1
    rows = [y + 0.25 + step * 0.5 for step in range(max(1, int((height - 0.2) / 0.5)))] if height >= 0.7 else [y + height / 2]
    for stripe in range(ng + 1):
        xs = x + 0.15 + stripe * pitch
        box("Metal1", xs - 0.13, y, xs + 0.13, y + height)
        for yv in rows:
            via("Metal1", "Metal2", xs, yv)
        pins.append((source if stripe % 2 == 0 else drain, xs, rows[-1] + 0.145, "down"))

    # gate bar above the active, one contact a finger
    left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    middle = (left + right) / 2
    left, right = min(left - 0.1, middle - 0.18), max(right + 0.1, middle + 0.18)
    yb = y + height + 0.36
    box("GatPoly", left, yb - 0.18, right, yb + 0.18)
    box("Metal1", left, yb - 0.14, right, yb + 0.14)
    for finger in range(ng):
        xc = x + 0.34 + finger * pitch + l / 2
        box("Cont", xc - 0.08, yb - 0.08, xc + 0.08, yb + 0.08)
    via("Metal1", "Metal2", middle, yb)
    pins.append((gate, middle, yb - 0.145, "up"))
    return pins


# Rows: x positions first, then the channels between rows set the heights
plans = []
for kind, names in ROWS:
    x, items = 0.0, []
    for name in names:
        spec = spec_of(name)
        width, height, above = footprint(spec)
        items.append((spec, round(x, 2), height, above))
        x += width + GAP
    plans.append((kind, items, x - GAP))


def nets_of(items, direction):
    found = set()
    for spec, *_ in items:
        kind, _, _, _, drain, gate, source = spec
        found |= {gate} if direction == "up" else {drain, source}
    return found - {None}


# Channel c lies under row c: gate tracks of row c-1 at its foot, source and drain tracks of row c above them
def rank(net):
    """0 for a swinging net, 1 for a supply or enable, 2 for a bias net."""
    return 1 if net in SHIELDS else 0 if net in SPINES else 2


def spacing(net, other):
    apart = (net in OUTPUTS) != (other in OUTPUTS) and not {net, other} & (SHIELDS | {"VOUT"})
    return 2.0 if apart or {rank(net), rank(other)} == {0, 2} else 0.6


def order(net):
    return SPINES.index(net) if net in SPINES else len(SPINES)


channels = []
for index in range(len(plans) + 1):
    lower = sorted(nets_of(plans[index - 1][1], "up"), key=lambda net: (rank(net), order(net), net)) if index else []
    upper = sorted(nets_of(plans[index][1], "down"), key=lambda net: (-rank(net), -order(net), net)) if index < len(plans) else []
    channels.append((lower, upper))


def width_of(net):
    return WIDE.get(net, TRACK)


tracks = {}   # (channel, group, net) -> y
y = 0.0
row_base = []
for index, (lower, upper) in enumerate(channels):
    if index:
        kind, items, _ = plans[index - 1]
        y = row_base[-1] + max(height + above for _, _, height, above in items) + 0.5
    previous = None
    for group, nets in (("up", lower), ("down", upper)):
        for net in nets:
            y += width_of(net) / 2 + (spacing(previous, net) if previous else 0)
            tracks[index, group, net] = y
            y += width_of(net) / 2
            previous = net
    y += 0.6
    if index < len(plans):
        row_base.append(y + 0.4 + STRIP)
top_of_rows = y

# Spines on Metal4 to the right of the rows join each net's tracks and capacitors
uses = {}
for (_, _, net) in tracks:
    uses[net] = uses.get(net, 0) + 1
cap_nets = {net for _, _, top_net, bottom_net, _ in CAPS.values() for net in (top_net, bottom_net)}
spined = sorted((net for net in uses if uses[net] > 1 or net in LABELS or net in cap_nets),
                key=order)
x = max(right for *_, right in plans) + 2.0
spine_x, previous = {}, None
for net in spined:
    x += width_of(net) / 2 + (spacing(previous, net) if previous else 0)
    spine_x[net] = x
    x += width_of(net) / 2
    previous = net
spine_span = {net: [] for net in spined}

# Devices, tie strips and wells
pins_by_row = []
for index, (kind, items, right) in enumerate(plans):
    y0, pins = row_base[index], []
    for spec, x0, _, _ in items:
        pins += draw_device(spec, x0, y0)
    tie, net = ("ptap1", "VSS") if kind == "nmos" else ("ntap1", "VIN")
    pcell(tie, -0.6, y0 - STRIP, w=right + 1.2, l=1)
    for pin_net, xs, _, direction in pins:
        if direction == "down" and pin_net == net:
            via("Metal1", "Metal2", xs, y0 - STRIP + 0.5)
    if kind == "pmos":
        tallest = max(height + above for _, _, height, above in items)
        box("NWell", -1.0, y0 - STRIP - 0.4, right + 1.0, y0 + tallest + 0.1)
    pins_by_row.append(pins)

# Straps on Metal2 from each pin to its net's track, tracks on Metal3
reach = {}
for index, pins in enumerate(pins_by_row):
    for net, xs, end, direction in pins:
        channel = index if direction == "down" else index + 1
        yt = tracks[channel, direction, net]
        box("Metal2", xs - 0.13, end, xs + 0.13, yt - 0.15 if direction == "down" else yt + 0.15)
        via("Metal2", "Metal3", xs, yt)
        reach.setdefault((channel, direction, net), []).append(xs)
for key, xs in reach.items():
    net, yt, half = key[2], tracks[key], width_of(key[2]) / 2
    end = spine_x.get(net, max(xs))
    box("Metal3", min(xs) - 0.2, yt - half, max(end, max(xs)) + max(0.2, width_of(net) / 2), yt + half)
    if net in spine_x:
        spine_span[net].append(yt)
        step = 0.5 if width_of(net) >= 1 else 1
        for dx in ([-step, 0, step] if width_of(net) >= 2 else [0]):
            for dy in ([-step, 0, step] if width_of(net) >= 2 else [0]):
                box("Via3", end + dx - 0.095, yt + dy - 0.095, end + dx + 0.095, yt + dy + 0.095)


# Capacitors: xcout's four units cover the transistors, the others sit in a row above them
def mim(x, y, w, l):
    pcell("cmim", x, y, w=w, l=l)


def to_spine(net, x, y):
    """A Metal3 run at y from a via stack on Metal5 at x to the net's spine."""
    assert x + 0.5 < min(spine_x.values()) - 1.0
    via("Metal3", "Metal5", x, y)
    box("Metal3", x - 0.2, y - 0.2, spine_x[net] + 0.2, y + 0.2)
    box("Via3", spine_x[net] - 0.095, y - 0.095, spine_x[net] + 0.095, y + 0.095)
    spine_span[net].append(y)


w, l, top_net, bottom_net, units = CAPS["xcout"]
side, gap = w / 2, 2.0
x0, y0 = -1.0, -1.0
assert units == 4
assert max(spine_x[top_net], spine_x[bottom_net]) < x0 + 2 * side + gap - 1.5
for col in range(2):
    for row in range(2):
        mim(x0 + col * (side + gap), y0 + row * (side + gap), side, l / 2)
array_top, array_right = y0 + 2 * side + gap, x0 + 2 * side + gap
box("Metal5", x0 - 0.6, y0 - 0.6, array_right + 0.6, array_top + 0.6)
box("TopMetal1", x0 + side / 2, y0 + 2, x0 + 1.5 * side + gap, y0 + 6)
box("TopMetal1", x0 + side / 2, array_top - 6, x0 + 1.5 * side + gap, array_top - 2)
box("TopMetal1", x0 + side - 2, y0 + side / 2, x0 + side + gap + 2, y0 + 1.5 * side + gap)
for yv in sorted(spine_span[bottom_net])[::4]:
    via("Metal4", "Metal5", spine_x[bottom_net], yv)
xv = spine_x[top_net]
box("TopMetal1", xv - 1.0, array_top - 3, xv + 1.0, array_top + 2.5)
box("Metal5", xv - 0.5, array_top + 1.3, xv + 0.5, array_top + 2.3)
box("TopVia1", xv - 0.21, array_top + 1.59, xv + 0.21, array_top + 2.01)
via("Metal4", "Metal5", xv, array_top + 1.8)
spine_span[top_net].append(array_top + 1.8)

# a cap that would reach the spines starts a new row; the rows of the kick and the detector's
# comparator reach above xcout, so the caps start above whichever is higher
x = x0
ycap = row_top = max(array_top, top_of_rows) + 4.0
for index, name in enumerate(sorted((name for name in CAPS if name != "xcout"), key=lambda name: CAPS[name][1])):
    w, l, top_net, bottom_net, _ = CAPS[name]
    if x + w + 1.0 > min(spine_x.values()) - 1.0:
        x, ycap = x0, row_top + 3.0
    mim(x, ycap, w, l)
    to_spine(bottom_net, x + 1.5, ycap + 1.0 + 0.8 * index)
    yv = ycap + l + 1.8 + 0.8 * index
    box("TopMetal1", x + 2.0, ycap + l - 3, x + 4.0, yv + 0.63)
    box("Metal5", x + 2.5, yv - 0.5, x + 3.5, yv + 0.5)
    box("TopVia1", x + 2.79, yv - 0.21, x + 3.21, yv + 0.21)
    to_spine(top_net, x + 3.0, yv)
    row_top = max(row_top, yv + 0.63)
    x += w + 3.0

# Spines, with the labels of ports and probed nets
for net, xs in spine_x.items():
    half = width_of(net) / 2
    box("Metal4", xs - half, min(spine_span[net]) - 1.0, xs + half, max(spine_span[net]) + 1.0)
    if net in LABELS:
        ys = sorted(spine_span[net])[0]
        top.shapes(layer["Label4"]).insert(db.DText(net, xs, ys))

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
bbox = top.dbbox()
print(f"core: {bbox.width():.1f} x {bbox.height():.1f} um")
