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
# Dummies have every terminal on one net, so LVS drops them.
DEVICES = {
    "Mbd":   ("nmosHV", "8u", "1u", 2, "ib ib vss vss"),
    "Mbm":   ("nmosHV", "16u", "1u", 4, "pdiode ib vss vss"),
    "Mpd":   ("pmosHV", "64u", "1u", 8, "pdiode pdiode vdd vdd"),
    "Mct":   ("pmosHV", "16u", "1u", 2, "tail pbias vdd vdd"),
    "Rpf":   ("rppd", "0.5u", "192u", 1, "pdiode pbias"),
    "Cpb":   ("cmim", "52u", "52u", 1, "vdd pbias"),
    "Dcs1":  ("pmosHV", "16u", "1u", 2, "vdd vdd vdd vdd"),
    "Mcs1":  ("pmosHV", "256u", "1u", 32, "out pbias vdd vdd"),
    "Mcs2":  ("pmosHV", "256u", "1u", 32, "out pbias vdd vdd"),
    "Mcr1":  ("pmosHV", "256u", "1u", 32, "rep pbias vdd vdd"),
    "Mcr2":  ("pmosHV", "256u", "1u", 32, "rep pbias vdd vdd"),
    "Dcs2":  ("pmosHV", "16u", "1u", 2, "vdd vdd vdd vdd"),
    "Df1":   ("pmosHV", "16u", "0.5u", 2, "out out out out"),
    "Mf1":   ("pmosHV", "144u", "0.5u", 18, "vss hold out out"),
    "Mf2":   ("pmosHV", "144u", "0.5u", 18, "vss hold out out"),
    "Mr1":   ("pmosHV", "144u", "0.5u", 18, "vss vrdc_fb rep rep"),
    "Mr2":   ("pmosHV", "144u", "0.5u", 18, "vss vrdc_fb rep rep"),
    "Df2":   ("pmosHV", "16u", "0.5u", 2, "out out out out"),
    "Msw":   ("nmosHV", "20u", "0.45u", 4, "hold gate vo vss"),
    "Mdum":  ("nmosHV", "22u", "0.45u", 4, "hold dgate hold vss"),
    "Mdp":   ("pmosHV", "2u", "0.4u", 1, "dgate trk vboot vdd"),
    "Mdn":   ("nmosHV", "1u", "0.45u", 1, "dgate trk vss vss"),
    "Ch":    ("cmim", "36.5u", "36.5u", 1, "hold vss_ring"),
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
# Rows from the bottom: devices, whether the row is mirrored, and its first device's lower left x
# ("axis" centres the row on the matched group). The sources and the followers share one vertical
# axis, each pair A B B A with dummies at the ends, and the follower sources face the current source
# drains across one channel. The hold row is mirrored so that the switch, the dummy, Ch and the
# bootstrap's gate pins all face the follower gates.
RING = ("Ch", "Mdum", "Msw")
ROWS = [
    (["Rpf"], False, 0.0),
    (["Mbd", "Mbm", "Mpd", "Mct", "Cpb", "M3", "M1", "M2", "M4", "Cc"], False, 0.0),
    (["Dcs1", "Mcs1", "Mcr1", "Mcr2", "Mcs2", "Dcs2"], False, "axis"),
    (["Df1", "Mf1", "Mr1", "Mr2", "Mf2", "Df2"], False, "axis"),
    ([RING, "Mdn", "Mdp", "Min", "Mcas", "Moff", "Mbot", "Mtn", "Mtp", "Mpgd", "Mpgu", "Mpass", "Mchg", "Cbot", "Cb"],
     True, "axis"),
]
PORTS = "vo trk trk_n vboot vped vrdc vrdc_fb out ib vdd vss".split()

GAP = 3.0       # between device outlines
TRACK = 0.4     # Metal3 track width
PITCH = 1.0     # Metal3 track and Metal4 trunk pitch
STUB = 0.3      # Metal2 stub width
# Wide tracks and stubs where the 1.6 mA of the follower and the replica flows.
WIDTH = {"vdd": 3.0, "vss": 3.0, "out": 2.0, "rep": 2.0, "vss_ring": 1.0}
WIDE_STUB = 1.2
# Ch's bottom plate and the guard ring return on their own tracks to the vss trunk, apart from the
# follower current, and the same tracks shield the hold track on both sides.
SAME = {"vss_ring": "vss"}
SHIELDED = "hold"
# Tracks in this order at the foot of a channel, so that hold sits right above the follower drains and
# no stub from below meets one from above.
FIRST = ["vrdc_fb", "vss", "vss_ring", "pbias", "rep", "out"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("nt_th")
LAYERS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0)}


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(parent, name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1, rotation, False, x, y)
    parent.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, name, trans=pya.DCplxTrans()):
    region = pya.Region(cell.begin_shapes_rec(layer(name)))
    boxes = (polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each())
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


def cuts(size):
    return max(1, int((size - 0.29) / 0.41) + 1)


def via(cell, x, y, bottom, top_layer, width=0.3, height=0.3):
    pcell(cell, "via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": cuts(width),
                              "vn_rows": cuts(height)}, x, y)


def label(net, name, area):
    top.shapes(layer(name, 2)).insert(area)
    top.shapes(layer(name, 25)).insert(pya.DText(net, area.center().x, area.center().y))


def width_of(net):
    return WIDTH.get(net, TRACK)


def stub_of(net):
    return WIDE_STUB if net in WIDTH or net == SHIELDED else STUB


# DRAWING
# Each device is drawn in its own cell with the outline's lower left at the origin. A drawing function
# returns the outline's size and the pins as (net, x, y, side), side +1 for a stub up and -1 down.

def mos(cell, name):
    kind, w, l, fingers, nets = DEVICES[name]
    drain, gate, source, bulk = nets.split()
    dummy = len(set(nets.split())) == 1
    finger = float(w[:-1]) / fingers
    pmos = kind == "pmosHV"
    body_tied = bulk == source
    left = 2.6 if not body_tied else 1.6
    ax, ay = left, 3.0
    device, _ = pcell(cell, kind, {"w": w, "l": l, "ng": str(fingers)}, ax, ay)
    strips = [b.center().x + ax for b in shapes_of(device, "Metal1") if b.height() > finger * 0.9]
    polys = [b for b in shapes_of(device, "GatPoly") if b.height() > finger]
    sources, drains = strips[0::2], strips[1::2]
    pins = []

    # gate bar
    gx = strips[-1] + 0.75
    gy = ay + finger + 0.38
    box(cell, "GatPoly", polys[0].left + ax, gy - 0.2, polys[-1].right + ax, gy + 0.2)
    for poly in polys:
        via(cell, poly.center().x + ax, gy, "GatPoly", "Metal1")
    box(cell, "Metal1", polys[0].left + ax, gy - 0.15, gx + 0.2, gy + 0.15)

    # source bar, on the tap itself where the body is the source
    tap_x = strips[0] - (1.1 if body_tied else 2.0)
    tap_y = ay - (2.0 if body_tied else 2.4)
    pcell(cell, "ntap1" if pmos else "ptap1", {"w": "%.2fu" % (strips[-1] + 0.3 - tap_x), "l": "1u"}, tap_x, tap_y)
    if pmos:
        box(cell, "NWell", tap_x - 0.24, tap_y - 0.24, strips[-1] + 0.9, ay + finger + 0.62)
    bar = (ay - 1.5, ay - 1.2) if body_tied else (ay - 0.9, ay - 0.6)
    box(cell, "Metal1", strips[0] - 0.95, bar[0], sources[-1] + 0.08, bar[1])
    for sx in strips if dummy else sources:
        box(cell, "Metal1", sx - 0.08, bar[0], sx + 0.08, ay + 0.1)
    middle = (sources[0] + sources[-1]) / 2
    if dummy:
        # gate tied down to the bar beside the last strip
        box(cell, "Metal1", strips[-1], bar[0], gx + 0.2, bar[1])
        box(cell, "Metal1", gx - 0.15, bar[0], gx + 0.2, gy + 0.15)
        via(cell, middle, sum(bar) / 2, "Metal1", "Metal2", WIDE_STUB)
        return gx + 0.9, finger + 4.0, [(source, middle, sum(bar) / 2, -1)]

    via(cell, gx, gy, "Metal1", "Metal2", 0.7)
    pins.append((gate, gx, gy, 1))

    # drain strap, two cuts a strip where the fingers allow, and its pin away from the gate pin
    rows = 2 if finger >= 4 else 1
    dy = ay + finger - 0.15 - 0.2 * rows
    for sx in drains:
        via(cell, sx, dy, "Metal1", "Metal2", 0.3, 0.3 + 0.41 * (rows - 1))
    box(cell, "Metal2", min(drains[0], sources[0]) - 0.145, dy - 0.2 * rows - 0.05, drains[-1] + 0.145,
        dy + 0.2 * rows + 0.05)
    pins.append((drain, min(drains[0], sources[0]), dy, 1))
    if source == drain:
        # XMdum's source bar joins its drain strap on the left, so that hold leaves it by one stub
        box(cell, "Metal2", strips[0] - 0.95, sum(bar) / 2 - 0.15, strips[0] - 0.65, dy)
        box(cell, "Metal2", strips[0] - 0.95, dy - 0.2 * rows - 0.05, strips[0], dy + 0.2 * rows + 0.05)
        via(cell, strips[0] - 0.8, sum(bar) / 2, "Metal1", "Metal2")
        via(cell, strips[0] - 1.6, tap_y + 0.5, "Metal1", "Metal2")
        return gx + 0.9, finger + 4.0, pins + [(bulk, strips[0] - 1.6, tap_y + 0.5, -1)]

    size = WIDE_STUB if source in WIDTH else 0.3
    if body_tied:
        via(cell, middle, ay - 1.5, "Metal1", "Metal2", size, 0.7)
        pins.append((source, middle, ay - 1.5, -1))
    else:
        via(cell, middle, sum(bar) / 2, "Metal1", "Metal2", size)
        pins.append((source, middle, sum(bar) / 2, -1))
        via(cell, strips[0] - 1.6, tap_y + 0.5, "Metal1", "Metal2")
        pins.append((bulk, strips[0] - 1.6, tap_y + 0.5, -1))
    return gx + 0.9, finger + 4.0, pins


def cap(cell, name):
    _, w, l, _, nets = DEVICES[name]
    plate, bottom = nets.split()
    size = float(w[:-1])
    cx, cy = 0.6, 0.6
    pcell(cell, "cmim", {"w": w, "l": l}, cx, cy)
    pins = [(bottom, cx + 1.5, cy + size + 0.3, 1), (plate, cx + size - 2.0, cy + size + 3.0, 1)]
    pcell(cell, "via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 3, "vn_rows": 2}, *pins[0][1:3])
    box(cell, "TopMetal1", cx + size - 3.2, cy + size - 2.0, cx + size - 0.8, cy + size + 4.2)
    pcell(cell, "via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 3, "vn_rows": 3,
                              "vt1_columns": 2, "vt1_rows": 2}, *pins[1][1:3])
    return size + 1.2, size + 5.4, pins


def resistor(cell, name):
    _, w, l, _, nets = DEVICES[name]
    length = float(l[:-1])
    device, trans = pcell(cell, "rppd", {"w": w, "l": l, "b": "0"}, length + 1.0, 1.0, 90)
    ends = shapes_of(device, "Metal1", trans)
    pins = []
    for net, end in zip(nets.split(), sorted(ends, key=lambda b: b.left)):
        via(cell, end.center().x, end.center().y, "Metal1", "Metal2")
        pins.append((net, end.center().x, end.center().y, 1))
    return length + 2.0, 2.5, pins


DRAW = {"nmosHV": mos, "pmosHV": mos, "cmim": cap, "rppd": resistor}


def draw(name):
    cell = layout.create_cell(name)
    width, height, pins = DRAW[DEVICES[name][0]](cell, name)
    return cell, width, height, pins


# GUARD RING
# A ptap ring around the switch, its dummy and Ch keeps the bootstrap's substrate noise off the hold
# node. Its four taps stop short of each other, so that no two overlap, and Metal1 closes the corners.
# Ch's bottom plate lands on the ring, and both return on their own track.
def ring(names):
    cell = layout.create_cell("hold_ring")
    parts = [draw(name) for name in names]
    width = sum(part[1] for part in parts) + GAP * (len(parts) - 1) + 7.0
    height = max(part[2] for part in parts) + 6.0
    x, pins = 3.5, []
    for part, part_width, part_height, part_pins in parts:
        py = height - 3.5 - part_height
        cell.insert(pya.DCellInstArray(part.cell_index(), pya.DTrans(x, py)))
        pins += [(net, x + px, py + y0, side) for net, px, y0, side in part_pins]
        x += part_width + GAP
    for x1, y1, x2, y2 in [(0, 0, width, 1), (0, height - 1, width, height), (0, 1.4, 1, height - 1.4),
                           (width - 1, 1.4, width, height - 1.4)]:
        pcell(cell, "ptap1", {"w": "%.2fu" % (x2 - x1), "l": "%.2fu" % (y2 - y1)}, x1, y1)
    for x1 in (0.16, width - 0.84):
        box(cell, "Metal1", x1, 0.5, x1 + 0.68, height - 0.5)

    # Ch's bottom plate straight up onto the ring
    net, bx, by, _ = next(pin for pin in pins if pin[0] == "vss_ring")
    box(cell, "Metal2", bx - 0.6, by, bx + 0.6, height - 0.5)
    via(cell, bx, height - 0.5, "Metal1", "Metal2", 1.2, 0.7)
    return cell, width, height, [pin for pin in pins if pin[0] != net] + [(net, bx, height - 0.5, 1)]


# ROWS AND CHANNELS
# Every pin has a Metal2 stub into the channel beside it, up from drains, gates and plates, down from
# sources and taps. Each net has one Metal3 track in a channel, and a net in several channels joins
# its tracks on its own Metal4 trunk at the left. vdd and vss have trunks at both sides.
rows = []
for names, mirrored, start in ROWS:
    parts = [ring(name) if isinstance(name, tuple) else draw(name) for name in names]
    span = sum(part[1] for part in parts) + GAP * (len(parts) - 1)
    rows.append((parts, mirrored, start, span))
axis = rows[2][3] / 2


def place(row, y, insert=True):
    parts, mirrored, start, span = row
    if start == "axis":
        start = axis - (parts[0][1] if parts[0][0].name == "hold_ring" else span) / 2
    height = max(part[2] for part in parts)
    x, pins = start, []
    for cell, width, _, part_pins in parts:
        trans = pya.DTrans(pya.DTrans.M0, x, y + height) if mirrored else pya.DTrans(x, y)
        if insert:
            top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        for net, px, py, side in part_pins:
            point = trans * pya.DPoint(px, py)
            pins.append((net, point.x, point.y, -side if mirrored else side))
        x += width + GAP
    return height, pins


def order(nets):
    nets = list(dict.fromkeys(nets))
    front = [net for net in FIRST if net in nets and net != "vss_ring"]
    rest = [net for net in nets if net not in FIRST and net != SHIELDED]
    if SHIELDED in nets:
        front += ["vss_ring", SHIELDED, "vss_ring"]
    elif "vss_ring" in nets:
        front.append("vss_ring")
    return front + rest


tracks = {}
y, below, stubs, placed = 0.0, [], [], []
for index in range(len(rows) + 1):
    upward = [pin for pin in below if pin[3] > 0]
    above = rows[index] if index < len(rows) else None
    _, probe = place(above, 0.0, False) if above else (0.0, [])
    nets = order([pin[0] for pin in upward] + [pin[0] for pin in probe if pin[3] < 0])
    track_y, positions = y + 1.0, []
    for net in nets:
        positions.append((net, track_y + width_of(net) / 2))
        track_y += width_of(net) + PITCH - TRACK
    y = track_y + 0.5
    height, pins = place(above, y) if above else (0.0, [])
    active = upward + [pin for pin in pins if pin[3] < 0]
    last = dict(positions)
    for net, track in positions:
        lanes = tracks.setdefault(net, [])
        if track != last[net]:
            lanes.append([None, None, track])   # a shield only
            continue
        xs = [pin[1] for pin in active if pin[0] == net]
        lanes.append([min(xs), max(max(xs), min(xs) + 2.0), track])
        for _, px, py, _ in (pin for pin in active if pin[0] == net):
            stub = stub_of(net)
            box(top, "Metal2", px - stub / 2, py, px + stub / 2, track)
            via(top, px, track, "Metal2", "Metal3", stub, min(width_of(net), 1.2))
            stubs.append((net, pya.DBox(px - stub / 2, min(py, track), px + stub / 2, max(py, track))))
    y += height
    below = pins
    placed.append(pins)

# Stubs from the rows on either side of a channel must not meet.
for i, (net, area) in enumerate(stubs):
    for other, other_area in stubs[i + 1:]:
        if net != other and area.enlarged(0.2, 0.2).overlaps(other_area):
            print("stubs of %s and %s meet at %s and %s" % (net, other, area, other_area))

# shields span the hold track
hold = tracks[SHIELDED][0]
for lane in tracks["vss_ring"]:
    if lane[0] is None:
        lane[0], lane[1] = hold[0] - 3.0, hold[1] + 3.0

# TRUNKS
bounds = top.dbbox()
left, right = bounds.left - 2.0, bounds.right + 2.0
sides = {}
for net in ["vss", "vdd"] + [net for net in tracks if net not in ("vss", "vdd", "vss_ring")]:
    half = width_of(net) / 2
    if net in ("vss", "vdd"):
        sides[net] = [left - half, right + half]
        right += 2 * half + PITCH
    elif len(tracks[net]) > 1:
        sides[net] = [left - half]
    else:
        continue
    left -= 2 * half + PITCH
for net, lanes in tracks.items():
    trunk = sides.get(SAME.get(net, net), [])
    half = width_of(net) / 2
    for lane in lanes:
        for tx in trunk:
            lane[0], lane[1] = min(lane[0], tx), max(lane[1], tx)
            via(top, tx, lane[2], "Metal3", "Metal4", 2 * half, 2 * half)
        box(top, "Metal3", lane[0] - 0.3, lane[2] - half, lane[1] + 0.3, lane[2] + half)
for net, trunk in sides.items():
    ys = [lane[2] for lane in tracks[net] + (tracks["vss_ring"] if net == "vss" else [])]
    half = width_of(net) / 2
    for tx in trunk:
        box(top, "Metal4", tx - half, min(ys) - half, tx + half, max(ys) + half)

# SOURCE STRAP
# TopMetal1 over the vdd track under the current sources ties their source stubs together, so that
# the track's drop is the same for both halves of each pair.
sources = [pin for pin in placed[2] if pin[0] == "vdd"]
rail = max(lane[2] for lane in tracks["vdd"] if lane[2] < min(pin[2] for pin in sources))
box(top, "TopMetal1", sources[0][1] - 2.0, rail - 1.5, sources[-1][1] + 2.0, rail + 8.0)
for _, px, _, _ in sources:
    via(top, px, rail, "Metal3", "TopMetal1", 1.2, 2.4)

# SUBSTRATE TRUNK
# vss is labelled on a tap strip under its left trunk.
tx = sides["vss"][0]
low = min(lane[2] for lane in tracks["vss"])
pcell(top, "ptap1", {"w": "2u", "l": "6u"}, tx - 1.0, low - 8.0)
box(top, "Metal1", tx - 0.8, low - 2.5, tx + 0.8, low)
via(top, tx, low, "Metal1", "Metal3", 1.5, 1.5)

# PORT LABELS
for net in PORTS:
    if net != "vss":
        x1, _, track_y = tracks[net][0]
        half = width_of(net) / 2
        label(net, "Metal3", pya.DBox(x1 - 0.3, track_y - half, x1 + 0.7, track_y + half))
label("vss", "Metal1", pya.DBox(tx - 0.8, low - 7.8, tx + 0.8, low - 2.2))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/nt_th.gds")
