# Render one cell of a GDS file to a small PNG
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

MAX_BYTES = 150_000

# markers and implants that only clutter a picture of the drawing
HIDDEN = {(64, 18), (75, 20), (82, 44), (86, 20), (93, 44), (94, 20), (95, 20), (125, 20),
          (235, 4), (66, 13)}


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("plot_layout: PDK_ROOT is not set, so the kit's layer colours can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        sys.exit(f"plot_layout: no layer properties at {path}")
    return path


def render(gds, png, cell_name, size):
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            sys.exit(f"plot_layout: no cell {cell_name} in {gds}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"plot_layout: {gds} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    view.cellview(index).cell = cell

    view.load_layer_props(str(layer_file()))
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    box = cell.dbbox()
    if box.empty():
        sys.exit(f"plot_layout: cell {cell.name} is empty")
    scale = size / max(box.width(), box.height())
    width, height = max(50, round(box.width() * scale)), max(50, round(box.height() * scale))
    target = box.enlarged(box.width() * 0.02, box.height() * 0.02)

    # Shrink the picture until the file is small enough for the repository.
    while True:
        view.save_image_with_options(str(png), width, height, 0, 1, 0, target, False)
        written = Path(png).stat().st_size
        if written <= MAX_BYTES or max(width, height) <= 300:
            return written, width, height
        width, height = int(width * 0.8), int(height * 0.8)


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG with KLayout.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--size", type=int, default=1000, help="longest side in pixels")
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"plot_layout: no GDS file {args.gds}")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    size, width, height = render(args.gds, args.png, args.cell, args.size)
    print(f"{args.png}: {width} x {height} px, {size / 1000:.0f} kB")
    if size > MAX_BYTES:
        sys.exit(f"plot_layout: {args.png} is still {size} bytes at {width} px")


if __name__ == "__main__":
    main()
