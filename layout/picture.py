"""Picture of the array_side layout for the documentation."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/gds/array_side.gds")
PNG = Path("doc/array_side.png")

# layer, fill colour, dither pattern, drawn in this order
STYLE = [
    ((64, 20), 0x9fc5e8, 1),
    ((65, 20), 0x38a838, 0),
    ((65, 44), 0x1b6e1b, 0),
    ((66, 20), 0xd02020, 0),
    ((67, 20), 0xb060d0, 1),
    ((68, 20), 0x2050f0, 1),
    ((69, 20), 0xe08020, 1),
    ((70, 20), 0x20b0b0, 2),
    ((89, 44), 0x805020, 3),
    ((71, 20), 0x808080, 5),
]


def render(gds, png, width=1600, height=480):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else GDS
    png = Path(argv[2]) if len(argv) > 2 else PNG
    if not gds.is_file():
        sys.exit(f"no layout at {gds}, run make layout first")
    render(gds, png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
