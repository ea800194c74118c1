import argparse
import os
import pathlib

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

parser = argparse.ArgumentParser()
parser.add_argument("gds", help="layout from tile.py")
parser.add_argument("png", help="picture to write")
options = parser.parse_args()

view = lay.LayoutView()
view.load_layout(options.gds)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
pathlib.Path(options.png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(options.png, 420, 1200)
