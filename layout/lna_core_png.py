# Core layout picture
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Load the GDS with the default layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()

# Hide implants and markers so the metals read
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (75, 20), (66, 13)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    layer = (props.source_layer, props.source_datatype)
    props.visible = layer in shown
    node.next()

# Write a small PNG
view.save_image(png, 900, 900)
print(f"lna_core_png: wrote {png}")
