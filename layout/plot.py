# Picture of the core layout for the documentation

import os
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "core.gds"), "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(os.path.join(ROOT, "doc", "core_layout.png"), 1600, 420)
