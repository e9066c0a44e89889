# Sneld layout plots

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

CELLS = [("build/layout/sneld_core.gds", "doc/core_layout.png", (5, 4.3)),
         ("build/layout/sneld_bias.gds", "doc/bias_layout.png", (8, 3.0)),
         ("build/layout/sneld_drawn.gds", "doc/sneld_layout.png", (7, 5.8))]
COLORS = {
    (1, 0): "#2e8b57", (5, 0): "#d03030", (31, 0): "#a0a0ff", (128, 0): "#ff8000",
    (8, 0): "#3060d0", (10, 0): "#9050c0", (30, 0): "#20a0a0", (50, 0): "#c08020",
    (67, 0): "#808080", (36, 0): "#603030", (126, 0): "#e0a0a0", (134, 0): "#d0c040",
}

# Draw the main layers of each flattened top cell
for gds, png, size in CELLS:
    top = gdstk.read_gds(gds).top_level()[0]
    figure, axes = plt.subplots(figsize=size, dpi=110)
    for (layer, datatype), color in COLORS.items():
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolor=color,
                                           edgecolor="none", alpha=0.35))
    (left, bottom), (right, upper) = top.bounding_box()
    axes.set_xlim(left - 2, right + 2)
    axes.set_ylim(bottom - 2, upper + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot: wrote {png}")
