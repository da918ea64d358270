import os
import struct
import zlib

import gdstk
import numpy as np

GDS = "build/gds/quivra_sampler.gds"
PNG = "doc/plots/sampler_layout.png"
WIDTH = 1800

# drawn from the bottom up, each layer blended over those below
COLOURS = [
    ((64, 18), (200, 200, 255), 0.5),
    ((64, 20), (140, 140, 255), 0.5),
    ((65, 20), (0, 180, 0), 0.8),
    ((65, 44), (0, 120, 0), 0.8),
    ((66, 20), (220, 0, 0), 0.8),
    ((67, 20), (170, 110, 230), 0.5),
    ((68, 20), (60, 60, 230), 0.5),
    ((69, 20), (220, 0, 220), 0.6),
    ((70, 20), (0, 170, 170), 0.5),
    ((89, 44), (240, 160, 0), 0.5),
    ((71, 20), (120, 120, 0), 0.5),
]


def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)


cell = gdstk.read_gds(GDS).top_level()[0]
(left, bottom), (right, top) = cell.bounding_box()
scale = (WIDTH - 20) / (right - left)
height = int((top - bottom) * scale) + 20
image = np.full((height, WIDTH, 3), 255.0)

for (layer, datatype), colour, alpha in COLOURS:
    mask = np.zeros((height, WIDTH), dtype=bool)
    for polygon in cell.get_polygons(layer=layer, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        c0, c1 = int((x0 - left) * scale) + 10, int(np.ceil((x1 - left) * scale)) + 10
        r0, r1 = height - 10 - int(np.ceil((y1 - bottom) * scale)), height - 10 - int((y0 - bottom) * scale)
        mask[r0:max(r1, r0 + 1), c0:max(c1, c0 + 1)] = True
    image[mask] = (1 - alpha) * image[mask] + alpha * np.array(colour)

rows = b"".join(b"\0" + row.tobytes() for row in image.astype(np.uint8))
header = struct.pack(">IIBBBBB", WIDTH, height, 8, 2, 0, 0, 0)
text = b"Software\0layout/plot.py from " + GDS.encode()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
with open(PNG, "wb") as handle:
    handle.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"tEXt", text)
                 + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b""))
print(f"wrote {PNG}")
