import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 780)


if __name__ == "__main__":
    main()
