import os
import sys

# Compiled kit modules go under build/, never into the kit.
sys.pycache_prefix = os.path.abspath("build/pycache")
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# DEVICES
# name: PCell, w, l, fingers, terminals (MOS: d g s b; cmim: top bottom; rppd: a b)
DEVICES = {
    "Mbd":   ("nmosHV", "8u", "1u", 2, "ib ib vss vss"),
    "Mbm":   ("nmosHV", "16u", "1u", 4, "pdiode ib vss vss"),
    "Mpd":   ("pmosHV", "64u", "1u", 8, "pdiode pdiode vdd vdd"),
    "Mct":   ("pmosHV", "16u", "1u", 2, "tail pbias vdd vdd"),
    "Rpf":   ("rppd", "0.5u", "192u", 1, "pdiode pbias"),
    "Cpb":   ("cmim", "52u", "52u", 1, "vdd pbias"),
    "Mcs1":  ("pmosHV", "256u", "1u", 32, "out pbias vdd vdd"),
    "Mcs2":  ("pmosHV", "256u", "1u", 32, "out pbias vdd vdd"),
    "Mcr1":  ("pmosHV", "256u", "1u", 32, "rep pbias vdd vdd"),
    "Mcr2":  ("pmosHV", "256u", "1u", 32, "rep pbias vdd vdd"),
    "Mf1":   ("pmosHV", "144u", "0.5u", 18, "vss hold out out"),
    "Mf2":   ("pmosHV", "144u", "0.5u", 18, "vss hold out out"),
    "Mr1":   ("pmosHV", "144u", "0.5u", 18, "vss vrdc_fb rep rep"),
    "Mr2":   ("pmosHV", "144u", "0.5u", 18, "vss vrdc_fb rep rep"),
    "Msw":   ("nmosHV", "20u", "0.45u", 4, "hold gate vo vss"),
    "Mdum":  ("nmosHV", "22u", "0.45u", 2, "hold dgate hold vss"),
    "Mdp":   ("pmosHV", "2u", "0.4u", 1, "dgate trk vboot vdd"),
    "Mdn":   ("nmosHV", "1u", "0.45u", 1, "dgate trk vss vss"),
    "Ch":    ("cmim", "36.5u", "36.5u", 1, "hold vss"),
    "Cb":    ("cmim", "26u", "26u", 1, "top bot"),
    "Mchg":  ("pmosHV", "4u", "0.4u", 1, "vboot gate top top"),
    "Mpass": ("pmosHV", "8u", "0.4u", 2, "gate pgate top top"),
    "Min":   ("nmosHV", "8u", "0.45u", 2, "bot gate vo vss"),
    "Mbot":  ("nmosHV", "8u", "0.45u", 2, "bot trk_n vss vss"),
    "Moff":  ("nmosHV", "8u", "0.45u", 2, "off trk_n vss vss"),
    "Mcas":  ("nmosHV", "16u", "0.45u", 4, "gate vboot off vss"),
    "Mpgu":  ("pmosHV", "2u", "0.4u", 1, "pgate trk_boot vboot vdd"),
    "Mpgd":  ("nmosHV", "2u", "0.45u", 1, "pgate trk_boot bot vss"),
    "Mtp":   ("pmosHV", "4u", "0.4u", 2, "trk_boot trk_n vboot vdd"),
    "Mtn":   ("nmosHV", "2u", "0.45u", 1, "trk_boot trk_n vss vss"),
    "Cbot":  ("cmim", "10u", "10u", 1, "bot vss"),
    "M1":    ("pmosHV", "40u", "2u", 4, "mir vped tail tail"),
    "M2":    ("pmosHV", "40u", "2u", 4, "vrdc rep tail tail"),
    "M3":    ("nmosHV", "8u", "4u", 1, "mir mir vss vss"),
    "M4":    ("nmosHV", "8u", "4u", 1, "vrdc mir vss vss"),
    "Cc":    ("cmim", "18u", "18u", 1, "vrdc vss"),
}

# PLACEMENT
# Rows from the bottom. The follower, the replica and their sources form one common-centroid group.
ROWS = [
    ["Rpf"],
    ["Mbd", "Mbm", "Mpd", "Mct", "Cpb", "M3", "M1", "M2", "M4", "Cc"],
    ["Mcs1", "Mcr1", "Mcr2", "Mcs2"],
    ["Mf1", "Mr1", "Mr2", "Mf2"],
    ["Mdn", "Mdp", "Ch", "Mdum", "Msw", "Min", "Mcas", "Moff", "Mbot", "Mtn", "Mtp", "Mpgd", "Mpgu", "Mpass", "Mchg",
     "Cbot", "Cb"],
]
PORTS = "vo trk trk_n vboot vped vrdc vrdc_fb out ib vdd vss".split()

GAP = 3.0       # between device outlines
TRACK = 0.4     # Metal3 track width
PITCH = 1.0     # Metal3 track and Metal4 trunk pitch
STUB = 0.3      # Metal2 stub width
# The hold node keeps a free track on either side of its own, so that the switch gate and the clocks
# couple as little as possible into Ch.
SPACED = {"hold"}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("nt_th")
LAYERS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0)}


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, name, trans=pya.DCplxTrans()):
    region = pya.Region(cell.begin_shapes_rec(layer(name)))
    boxes = (polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each())
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


def via(x, y, bottom, top_layer):
    pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 1, "vn_rows": 1}, x, y)


def label(net, name, area):
    top.shapes(layer(name, 2)).insert(area)
    top.shapes(layer(name, 25)).insert(pya.DText(net, area.center().x, area.center().y))


# DRAWING
# Each drawing function takes the lower left corner of the device's outline and returns the outline's
# size and the pins as (net, x, y) where a Metal2 stub can start.

def mos(name, x, y):
    kind, w, l, fingers, nets = DEVICES[name]
    drain, gate, source, bulk = nets.split()
    finger = float(w[:-1]) / fingers
    pmos = kind == "pmosHV"
    body_tied = bulk == source
    left = 2.6 if not body_tied else 1.6
    ax, ay = x + left, y + 3.0
    cell, _ = pcell(kind, {"w": w, "l": l, "ng": str(fingers)}, ax, ay)
    strips = [b.center().x + ax for b in shapes_of(cell, "Metal1") if b.height() > finger * 0.9]
    polys = [b for b in shapes_of(cell, "GatPoly") if b.height() > finger]
    sources, drains = strips[0::2], strips[1::2]
    pins = []

    # gate bar
    gx = strips[-1] + 0.75
    box("GatPoly", polys[0].left + ax, ay + finger + 0.18, polys[-1].right + ax, ay + finger + 0.58)
    for poly in polys:
        via(poly.center().x + ax, ay + finger + 0.38, "GatPoly", "Metal1")
    box("Metal1", polys[0].left + ax, ay + finger + 0.23, gx + 0.2, ay + finger + 0.53)
    via(gx, ay + finger + 0.38, "Metal1", "Metal2")
    pins.append((gate, gx, ay + finger + 0.38))

    # drain strap
    dy = ay + finger - 0.35
    for sx in drains:
        via(sx, dy, "Metal1", "Metal2")
    box("Metal2", drains[0] - 0.145, dy - 0.15, drains[-1] + 0.145, dy + 0.15)
    pins.append((drain, drains[-1], dy))

    # source strap, on the tap itself where the body is the source
    sx0 = strips[0] - 0.8
    tap_x = strips[0] - (1.1 if body_tied else 2.0)
    tap_y = ay - (2.0 if body_tied else 2.4)
    pcell("ntap1" if pmos else "ptap1", {"w": "%.2fu" % (strips[-1] + 0.3 - tap_x), "l": "1u"}, tap_x, tap_y)
    if pmos:
        box("NWell", tap_x - 0.24, tap_y - 0.24, strips[-1] + 0.9, ay + finger + 0.62)
    if body_tied:
        bar = (ay - 1.5, ay - 1.2)
    else:
        bar = (ay - 0.9, ay - 0.6)
        box("Metal1", sx0 - 0.15, bar[0], sources[-1] + 0.08, bar[1])
        via(strips[0] - 1.6, tap_y + 0.5, "Metal1", "Metal2")
        pins.append((bulk, strips[0] - 1.6, tap_y + 0.5))
    for sx in sources:
        box("Metal1", sx - 0.08, bar[0], sx + 0.08, ay + 0.1)
    via(sx0, sum(bar) / 2, "Metal1", "Metal2")
    pins.append((source, sx0, sum(bar) / 2))
    return gx + 0.9 - x, finger + 4.0, pins


def cap(name, x, y):
    _, w, l, _, nets = DEVICES[name]
    plate, bottom = nets.split()
    size = float(w[:-1])
    cx, cy = x + 0.6, y + 0.6
    pcell("cmim", {"w": w, "l": l}, cx, cy)
    pins = [(bottom, cx + 1.0, cy + size + 0.3), (plate, cx + size - 2.0, cy + size + 3.0)]
    via(*pins[0][1:], "Metal2", "Metal5")
    box("TopMetal1", cx + size - 3.0, cy + size - 2.0, cx + size - 1.0, cy + size + 4.0)
    via(*pins[1][1:], "Metal2", "TopMetal1")

    # A lone via stack's Metal3 and Metal4 are under the minimum area, so both get pads.
    for _, px, py in pins:
        for metal in ("Metal3", "Metal4"):
            box(metal, px - 0.3, py - 0.3, px + 0.3, py + 0.3)
    return size + 1.2, size + 5.0, pins


def resistor(name, x, y):
    _, w, l, _, nets = DEVICES[name]
    length = float(l[:-1])
    cell, trans = pcell("rppd", {"w": w, "l": l, "b": "0"}, x + length + 1.0, y + 1.0, 90)
    ends = shapes_of(cell, "Metal1", trans)
    pins = []
    for net, end in zip(nets.split(), sorted(ends, key=lambda b: b.left)):
        via(end.center().x, end.center().y, "Metal1", "Metal2")
        pins.append((net, end.center().x, end.center().y))
    return length + 2.0, 2.5, pins


DRAW = {"nmosHV": mos, "pmosHV": mos, "cmim": cap, "rppd": resistor}

# ROWS AND CHANNELS
# Every pin has a Metal2 stub up into the channel above its row, where each net has one Metal3 track.
# A net in several channels joins its tracks on its own Metal4 trunk at the left.
y = 0.0
tracks = {}
for row in ROWS:
    x = 0.0
    height = 0.0
    pins = []
    for name in row:
        width, tall, device_pins = DRAW[DEVICES[name][0]](name, x, y)
        x += width + GAP
        height = max(height, tall)
        pins += device_pins
    base = y + height + 1.0
    index = 0
    for net in dict.fromkeys(net for net, _, _ in pins):
        index += 1 if net in SPACED and index else 0
        track_y = base + index * PITCH
        xs = [px for n, px, _ in pins if n == net]
        tracks.setdefault(net, []).append([min(xs), max(max(xs), min(xs) + 2.0), track_y])
        for px, py in ((px, py) for n, px, py in pins if n == net):
            box("Metal2", px - STUB / 2, py - 0.1, px + STUB / 2, track_y + 0.15)
            via(px, track_y, "Metal2", "Metal3")
        index += 2 if net in SPACED else 1
    y = base + index * PITCH + 0.5

trunk_x = -2.0
for net, segments in tracks.items():
    if len(segments) > 1:
        trunk_x -= PITCH if net in SPACED else 0
        for segment in segments:
            segment[0] = trunk_x
            via(trunk_x, segment[2], "Metal3", "Metal4")
        box("Metal4", trunk_x - 0.2, segments[0][2] - 0.2, trunk_x + 0.2, segments[-1][2] + 0.2)
        trunk_x -= 2 * PITCH if net in SPACED else PITCH
    for x1, x2, track_y in segments:
        box("Metal3", x1 - 0.3, track_y - TRACK / 2, x2 + 0.3, track_y + TRACK / 2)

# PORT LABELS
# Every port is labelled on its lowest track, vss on a substrate tap.
for net in PORTS:
    if net != "vss":
        x1, _, track_y = tracks[net][0]
        label(net, "Metal3", pya.DBox(x1 - 0.3, track_y - TRACK / 2, x1 + 0.7, track_y + TRACK / 2))
tap = next(inst for inst in top.each_inst() if inst.cell.name.startswith("ptap1"))
label("vss", "Metal1", shapes_of(tap.cell, "Metal1", tap.dcplx_trans)[0])

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/nt_th.gds")
