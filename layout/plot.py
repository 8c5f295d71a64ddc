import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom first: name, colour, opacity
LAYERS = {
    (64, 18): ("dnwell", "#8c6bb1", 0.15),
    (64, 20): ("nwell", "#9ecae1", 0.25),
    (65, 20): ("diff", "#41ab5d", 0.6),
    (65, 44): ("tap", "#74c476", 0.6),
    (66, 20): ("poly", "#e31a1c", 0.6),
    (67, 20): ("li1", "#6a51a3", 0.35),
    (68, 20): ("met1", "#2171b5", 0.35),
    (69, 20): ("met2", "#d94801", 0.35),
    (70, 20): ("met3", "#238b45", 0.3),
    (89, 44): ("capm", "#fdae6b", 0.4),
    (71, 20): ("met4", "#cb181d", 0.35),
    (72, 20): ("met5", "#525252", 0.35),
}


def main(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(8, 8), dpi=110)
    for (layer, datatype), (name, colour, alpha) in LAYERS.items():
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                               edgecolors="none", alpha=alpha, label=name))
    for text in top.labels:
        axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
