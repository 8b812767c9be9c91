"""Renders a block's GDS to a small PNG for the documents."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.load_layout(source, True)
view.load_layer_props(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
view.max_hier()
view.zoom_fit()
view.save_image(target, 900, 720)
