# Layout picture from a GDS
import os
import sys

import klayout.lay as lay

HEIGHT = 1000


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]

    # open the layout with the kit's layer colours
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # frame the layout with a margin for the port names, and size the picture to it
    outline = view.active_cellview().cell.dbbox()
    outline = outline.enlarged(0.08 * outline.width(), 0.02 * outline.height())
    view.zoom_box(outline)
    width = max(200, round(HEIGHT * outline.width() / outline.height()))

    # write the picture
    # The PNG is generated: run this script again after every change of the layout.
    print(f"writing generated picture {png} ({width} x {HEIGHT})")
    view.save_image(png, width, HEIGHT)


if __name__ == "__main__":
    main()
