import os
import sys

import pya

# BLOCKS
# Each block is outlined and named on a spare layer over the devices, Metal1 and the Metal3 tracks.
# name: devices, where the name goes (inside the top or bottom edge, or under the block)
BLOCKS = {
    "switch": (["Msw", "Mdum"], "over"),
    "Ch": (["Ch"], "top"),
    "guard ring": (["hold_ring"], "bottom"),
    "trk inverter": (["Mdn", "Mdp"], "under"),
    "bootstrap": (["Min", "Mcas", "Moff", "Mbot", "Mtn", "Mtp", "Mpgd", "Mpgu", "Mpass", "Mchg", "Cbot", "Cb"], "bottom"),
    "follower and replica": (["Df1", "Mf1", "Mr1", "Mr2", "Mf2", "Df2"], "over"),
    "current sources": (["Dcs1", "Mcs1", "Mcr1", "Mcr2", "Mcs2", "Dcs2"], "under"),
    "bias": (["Mbd", "Mbm", "Mpd", "Mct"], "over"),
    "replica loop": (["M3", "M1", "M2", "M4"], "over"),
    "Cpb": (["Cpb"], "top"),
    "Cc": (["Cc"], "top"),
    "Rpf": (["Rpf"], "over"),
}
SHOWN = {(1, 0), (5, 0), (8, 0), (31, 0), (36, 0), (30, 0)}  # Activ, GatPoly, Metal1, NWell, MIM, Metal3
MARK = (235, 0)
SCALE = 50.0  # um

source, target = sys.argv[1:3]
tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")
layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

# DEVICE OUTLINES
outlines = {}
for inst in top.each_inst():
    outlines[inst.cell.name] = inst.dbbox()
    if inst.cell.name == "hold_ring":
        for child in inst.cell.each_inst():
            outlines[child.cell.name] = child.dbbox().transformed(inst.dcplx_trans)

mark = layout.layer(*MARK)
for name, (devices, where) in BLOCKS.items():
    area = pya.DBox()
    for device in devices:
        area += outlines[device]
    area = area.enlarged(1.0, 1.0)
    corners = [area.p1, pya.DPoint(area.left, area.top), area.p2, pya.DPoint(area.right, area.bottom), area.p1]
    top.shapes(mark).insert(pya.DPath(corners, 0.8))
    y, valign = {"top": (area.top - 1.5, pya.VAlign.VAlignTop), "bottom": (area.bottom + 1.5, pya.VAlign.VAlignBottom),
                 "over": (area.top + 1.5, pya.VAlign.VAlignBottom), "under": (area.bottom - 1.5, pya.VAlign.VAlignTop)}[where]
    text = pya.DText(name, area.left + 1.5, y)
    text.size, text.valign = 5.0, valign
    top.shapes(mark).insert(text)

# VIEW
view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(tech, "sg13g2.lyp"))
for properties in view.each_layer():
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
marker = pya.LayerPropertiesNode()
marker.source = "%d/%d" % MARK
marker.fill_color = marker.frame_color = 0x000000
marker.width = 2
view.insert_layer(view.end_layers(), marker)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "2")
view.set_config("apply-text-trans", "true")
view.set_config("text-color", "#000000")

# scale bar under the lower left corner
bounds = top.dbbox()
ruler = pya.Annotation()
ruler.p1 = pya.DPoint(bounds.left, bounds.bottom - 6.0)
ruler.p2 = pya.DPoint(bounds.left + SCALE, bounds.bottom - 6.0)
ruler.fmt = "%g um" % SCALE
ruler.style = pya.Annotation.StyleRuler
view.insert_annotation(ruler)
view.zoom_box(bounds.enlarged(4.0, 12.0))
view.save_image(target, 1200, 820)
