# ------------------------------------------------------------------------------
# layout_png.py    picture of the integrator layout for the documents
# ------------------------------------------------------------------------------

# Writes doc/fc_integrator1_layout.png from build/layout/fc_integrator1.gds:
#   klayout -zz -r layout/layout_png.py

import klayout.db as db
import klayout.lay as lay

GDS     = "build/layout/fc_integrator1.gds"
PNG     = "doc/fc_integrator1_layout.png"
COMMAND = "klayout -zz -r layout/layout_png.py"

LONG_SIDE = 1400     # px
MARGIN    = 0.015    # of the long side, each edge
SCALE_BAR = 50.0     # um
FONT_SIZE = 3        # KLayout's bitmap font, about 13 px a character
LINE      = 24       # px between caption lines

# layer, colour, drawn from the bottom up
LAYERS = [
    ((31, 0),  0xc8e6c8),   # NWell
    ((1, 0),   0x2e8b57),   # Activ
    ((5, 0),   0xd04040),   # GatPoly
    ((8, 0),   0x4060ff),   # Metal1
    ((10, 0),  0xa0a0ff),   # Metal2
    ((30, 0),  0x9060c0),   # Metal3
    ((50, 0),  0xe0a000),   # Metal4
    ((67, 0),  0x808080),   # Metal5
    ((36, 0),  0x604020),   # MIM
    ((126, 0), 0xc09060),   # TopMetal1
    ((134, 0), 0xff8060),   # TopMetal2
]

# Outlines and names go on these layers of the view's copy of the layout
# only, never into the GDS.
OUTLINE = (1000, 0)
NAMES   = (1001, 0)
INK     = 0x202020


# ==============================================================================
# Regions from the hierarchy
# ==============================================================================

# KLayout ends a script quietly and with status 0 on SystemExit, so
# failures raise an ordinary exception instead.
class PictureError(Exception):
    pass


def child(cell, name):
    for inst in cell.each_inst():
        if inst.cell.name == name:
            return inst
    raise PictureError(f"layout_png: no instance of {name} in {cell.name}")


def instance_boxes(cell, trans, prefixes):
    boxes = []
    for inst in cell.each_inst():
        if inst.cell.name.startswith(prefixes):
            boxes.append(inst.cell.dbbox().transformed(trans * inst.dcplx_trans))
    return boxes


def union(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def capacitor_regions(layout, sc_inst):
    """Unit array, its dummy ring and the small CMFB capacitors, from the MIM instances of fc_sc1."""
    sc_trans = sc_inst.dcplx_trans
    mim = layout.find_layer(36, 0)
    if mim is None:
        raise PictureError("layout_png: no MIM layer 36/0")
    caps = []
    for inst in sc_inst.cell.each_inst():
        if not db.Region(inst.cell.begin_shapes_rec(mim)).is_empty():
            caps.append(inst.cell.dbbox().transformed(sc_trans * inst.dcplx_trans))
    if not caps:
        raise PictureError("layout_png: no MIM capacitors in fc_sc1")
    unit_width = max(box.width() for box in caps)
    units = [box for box in caps if box.width() > 0.9 * unit_width]
    small = [box for box in caps if box.width() <= 0.9 * unit_width]
    array = union(units)
    inner = union([box for box in units
                   if box.left > array.left and box.right < array.right
                   and box.bottom > array.bottom and box.top < array.top])
    return array, inner, union(small)


# ==============================================================================
# View
# ==============================================================================

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", f"#{INK:06x}")
view.set_config("default-font-size", str(FONT_SIZE))
view.set_config("ruler-color", f"#{INK:06x}")
index = view.load_layout(GDS, True)
layout = view.cellview(index).layout()
top = layout.top_cell()
cell_box = top.dbbox()

ota = child(top, "fc_ota1")
sc = child(top, "fc_sc1")
ota_box = ota.dbbox()
sc_box = sc.dbbox()
array_box, inner_box, small_box = capacitor_regions(layout, sc)
switch_box = union(instance_boxes(sc.cell, sc.dcplx_trans, ("nmos", "pmos")))
if switch_box.empty():
    raise PictureError("layout_png: no switch devices in fc_sc1")

margin = MARGIN * max(cell_box.width(), cell_box.height())
view_box = cell_box.enlarged(margin, margin)
if view_box.width() >= view_box.height():
    width, height = LONG_SIDE, round(LONG_SIDE * view_box.height() / view_box.width())
else:
    width, height = round(LONG_SIDE * view_box.width() / view_box.height()), LONG_SIDE
pixel = view_box.width() / width

# ==============================================================================
# Outlines and names
# ==============================================================================

for layer, datatype in (OUTLINE, NAMES):
    if layout.find_layer(layer, datatype) is not None:
        raise PictureError(f"layout_png: {layer}/{datatype} is already used in {GDS}")
outlines = top.shapes(layout.layer(*OUTLINE))
names = top.shapes(layout.layer(*NAMES))


def name(text, x, y, align=db.HAlign.HAlignLeft):
    label = db.DText(text, db.DTrans(x, y))
    label.halign = align
    label.valign = db.VAlign.VAlignCenter
    names.insert(label)


for box in (ota_box, array_box, inner_box, switch_box, small_box):
    outlines.insert(box.enlarged(1.0, 1.0))

# Everything right of fc_sc1 and above fc_ota1 is empty, so the names sit there.
gap = 8 * pixel
name("capacitor array", array_box.right + gap, array_box.center().y)
name("dummy ring", array_box.right + gap, (array_box.top + inner_box.top) / 2)
name("CMFB capacitors", small_box.left, small_box.top + LINE * pixel)
name("switch rows", switch_box.right + gap, switch_box.center().y)
name("OTA1 (fc_ota1)", sc_box.right + gap, ota_box.top + LINE * pixel)

# caption and scale bar, top right
right = cell_box.right
line = cell_box.top - LINE * pixel
name("fc_integrator1, drawn layout", right, line, db.HAlign.HAlignRight)
line -= LINE * pixel
name(f"{cell_box.width():.1f} \u00d7 {cell_box.height():.1f} \u00b5m", right, line, db.HAlign.HAlignRight)
line -= LINE * pixel
name(f"generated by {COMMAND}", right, line, db.HAlign.HAlignRight)

line -= 3 * LINE * pixel
bar = lay.Annotation()
bar.p1 = db.DPoint(right - SCALE_BAR, line)
bar.p2 = db.DPoint(right, line)
bar.style = lay.Annotation.StyleRuler
bar.fmt = f"{SCALE_BAR:g} \u00b5m"
bar.main_position = lay.Annotation.PositionCenter
view.insert_annotation(bar)

# ==============================================================================
# Layers and image
# ==============================================================================

view.clear_layers()
for (layer, datatype), colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = False
    view.insert_layer(view.end_layers(), node)

# Outlines are hollow. The names' own frame colour is the background's,
# because KLayout marks every text origin with a dot in that colour.
for (layer, datatype), frame in ((OUTLINE, INK), (NAMES, 0xffffff)):
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = frame
    node.frame_color = frame
    node.dither_pattern = 1
    node.width = 2
    node.transparent = False
    view.insert_layer(view.end_layers(), node)

view.max_hier()
view.zoom_box(view_box)
view.save_image_with_options(PNG, width, height, 0, 0, 0, view_box, False)
print(f"layout_png: {PNG} {width} x {height} px, cell {cell_box.width():.2f} x {cell_box.height():.2f} um")
