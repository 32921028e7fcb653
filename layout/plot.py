import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer and datatype, colour, KLayout stipple (0 solid); the metals are hatched over the devices
LAYERS = [
    ((64, 20), 0xd8d8ff, 0, "nwell"),
    ((65, 20), 0x30c030, 0, "diff"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((89, 44), 0xc0a080, 0, "capm"),
    ((67, 20), 0x9a60c0, 5, "li1"),
    ((68, 20), 0x3070ff, 5, "met1"),
    ((69, 20), 0xff60ff, 9, "met2"),
    ((70, 20), 0x30b0b0, 9, "met3"),
    ((71, 20), 0xe0a030, 13, "met4"),
]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{args.gds}: no top cell")
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
