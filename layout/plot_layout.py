import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/macula_pixel.gds"
PNG = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/macula_pixel_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers only; implants, text and the PCells' markers would hide the wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}

if not GDS.exists():
    raise SystemExit(f"{GDS} is missing; run make layout first")

view = lay.LayoutView()
view.load_layout(str(GDS), False)
view.load_layer_props(str(PROPERTIES))
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 1200, 675)
print(f"{PNG} written")
