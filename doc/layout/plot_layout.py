"""Layout plot of a drawn block"""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMIT_BYTES = 200_000

# layers shown
# Cuts, implants and markers are hidden, because at block scale their arrays hide the wiring.
SHOWN = {
    f"{layer}.{purpose}"
    for layer in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "TopMetal2")
    for purpose in ("drawing", "text")
}


def layer_properties():
    """The kit's KLayout layer properties."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = pathlib.Path(kit) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"plot_layout: no layer properties at {path}")
    return path


def read_layout(gds, cell):
    """The layout and its cell, or a clear error."""
    if not gds.is_file():
        raise SystemExit(f"plot_layout: no GDS at {gds}; run make layout first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SystemExit(f"plot_layout: {gds} is not a readable GDS ({error})")
    if not layout.has_cell(cell):
        raise SystemExit(f"plot_layout: {gds} has no cell {cell}")
    top = layout.cell(cell)
    if top.bbox().empty():
        raise SystemExit(f"plot_layout: cell {cell} in {gds} is empty")
    return layout, top


def plot(gds, cell, png, width):
    layout, top = read_layout(gds, cell)
    box = top.dbbox()

    # a margin of 2 percent around the cell
    margin = 0.02 * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    height = max(1, round(width * target.height() / target.width()))
    print(f"plotting {cell} from {gds}: {box.width():.2f} x {box.height():.2f} um, {width} x {height} px")

    # view of the cell with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", str(max(box.width(), box.height()) / 40))
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.active_cellview().cell = top
    view.max_hier()

    # hide all but the wiring and device layers
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = properties.name in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, target, False)

    size = png.stat().st_size
    print(f"wrote {png}, {size} bytes")
    if size > LIMIT_BYTES:
        raise SystemExit(f"plot_layout: {png} is {size} bytes, over {LIMIT_BYTES}; plot it smaller")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a drawn block from its GDS.")
    parser.add_argument("cell", help="cell name, such as bobra_detector")
    parser.add_argument("--gds", type=pathlib.Path, help="GDS file (default build/layout/CELL.gds)")
    parser.add_argument("--png", type=pathlib.Path, help="image file (default doc/layout/CELL.png)")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    arguments = parser.parse_args(argv)
    gds = arguments.gds or ROOT / "build" / "layout" / f"{arguments.cell}.gds"
    png = arguments.png or ROOT / "doc" / "layout" / f"{arguments.cell}.png"
    plot(gds, arguments.cell, png, arguments.width)


if __name__ == "__main__":
    sys.exit(main())
