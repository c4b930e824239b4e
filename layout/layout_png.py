import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def text_chunk(key, value):
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    return struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#000000")
    layout = db.Layout()
    layout.read(gds)

    # the generators' own pin names would hide the block's ports
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for layer in layout.layer_indexes():
                texts = [shape for shape in cell.shapes(layer).each(db.Shapes.STexts)]
                for shape in texts:
                    cell.shapes(layer).erase(shape)
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)

    # say which generator drew the picture, in the file's own text chunks
    data = Path(png).read_bytes()
    end_of_header = 8 + 8 + 13 + 4
    chunks = text_chunk("Title", "angis_tia layout") + text_chunk(
        "Software", f"layout/layout_png.py with KLayout {db.__version__}, from {gds}, drawn by layout/angis_tia.tcl in Magic")
    Path(png).write_bytes(data[:end_of_header] + chunks + data[end_of_header:])


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
