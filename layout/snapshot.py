# klayout -zz -r layout/snapshot.py -rd gds=LAYOUT.gds -rd png=LAYOUT.png
import os

import klayout.db as db
import klayout.lay as lay

layer_properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
