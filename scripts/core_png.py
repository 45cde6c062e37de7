import os
import sys

import pya

LEAVES = ["jonbuf_bias", "jonbuf_input", "jonbuf_sum", "jonbuf_comp", "jonbuf_out"]
GAP = 20.0  # um between neighbouring blocks
LABEL_LAYER = pya.LayerInfo(1000, 0, "block names")

folder = globals().get("gds_folder", "")
png = globals().get("png", "")
technology = pya.Technology.technology_by_name("sg13g2") if pya.Technology.has_technology("sg13g2") else None
paths = [os.path.join(folder, f"{leaf}.gds") for leaf in LEAVES]
if not folder or not png:
    sys.stderr.write(f"core_png.py: needs -rd gds_folder=FOLDER (got '{folder}') and -rd png=FILE\n")
    sys.exit(1)
if missing := [path for path in paths if not os.path.isfile(path)]:
    sys.stderr.write(f"core_png.py: no GDS at {', '.join(missing)}; run make gds\n")
    sys.exit(1)
if technology is None:
    sys.stderr.write("core_png.py: technology sg13g2 is not loaded; set KLAYOUT_PATH to the kit's klayout folder\n")
    sys.exit(1)

# BLOCKS SIDE BY SIDE
# Each leaf is read into a layout of its own and copied in, so that cells of
# the same name in two leaves stay apart.
core = pya.Layout()
core.dbu = 0.001
top = core.create_cell("jonbuf_core_leaves")
label_layer = core.layer(LABEL_LAYER)
left = 0.0
for leaf, path in zip(LEAVES, paths):
    source = pya.Layout()
    source.read(path)
    if source.dbu != core.dbu:
        sys.stderr.write(f"core_png.py: {path} has a database unit of {source.dbu} um, not {core.dbu}\n")
        sys.exit(1)
    cells = [cell for cell in source.top_cells() if cell.name == leaf]
    if len(cells) != 1:
        sys.stderr.write(f"core_png.py: {path} has no top cell {leaf}\n")
        sys.exit(1)
    copy = core.create_cell(leaf)
    copy.copy_tree(cells[0])
    box = copy.dbbox()
    shift = pya.DVector(left - box.left, -box.bottom)
    top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(shift)))
    name = pya.DText(leaf, pya.DTrans(pya.DVector(left + box.width() / 2, -6.0)))
    name.halign = pya.HAlign.HAlignCenter
    name.valign = pya.VAlign.VAlignTop
    top.shapes(label_layer).insert(name)
    left += box.width() + GAP

# Pin and net labels of the leaves would crowd the picture, so only the block
# names are kept.
for index in core.layer_indexes():
    if index == label_layer:
        continue
    for cell in core.each_cell():
        for shape in list(cell.shapes(index).each(pya.Shapes.STexts)):
            cell.shapes(index).erase(shape)

# PICTURE
view = pya.LayoutView()
view.show_layout(core, False)
view.load_layer_props(technology.eff_layer_properties_file())
label = pya.LayerPropertiesNode()
label.source = f"{LABEL_LAYER.layer}/{LABEL_LAYER.datatype}@1"
label.frame_color = 0x000000
label.fill_color = 0x000000
view.insert_layer(view.end_layers(), label)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_box(top.dbbox().enlarged(8.0, 16.0))

# Keep the image small enough to commit.
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, 600, 400)
print(f"core_png.py: wrote {png} ({os.path.getsize(png) // 1024} kB)")
