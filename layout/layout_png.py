# Layout picture for the documentation
#
# Run with: klayout -zz -r layout/layout_png.py -rd gds=build/rectifier_core.gds -rd png=doc/layout.png

import os

import pya

LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "poly": (66, 20),
    "li": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "capm": (89, 44),
    "met4": (71, 20),
}

# Show only the layers that tell the floorplan apart
print(f"layout_png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
shown = set(LAYERS.values())
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 900, 990)
print(f"layout_png: wrote {png} ({os.path.getsize(png)} bytes)")
