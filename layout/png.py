import argparse

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Draw a layout into a small PNG with the kit's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--layers", required=True, help="the kit's KLayout layer properties (.lyp)")
parser.add_argument("--width", type=int, default=900)
arguments = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(arguments.gds, True)
view.load_layer_props(arguments.layers)
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(arguments.width * box.height() / box.width())
view.save_image(arguments.png, arguments.width, height)
