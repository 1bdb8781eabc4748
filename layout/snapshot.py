#!/usr/bin/env python3
# PNG of a GDS, drawn with the PDK's KLayout layer colours. Run with a Python that has the klayout module.
import sys

import klayout.lay as lay

LAYER_PROPERTIES = '/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp'


def main():
    if len(sys.argv) != 3:
        sys.exit('usage: snapshot.py LAYOUT.gds IMAGE.png')
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], 700, 700)


if __name__ == '__main__':
    main()
