import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import numpy as np

# LAYERS DRAWN, BOTTOM FIRST
# (layer, datatype), colour, opacity, outline only
SHOWN = [
    ((64, 20), (120, 150, 210), 0.35, False),   # nwell
    ((75, 20), (150, 150, 150), 1.0, True),     # hvi
    ((65, 20), (60, 170, 80), 0.8, False),      # diff
    ((65, 44), (140, 200, 60), 0.8, False),     # tap
    ((66, 20), (220, 60, 40), 0.7, False),      # poly
    ((86, 20), (190, 120, 255), 1.0, True),     # rpm
    ((68, 20), (50, 100, 255), 0.35, False),    # met1
    ((69, 20), (240, 140, 20), 0.35, False),    # met2
    ((70, 20), (0, 170, 170), 0.3, False),      # met3
    ((89, 44), (255, 50, 160), 1.0, True),      # capm
    ((71, 20), (130, 50, 200), 0.25, False),    # met4
]
WIDTH_PX = 900

source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds")
target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/pa_core_layout.png")

layout = db.Layout()
layout.read(str(source))
cell = layout.top_cell()
frame = cell.bbox().enlarged(2000, 2000)
scale = WIDTH_PX / frame.width()
height_px = int(frame.height() * scale) + 1
image = np.full((height_px, WIDTH_PX, 3), 255.0)


def pixels(box):
    x0 = int((box.left - frame.left) * scale)
    x1 = max(x0 + 1, int((box.right - frame.left) * scale))
    y0 = int((frame.top - box.top) * scale)
    y1 = max(y0 + 1, int((frame.top - box.bottom) * scale))
    return x0, x1, y0, y1


for (number, datatype), colour, opacity, outline in SHOWN:
    mask = np.zeros((height_px, WIDTH_PX), bool)
    region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    for polygon in region.each():
        for box in db.Region(polygon).decompose_trapezoids_to_region().each():
            x0, x1, y0, y1 = pixels(box.bbox())
            mask[y0:y1, x0:x1] = True
    if outline:
        inner = mask.copy()
        inner[1:-1, 1:-1] = mask[:-2, 1:-1] & mask[2:, 1:-1] & mask[1:-1, :-2] & mask[1:-1, 2:]
        mask &= ~inner
    image[mask] = (1 - opacity) * image[mask] + opacity * np.array(colour)

# port labels as small black squares
for number in (67, 68, 69, 70, 71):
    for shape in cell.shapes(layout.layer(number, 5)).each():
        if shape.is_text():
            x = int((shape.text.x - frame.left) * scale)
            y = int((frame.top - shape.text.y) * scale)
            image[max(0, y - 3):y + 4, max(0, x - 3):x + 4] = 0


def png(pixels_rgb):
    rows = b"".join(b"\x00" + row.tobytes() for row in pixels_rgb.astype(np.uint8))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

    header = struct.pack(">IIBBBBB", pixels_rgb.shape[1], pixels_rgb.shape[0], 8, 2, 0, 0, 0)
    return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b"")


target.write_bytes(png(image))
print(f"wrote {target}, {WIDTH_PX} x {height_px} px, {target.stat().st_size // 1024} kB")
