import sys

import klayout.db as db
import klayout.lay as lay

# PICTURE
# One drawn cell as a PNG, every layer in the kit's colours where a .lyp is given.

def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 layout/picture.py CELL.gds OUT.png [LAYERS.lyp]", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[0])
    if len(argv) == 3:
        view.load_layer_props(argv[2])
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[1], 900, 700)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
