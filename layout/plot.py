# ilmcap core picture

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout" / "core.gds"
PICTURE = ROOT / "doc" / "core_layout.png"
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Render the flat core with the kit's layer colours
if not LAYOUT.exists():
    sys.exit(f"{LAYOUT.relative_to(ROOT)} is missing, run python3 layout/core.py first")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(LAYOUT), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.zoom_fit()
print(f"rendering {LAYOUT.relative_to(ROOT)}")
view.save_image(str(PICTURE), 520, 880)
print(f"wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} KiB")
