import os

import pya

gds = os.environ.get("INT1_GDS", "build/gds/int1.gds")
png = os.environ.get("INT1_PNG", "doc/int1_layout.png")
layers = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 600, 820)
print(f"{png} from {gds}")
