"""Layout snapshot."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a GDS cell into a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=800)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"snapshot: {args.gds}: no such file", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    # Draw every level flat, with the kit's colours where they exist
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"snapshot: {args.gds} drawn into {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
