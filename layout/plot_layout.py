import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator_core_layout.png"
window = [float(v) for v in sys.argv[3].split(",")] if len(sys.argv) > 3 else None

# layer, colour, opacity, from the bottom up
LAYERS = [
    ((31, 0), "#b0b0ff", 0.35), ((1, 0), "#20a020", 0.8), ((14, 0), "#e0a0e0", 0.25),
    ((5, 0), "#d02020", 0.8), ((8, 0), "#2040ff", 0.45), ((10, 0), "#c0a000", 0.45),
    ((30, 0), "#00b0b0", 0.5), ((50, 0), "#a060ff", 0.4), ((67, 0), "#808080", 0.3),
    ((36, 0), "#ff8040", 0.25), ((126, 0), "#804000", 0.3),
]

cell = gdstk.read_gds(source).top_level()[0]
(x0, y0), (x1, y1) = cell.bounding_box()
if window:
    x0, y0, x1, y1 = window
figure, axes = plt.subplots(figsize=(9, 1.2 + 9 * (y1 - y0) / (x1 - x0)), dpi=110)
for (layer, datatype), colour, alpha in LAYERS:
    polygons = cell.get_polygons(layer=layer, datatype=datatype)
    if polygons:
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
for label in cell.labels:
    axes.text(*label.origin, label.text, fontsize=4, rotation=90, va="bottom", ha="center")
axes.set_xlim(x0 - 2, x1 + 2)
axes.set_ylim(y0 - 2, y1 + 2)
axes.set_aspect("equal")
axes.set_xlabel("um")
axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
figure.tight_layout()
figure.savefig(target)
