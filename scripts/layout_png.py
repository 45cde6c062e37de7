import os
import sys

import pya

gds = globals().get("gds", "")
png = globals().get("png", "")
technology = pya.Technology.technology_by_name("sg13g2") if pya.Technology.has_technology("sg13g2") else None
if not os.path.isfile(gds) or not png:
    sys.stderr.write(f"layout_png.py: needs -rd gds=FILE (got '{gds}') and -rd png=FILE\n")
    sys.exit(1)
if technology is None:
    sys.stderr.write("layout_png.py: technology sg13g2 is not loaded; set KLAYOUT_PATH to the kit's klayout folder\n")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(technology.eff_layer_properties_file())
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Keep the image small enough to commit.
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, 600, 900)
print(f"layout_png.py: wrote {png} ({os.path.getsize(png) // 1024} kB)")
