import os

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "kasplen.gds")
PNG = os.path.join(ROOT, "doc", "img", "layout.png")

# LAYERS
# GDS layer, colour and opacity, drawn from the bottom up. Cuts are left out to keep the image small.
LAYERS = [
    ("NWell", (31, 0), "#e8d9a0", 0.5),
    ("Activ", (1, 0), "#3a9a3a", 0.6),
    ("GatPoly", (5, 0), "#d03030", 0.7),
    ("resistor", (128, 0), "#8a4a1a", 0.9),
    ("Metal1", (8, 0), "#3060d0", 0.45),
    ("Metal2", (10, 0), "#c040c0", 0.4),
    ("Metal3", (30, 0), "#20a0a0", 0.45),
    ("Metal4", (50, 0), "#e08020", 0.6),
    ("Metal5", (67, 0), "#909090", 0.35),
    ("MIM", (36, 0), "#606060", 0.3),
    ("TopMetal1", (126, 0), "#b0a040", 0.3),
]
LABELS = [(8, 25), (30, 25)]

layout = db.Layout()
layout.read(GDS)
cell = layout.top_cell()
figure, axes = plt.subplots(figsize=(8, 4.6), dpi=100)
handles = []
for name, (number, datatype), colour, alpha in LAYERS:
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()] for polygon in region.each()]
    axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
    handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))

ports = []
for number, datatype in LABELS:
    index = layout.find_layer(number, datatype)
    for shape in cell.begin_shapes_rec(index) if index is not None else []:
        if shape.shape().is_text():
            point = shape.trans() * shape.shape().text.trans.disp
            ports.append((shape.shape().text.string, point.x * layout.dbu, point.y * layout.dbu))

box = cell.dbbox()
axes.set_xlim(box.left - 2, box.right + 2)
axes.set_ylim(box.bottom - 2, box.top + 2)

# Port labels that would cover one another are moved up or down on a leader line.
taken = []
for name, x, y in sorted(ports, key=lambda port: (port[1], port[2])):
    for step in range(16):
        rise = (step + 1) // 2 * (1 if step % 2 else -1) * 11
        text = axes.annotate(name, (x, y), xytext=(0, rise), textcoords="offset points", fontsize=7, weight="bold",
                             ha="center", va="center", arrowprops=dict(arrowstyle="-", linewidth=0.6) if rise else None,
                             bbox=dict(boxstyle="round,pad=0.15", facecolor="white", edgecolor="black", linewidth=0.5))
        figure.canvas.draw()
        extent = text.get_bbox_patch().get_window_extent()
        if not any(extent.overlaps(other) for other in taken) or step == 15:
            taken.append(extent)
            break
        text.remove()

axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"kasplen core, {box.width():.1f} um x {box.height():.1f} um "
               f"(drawn by layout/plot.py from build/layout/kasplen.gds)", fontsize=9)
axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
figure.tight_layout()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
figure.savefig(PNG, dpi=100)
print(f"wrote {os.path.relpath(PNG, ROOT)} from {os.path.relpath(GDS, ROOT)}")
