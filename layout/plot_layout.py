# ------------------------------------------------------------------------
# plot_layout.py
# PNG of the OTA core layout
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype: colour, in drawing order (lowest first)
LAYERS = [
    ((64, 20), 0xC8C8FF, "nwell"),
    ((65, 20), 0x30A030, "diff"),
    ((65, 44), 0x80C080, "tap"),
    ((66, 20), 0xD02020, "poly"),
    ((67, 20), 0xA060E0, "li1"),
    ((68, 20), 0x2060FF, "met1"),
    ((68, 13), 0xFFC000, "met1 resistor"),
    ((69, 20), 0xE040E0, "met2"),
    ((70, 20), 0x20C0C0, "met3"),
    ((89, 44), 0xF08000, "capm"),
    ((71, 20), 0x806040, "met4"),
]


def main(argv):
    gds = Path(argv[1] if len(argv) > 1 else "build/gds/cowbird_ota.gds")
    png = Path(argv[2] if len(argv) > 2 else "doc/ota_layout.png")
    if not gds.exists():
        sys.exit(f"{gds} is missing; draw it first (make layout)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer == 64 else 2 if layer < 68 else 9
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in ((68, 5), (69, 5), (71, 5)):  # the pins' labels
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(db.DVector(8.0, 4.0)))  # room for the pins' names
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 760, 900)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
