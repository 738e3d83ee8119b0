#!/usr/bin/env python3
# ==========================================================================
# plot_layout.py: picture of the drawn core from its GDS
# ==========================================================================
"""Draws doc/img/layout_qvco_core.png from build/layout/sqc_qvco_core.gds, or another drawn
cell's picture (python3 layout/plot_layout.py build/layout/sqc_tail_bank.gds
doc/img/layout_tail_bank.png); run make layout first. The title names the commit the drawing
came from (with '+ local changes' when layout/ differs from it). Needs the klayout Python module
(python3 -m pip install klayout) and matplotlib."""
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

GDS = "build/layout/sqc_qvco_core.gds"
PNG = "doc/img/layout_qvco_core.png"
# SKY130 GDS layer/datatype, colour, opacity, drawn bottom to top
LAYERS = [
    ("n-well", (64, 20), "#c8c8c8", 0.35),
    ("diffusion", (65, 20), "#2e9e44", 0.6),
    ("poly", (66, 20), "#d62728", 0.7),
    ("res. poly", (66, 13), "#ff9896", 0.8),
    ("li", (67, 20), "#8c564b", 0.35),
    ("met1", (68, 20), "#1f77b4", 0.35),
    ("met2", (69, 20), "#e377c2", 0.35),
    ("met3", (70, 20), "#17becf", 0.30),
    ("MIM (capm)", (89, 44), "#ff7f0e", 0.45),
    ("met4", (71, 20), "#9467bd", 0.30),
    ("met5", (72, 20), "#bcbd22", 0.40),
]


SIDES = {"sqc_qvco_core": "core I left, core Q right", "sqc_tail_bank": "a side left, b side right",
         "sqc_trim_coarse": "core I left, core Q right; a sides above, b sides below"}


def commit():
    """The short commit of the tree, with '+ local changes' when layout/ differs from it."""
    root = Path(__file__).resolve().parent.parent
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                         capture_output=True, text=True).stdout.strip() or "no commit"
    if subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "layout"], cwd=root).returncode != 0:
        rev += " + local changes"
    return rev


def main(gds=GDS, png=PNG):
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu
    fig, ax = plt.subplots(figsize=(8.0, 7.0), dpi=100)
    handles = []
    for name, (ln, dt), colour, alpha in LAYERS:
        index = layout.find_layer(ln, dt)
        if index is None:
            continue
        # merged, then cut into trapezoids: a ring (a guard ring, two rails joined at their ends)
        # is then drawn as its sides, not as the filled hull of its outline
        region = kdb.Region(top.begin_shapes_rec(index)).merged().decompose_trapezoids_to_region()
        polys = [[(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()] for poly in region.each()]
        if not polys:
            continue
        ax.add_collection(PolyCollection(polys, facecolor=colour, edgecolor=colour,
                                         linewidth=0.2, alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    box = top.dbbox()
    ax.set_xlim(box.left - 1, box.right + 1)
    ax.set_ylim(box.bottom - 1, box.top + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    cell = top.name
    ax.set_title(f"{cell}: {SIDES.get(cell, 'drawn cell')} ({box.width():.0f} x {box.height():.0f} um)\n"
                 f"make layout, commit {commit()}", fontsize=10)
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    fig.tight_layout()
    fig.savefig(png, metadata={"sqc-run": f"make layout; python3 layout/plot_layout.py {gds} {png}, commit {commit()}"})
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
