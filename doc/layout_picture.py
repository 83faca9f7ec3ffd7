"""Draw doc/plots/layout.png from build/gds/flosonic.gds (run with $PYTHON_EXE, which has klayout).

Generated file: doc/plots/layout.png is written by this script.
"""
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / (sys.argv[1] if len(sys.argv) > 1 else "flosonic")
GDS = GDS.with_suffix(".gds")

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.max_hier()
view.zoom_fit()
(ROOT / "doc" / "plots").mkdir(exist_ok=True)
view.save_image(str(ROOT / "doc" / "plots" / "layout.png"), 800, 1000)
