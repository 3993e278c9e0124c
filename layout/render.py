"""Writes doc/CELL_layout.png for the drawn core from build/gds (make layout-png)."""

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

for cell, width, height in (("integrator_ota", 600, 548), ("integrator_dac", 800, 572)):
    view = lay.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "gds", cell + ".gds"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(ROOT, "doc", cell + "_layout.png"), width, height)
