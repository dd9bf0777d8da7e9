# Draws doc/core_layout.png from build/layout/core.gds, with the matched rows framed.
# Run from the project root after `make layout`: klayout -zz -r layout/plot.py
import pya

GDS = "build/layout/core.gds"
PNG = "doc/core_layout.png"
WIDTH = 1600
HEIGHT = 560

# LAYERS
# Solid fills only on diffusion, poly and the MIM plate; metals as outlines keep the PNG small.
DRAWN = [
    ("nwell", 64, 20, 0xb0b0b0, False),
    ("diff", 65, 20, 0xb8e0a8, True),
    ("tap", 65, 44, 0xd8d8a0, True),
    ("poly", 66, 20, 0xf0a0a0, True),
    ("capm", 89, 44, 0x9fd8d8, True),
    ("met1", 68, 20, 0x4060d0, False),
    ("met2", 69, 20, 0xc040c0, False),
    ("met3", 70, 20, 0x20a0b0, False),
    ("met4", 71, 20, 0x806020, False),
]
MARK = (1000, 0)
MARK_COLOUR = 0xff7000


def union(boxes):
    total = pya.Box()
    for box in boxes:
        total += box
    return total


def children(layout, parent, prefix):
    """Boxes, in top-cell units, of the devices in parent's own cell whose cell name starts with prefix."""
    cell = layout.cell(parent.cell_index)
    boxes = []
    for inst in cell.each_inst():
        if layout.cell(inst.cell_index).name.startswith(prefix):
            boxes.append(inst.bbox().transformed(parent.trans))
    return boxes


layout = pya.Layout()
layout.read(GDS)
top = layout.top_cell()
instances = {layout.cell(inst.cell_index).name: inst for inst in top.each_inst()}
wta = instances["wta_pair"]
comparator = instances["comparator"]
dbu = layout.dbu
margin = int(0.6 / dbu)

# MATCHED GROUPS
inputs = sorted(children(layout, wta, "sky130_fd_pr__nfet_01v8_lvt"), key=lambda box: box.left)
middle = len(inputs) // 2
mirrors = children(layout, wta, "sky130_fd_pr__pfet_01v8_lvt")
pair = [box for box in children(layout, comparator, "sky130_fd_pr__nfet_01v8")
        if box.height() * dbu > 4.0]

# the output pair is the top cell's own metal3 between the two subcells
wta_right = wta.bbox().right
comparator_left = comparator.bbox().left
met3 = layout.layer(70, 20)
route = [shape.bbox() for shape in top.shapes(met3).each()
         if shape.bbox().left >= wta_right - margin and shape.bbox().right <= comparator_left + margin]

# labels sit outside the cell, above or below the framed group
marks = [
    (union(inputs), "M_A row", "below"),
    (union(inputs[middle - 1:middle + 1]), "M_F pair", "below"),
    (union(mirrors), "M_B, M_C, M_D", "above"),
    (union(pair), "input pair", "below"),
    (union(route), "y_e, y_o", "above"),
]

mark_layer = layout.layer(*MARK)
text_size = int(2.0 / dbu)
cell_box = top.bbox()
for box, text, where in marks:
    frame = box.enlarged(margin, margin)
    outline = list(pya.Polygon(frame).each_point_hull())
    top.shapes(mark_layer).insert(pya.Path(outline + outline[:2], int(0.5 / dbu)))
    if where == "below":
        y = cell_box.bottom - margin - text_size
    else:
        y = cell_box.top + margin
    label = pya.Text(text, pya.Trans(frame.left + int(1.0 / dbu), y))
    label.size = text_size
    top.shapes(mark_layer).insert(label)
    top.shapes(mark_layer).insert(pya.Box(frame.left, min(y, frame.bottom), frame.left + int(0.4 / dbu),
                                          max(y + text_size // 2, frame.top)))

# VIEW
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("text-lazy-rendering", "false")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "3")
view.set_config("grid-visible", "false")
index = view.show_layout(layout, False)
view.clear_layers()
for name, layer, datatype, colour, filled in DRAWN + [("mark", *MARK, MARK_COLOUR, False)]:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.frame_color = colour
    props.fill_color = colour
    props.dither_pattern = 0 if filled else 1
    props.width = 3 if name == "mark" else 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_box(cell_box.enlarged(int(4 / dbu), int(7 / dbu)).to_dtype(dbu))
view.save_image(PNG, WIDTH, HEIGHT)
