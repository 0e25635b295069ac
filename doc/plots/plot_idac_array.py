# DAC array layout picture

import os

SOURCE = os.environ.get("IDAC_GDS", "build/gds/idac_array.gds")
OUTPUT = os.environ.get("IDAC_PNG", "doc/plots/idac_array.png")
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# load the array with the kit's colours
view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# render the picture
view.save_image(OUTPUT, 800, 620)
print(f"plot_idac_array: wrote {OUTPUT} from {SOURCE}")
