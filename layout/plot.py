import subprocess
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

from kit import ACTIV, CONT, GATPOLY, METAL1, METAL2, NWELL, PSD, THICK_OXIDE, VIA1  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawn bottom to top: layer, colour, alpha, name
LAYERS = [
    (NWELL, "#d9c7a0", 0.45, "NWell"),
    (THICK_OXIDE, "none", 1.0, "ThickGateOx"),
    (PSD, "#f2a3a3", 0.35, "pSD"),
    (ACTIV, "#3c9a3c", 0.75, "Activ"),
    (GATPOLY, "#c0392b", 0.6, "GatPoly"),
    (METAL1, "#2e5fa8", 0.45, "Metal1"),
    (METAL2, "#8e44ad", 0.35, "Metal2"),
    (CONT, "black", 1.0, "Cont"),
    (VIA1, "#222222", 1.0, "Via1"),
]


def source():
    """The drawing script's commit, for the foot of the plot."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD").stdout.strip() or "no commit"
    changed = git("diff", "--quiet", "HEAD", "--", "layout").returncode != 0
    return f"drawn by layout/palwell_gm.py, {'working tree at ' if changed else ''}{head}"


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
    figure.text(0.01, 0.01, source(), fontsize=5.5, color="grey", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
