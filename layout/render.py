import argparse
import os
import sys

try:
    import pya
except ImportError:
    import klayout.lay as pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LAYER_PROPERTIES = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description="a GDS drawn to a PNG in the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600, help="image width in pixels (default 1600)")
    parser.add_argument("--cell", help="cell to draw (default: the top cell)")
    parser.add_argument("--background", default="#ffffff")
    parser.add_argument("--lyp", default=LAYER_PROPERTIES)
    options = parser.parse_args()

    if not os.path.isfile(options.gds):
        raise RuntimeError(f"{options.gds}: no such file")
    if not os.path.isfile(options.lyp):
        raise RuntimeError(f"{options.lyp}: no layer properties")
    if options.width < 16:
        raise RuntimeError(f"width {options.width} px is too small")

    view = pya.LayoutView()
    view.set_config("background-color", options.background)
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(options.gds, True)
    except Exception as error:
        raise RuntimeError(f"cannot read {options.gds}: {error}")
    cellview = view.cellview(index)
    if options.cell:
        cell = cellview.layout().cell(options.cell) if cellview.layout().has_cell(options.cell) else None
        if cell is None:
            raise RuntimeError(f"{options.gds}: no cell {options.cell}")
        cellview.cell = cell
    if cellview.cell is None:
        raise RuntimeError(f"{options.gds}: no top cell")
    view.load_layer_props(options.lyp)
    view.max_hier()

    # A 2 % margin on every side, and the height follows the drawing's aspect
    box = cellview.cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RuntimeError(f"{options.gds}: {cellview.cell.name} is empty")
    box = box.enlarged(0.02 * box.width(), 0.02 * box.height())
    height = max(16, round(options.width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image_with_options(options.png, options.width, height, 0, 0, 0, box, False)
    if not os.path.isfile(options.png) or os.path.getsize(options.png) == 0:
        raise RuntimeError(f"{options.png} was not written")
    print(f"{options.png}: {cellview.cell.name} {box.width():.1f} x {box.height():.1f} um at "
          f"{options.width} x {height} px")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"render: {error}", file=sys.stderr)
        sys.exit(2)
