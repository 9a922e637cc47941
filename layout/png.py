# ----------------------------------------------------------------------------------------------
# png.py -- small PNG of a GDS file's top cell
# ----------------------------------------------------------------------------------------------
import sys

import klayout.lay as lay

# ---- drawing ---------------------------------------------------------------------------------
WIDTH = 900           # pixels, long side
OVERSAMPLE = 1
BACKGROUND = 0xFFFFFF

# layer (GDS layer, datatype), fill colour, dither pattern; drawn bottom to top
LAYERS = [
    ((64, 20), 0xC8E6C9, 1, "nwell"),
    ((65, 20), 0x43A047, 0, "diff"),
    ((65, 44), 0x9CCC65, 0, "tap"),
    ((66, 20), 0xE53935, 0, "poly"),
    ((67, 20), 0x8D6E63, 5, "li1"),
    ((68, 20), 0x1E88E5, 5, "met1"),
    ((69, 20), 0xAB47BC, 5, "met2"),
    ((70, 20), 0x26A69A, 5, "met3"),
    ((89, 44), 0x6D4C41, 9, "capm"),
    ((71, 20), 0xFB8C00, 5, "met4"),
    ((72, 20), 0xF9A825, 13, "met5"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#%06x" % BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "2")
    idx = view.load_layout(gds, True)
    view.max_hier()
    ly = view.cellview(idx).layout()
    view.clear_layers()
    for (layer, dt), colour, dither, name in LAYERS:
        props = lay.LayerProperties()
        props.source = "%d/%d@%d" % (layer, dt, idx + 1)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = False
        props.width = 2 if name == "met5" else 1
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = ly.top_cell().dbbox()
    scale = WIDTH / max(box.width(), box.height())
    w = int(box.width() * scale) + 20
    h = int(box.height() * scale) + 20
    view.save_image_with_options(png, w, h, 0, OVERSAMPLE, 0.0, box.enlarged(1.0, 1.0), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
