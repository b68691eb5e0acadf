"""Render the top cell of a GDS file to a PNG picture for the datasheet.

    /opt/eda/bin/python3 layout/png.py build/layout/NAME.gds doc/layout/NAME.png
"""

import os
import sys
from pathlib import Path

WIDTH = 800
MAX_HEIGHT = 1200

# plain colours by GDS layer for a kit with no layer properties
PALETTE = {
    (64, 20): 0x9ec5ff,  # nwell
    (65, 20): 0x3ca03c,  # diffusion
    (65, 44): 0x1e7a1e,  # tap
    (66, 20): 0xd04040,  # poly
    (66, 13): 0xff8080,  # poly resistor id
    (66, 44): 0x404040,  # licon
    (67, 20): 0xb070e0,  # li
    (68, 20): 0x4060ff,  # met1
    (69, 20): 0xe040e0,  # met2
    (70, 20): 0x20c0c0,  # met3
    (71, 20): 0xe0a020,  # met4
    (72, 20): 0x808080,  # met5
    (89, 44): 0xff4000,  # mim capacitor
}
OTHER = 0xc0c0c0


def fail(message):
    sys.exit(f"png.py: error: {message}")


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return path if path.is_file() else None


def render(gds, png):
    import klayout.db as db
    import klayout.lay as lay

    if not gds.is_file():
        fail(f"no GDS file at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"top cell {top.name} of {gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.active_cellview().cell = top
    properties = layer_properties()
    if properties:
        view.load_layer_props(str(properties))
        view.add_missing_layers()
    else:
        for info in layout.layer_infos():
            node = lay.LayerPropertiesNode()
            node.source = f"{info.layer}/{info.datatype}@{index + 1}"
            colour = PALETTE.get((info.layer, info.datatype), OTHER)
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 5
            view.insert_layer(view.end_layers(), node)
    view.max_hier()

    height = min(MAX_HEIGHT, max(100, round(WIDTH * box.height() / box.width())))
    margin = 0.03 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    if not png.is_file() or png.stat().st_size == 0:
        fail(f"no picture written to {png}")
    print(f"{png}: {top.name}, {box.width():.2f} x {box.height():.2f} um, {png.stat().st_size // 1024} kB")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds PICTURE.png")
    try:
        import klayout.lay  # noqa: F401
    except ImportError:
        fail("this Python has no klayout module (use /opt/eda/bin/python3)")
    render(Path(argv[1]), Path(argv[2]))


if __name__ == "__main__":
    main(sys.argv)
