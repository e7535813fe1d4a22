"""Render the drawn TIA core (build/layout/tia.gds) to doc/tia_layout.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/tia.gds")
PNG = Path("doc/tia_layout.png")
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Wells, diffusion, poly, local interconnect, metal 1 to 4 and the MIM layer are enough for a small picture
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "66/13"}


def main() -> int:
    if not GDS.is_file():
        print(f"render: {GDS} is missing, run the layout script first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current().dup()
        properties.visible = f"{properties.source_layer}/{properties.source_datatype}" in SHOWN
        view.set_layer_properties(entry, properties)
        entry.next()
    view.max_hier()
    PNG.parent.mkdir(exist_ok=True)
    view.resize(1600, 400)
    view.zoom_fit()
    view.save_image(str(PNG), 1600, 400)
    size = PNG.stat().st_size
    print(f"{PNG}: {size // 1024} kB")
    return 0 if size < 200_000 else 1


if __name__ == "__main__":
    sys.exit(main())
