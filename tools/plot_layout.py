import io
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from PIL import Image

STYLE = [
    ((64, 20), "#d8d0a0", 0.5),
    ((65, 20), "#3cb043", 0.8),
    ((65, 44), "#1d6b24", 0.8),
    ((66, 20), "#d03030", 0.8),
    ((67, 20), "#6a3fb0", 0.35),
    ((68, 20), "#3070d0", 0.35),
    ((69, 20), "#e08020", 0.35),
    ((70, 20), "#20a0a0", 0.45),
    ((89, 44), "#808080", 0.5),
    ((71, 20), "#a05020", 0.3),
]

library = gdstk.read_gds(sys.argv[1])
top = library.top_level()[0]
shapes = {}
for polygon in top.get_polygons():
    shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

figure, axes = plt.subplots(figsize=(6, 6.5), dpi=110)
for key, colour, alpha in STYLE:
    if key in shapes:
        axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha))
(x0, y0), (x1, y1) = top.bounding_box()
axes.set_xlim(x0 - 1, x1 + 1)
axes.set_ylim(y0 - 1, y1 + 1)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(sys.argv[3] if len(sys.argv) > 3 else top.name, fontsize=10)
figure.tight_layout()
# a palette image keeps the committed plot small
buffer = io.BytesIO()
figure.savefig(buffer, format="png")
buffer.seek(0)
Image.open(buffer).convert("RGB").quantize(colors=64).save(sys.argv[2], optimize=True)
