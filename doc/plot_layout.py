import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# GDS layer/datatype and colour, bottom to top
LAYERS = [
    ("nwell", 64, 20, "#d9d2a6"),
    ("diff", 65, 20, "#3c9d3c"),
    ("tap", 65, 44, "#6ab04c"),
    ("poly", 66, 20, "#c0392b"),
    ("li1", 67, 20, "#8e44ad"),
    ("met1", 68, 20, "#2e86de"),
    ("met2", 69, 20, "#e67e22"),
    ("met3", 70, 20, "#16a085"),
    ("capm", 89, 44, "#7f8c8d"),
    ("met4", 71, 20, "#b03a82"),
]


def main():
    block = sys.argv[1] if len(sys.argv) > 1 else "cp_core"
    GDS = os.path.join(ROOT, "build", "gds", f"{block}.gds")
    PNG = os.path.join(ROOT, "doc", f"{block}_layout.png")
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5 if name in ("met3", "met4", "capm", "nwell") else 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(PNG, 1200, 1000)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


main()
