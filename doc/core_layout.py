# ==============================================================================
# core_layout.py: draws doc/core_layout.png from build/layout/nouref_core.gds
# ==============================================================================

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "nouref_core.gds"
PNG = ROOT / "doc" / "core_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Implant, marker and cut layers hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (79, 20), (125, 44), (66, 13), (66, 44), (67, 44), (68, 44),
          (69, 44), (70, 44), (81, 4), (82, 44), (83, 44), (236, 0), (67, 5), (67, 16)}
WIDTH, HEIGHT = 900, 1100


def main():
    if not GDS.exists():
        raise SystemExit(f"core_layout: {GDS.relative_to(ROOT)} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) not in HIDDEN
        layers.next()
    view.zoom_fit()
    view.save_image(str(PNG), WIDTH, HEIGHT)
    print(f"core_layout: wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
