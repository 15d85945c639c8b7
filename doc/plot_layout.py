"""Nagmira layout plot."""

import os
import sys

import klayout.lay as lay

WIDTH = 260
HEIGHT = 2000


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (source, properties):
        if not os.path.isfile(path):
            print(f"error: {path} is missing", file=sys.stderr)
            return 1

    # Show every level of the hierarchy with the kit's layer colours
    print(f"plotting {source}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    view.save_image(target, WIDTH, HEIGHT)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
