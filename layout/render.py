"""Writes doc/integrator_ota_layout.png from build/gds/integrator_ota.gds (make layout-png)."""

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "integrator_ota.gds"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "integrator_ota_layout.png"), 600, 548)
