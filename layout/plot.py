import subprocess
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL5, MIM, NWELL, POLY_RES, PSD, THICK_OXIDE,  # noqa: E402
                 TOPMETAL1, VIA1)

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["palwell_gm", "palwell_ladder", "palwell_servo", "palwell_bias", "palwell_trim", "palwell_follower",
          "palwell_cap"]
LEAF_GAP = 8.0

# drawn bottom to top: layer, colour, alpha, name
LAYERS = [
    (NWELL, "#d9c7a0", 0.45, "NWell"),
    (THICK_OXIDE, "none", 1.0, "ThickGateOx"),
    (PSD, "#f2a3a3", 0.35, "pSD"),
    (ACTIV, "#3c9a3c", 0.75, "Activ"),
    (GATPOLY, "#c0392b", 0.6, "GatPoly"),
    (POLY_RES, "#e67e22", 0.8, "PolyRes"),
    (METAL1, "#2e5fa8", 0.45, "Metal1"),
    (METAL2, "#8e44ad", 0.35, "Metal2"),
    (CONT, "black", 1.0, "Cont"),
    (VIA1, "#222222", 1.0, "Via1"),
]
# the leaves' plot leaves out contacts and vias, which do not show at its scale, and adds the capacitor plates
LEAF_LAYERS = [entry for entry in LAYERS if entry[0] not in (CONT, VIA1)] + [
    (METAL5, "#7f8c8d", 0.35, "Metal5"),
    (MIM, "#16a085", 0.5, "MIM"),
    (TOPMETAL1, "#f1c40f", 0.25, "TopMetal1"),
]


def source(script="layout/palwell_gm.py"):
    """The drawing script's commit, for the foot of the plot."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD").stdout.strip() or "no commit"
    changed = git("diff", "--quiet", "HEAD", "--", "layout").returncode != 0
    return f"drawn by {script}, {'working tree at ' if changed else ''}{head}"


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


def shapes(axis, cell, layers, offset):
    for (layer, datatype), colour, alpha, name in layers:
        polygons = [polygon.points + offset for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        if not polygons:
            continue
        if colour == "none":
            collection = PolyCollection(polygons, facecolor="none", edgecolor="#b07d00", linewidth=0.4,
                                        linestyle="--")
        else:
            collection = PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=alpha)
        axis.add_collection(collection)


def leaves(png=ROOT / "doc/leaves_layout.png"):
    """Every drawn leaf side by side at one scale, bottoms aligned, with its size and area."""
    figure, axis = plt.subplots(figsize=(11, 3.4), dpi=110)
    x, top = 0.0, 0.0
    for name in LEAVES:
        cell = gdstk.read_gds(str(ROOT / f"build/gds/{name}.gds")).top_level()[0]
        (left, bottom), (right, upper) = cell.bounding_box()
        shapes(axis, cell, LEAF_LAYERS, (x - left, -bottom))
        width, height = right - left, upper - bottom
        axis.annotate(f"{name.removeprefix('palwell_')}\n{width:.0f} x {height:.0f} um\n{width * height:.0f} um2",
                      (x + width / 2, height + 2), fontsize=6.5, ha="center", va="bottom")
        x += width + LEAF_GAP
        top = max(top, height)
    axis.set_xlim(-LEAF_GAP / 2, x - LEAF_GAP / 2)
    axis.set_ylim(-4, top + 34)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title("Palwell's drawn leaves at one scale (palwell_cap is instanced twice)")
    handles = [plt.Rectangle((0, 0), 1, 1, facecolor=colour if colour != "none" else "white",
                             edgecolor="#b07d00" if colour == "none" else "none", alpha=alpha)
               for _, colour, alpha, _ in LEAF_LAYERS]
    axis.legend(handles, [name for *_, name in LEAF_LAYERS], loc="upper left", bbox_to_anchor=(1.0, 1.0),
                fontsize=7, frameon=False)
    figure.text(0.01, 0.01, source("the scripts in layout/"), fontsize=5.5, color="grey", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png)


if __name__ == "__main__":
    if sys.argv[1:] == ["leaves"]:
        leaves()
    else:
        main(*sys.argv[1:])
