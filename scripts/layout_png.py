"""Layout picture"""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    source, picture = sys.argv[1], sys.argv[2]
    if not os.path.isfile(source):
        sys.exit(f"layout_png: no layout at {source}")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                              "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"layout_png: no layer properties at {properties}")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Write a small picture
    view.save_image(picture, 900, 900)
    print(f"layout_png: wrote {picture}")


if __name__ == "__main__":
    main()
