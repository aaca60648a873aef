#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# png.py  Picture of a drawn cell for the datasheet
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')


def main():
    if len(sys.argv) != 3:
        sys.exit('usage: png.py CELL.gds OUT.png')
    gds, out = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f'error: {gds} is missing')
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, 'libs.tech/klayout/tech/sg13g2.lyp'))
    # device annotations and the grid only clutter a picture of this size
    view.set_config('text-visible', 'false')
    view.set_config('grid-visible', 'false')
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1000, 560)


if __name__ == '__main__':
    main()
