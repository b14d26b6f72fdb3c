import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawn bottom to top: (layer, datatype), colour, alpha, name
LAYERS = [
    ((31, 0), "#d9c7a0", 0.45, "NWell"),
    ((44, 0), "none", 1.0, "ThickGateOx"),
    ((14, 0), "#f2a3a3", 0.35, "pSD"),
    ((1, 0), "#3c9a3c", 0.75, "Activ"),
    ((5, 0), "#c0392b", 0.6, "GatPoly"),
    ((8, 0), "#2e5fa8", 0.45, "Metal1"),
    ((10, 0), "#8e44ad", 0.35, "Metal2"),
    ((6, 0), "black", 1.0, "Cont"),
    ((19, 0), "#222222", 1.0, "Via1"),
]


def main(gds=ROOT / "build/gds/palwell_gm.gds", png=ROOT / "doc/palwell_gm_layout.png"):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    figure, axis = plt.subplots(figsize=(9, 5.6), dpi=110)
    for (layer, datatype), colour, alpha, name in LAYERS:
        polygons = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        if not polygons:
            continue
        if colour == "none":
            shapes = PolyCollection(polygons, facecolor="none", edgecolor="#b07d00", linewidth=0.6,
                                    linestyle="--", label=name)
        else:
            shapes = PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=alpha, label=name)
        axis.add_collection(shapes)

    for text in cell.get_labels():
        axis.annotate(text.text, text.origin, fontsize=6, color="black", ha="left", va="center",
                      xytext=(2, 0), textcoords="offset points")

    (left, bottom), (right, top) = cell.bounding_box()
    axis.set_xlim(left - 0.5, right + 4)
    axis.set_ylim(bottom - 0.5, top + 0.5)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"palwell_gm, {right - left:.1f} um x {top - bottom:.1f} um")
    axis.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
