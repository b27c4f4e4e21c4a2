# Layout picture for the README
#
# Run as: klayout -zz -r layout/picture.py -rd gds=build/layout/ce_core.gds -rd png=doc/ce_core_layout.png
import os
import pya

layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the drawn core with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layer_file)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# Hide the marker layers that cover the whole cell
for layer in view.each_layer():
    if layer.source_layer in (235, 81):
        layer.visible = False

# Size the picture to the cell's own proportions
box = view.cellview(0).layout().top_cell().dbbox()
width = 1000
height = max(200, min(1400, int(width * box.height() / box.width())))
view.save_image(png, width, height)
print(f"picture: wrote {png}")
