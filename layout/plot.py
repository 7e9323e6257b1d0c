# KULTA core layout plot
import os

import pya

# Source, image and size in pixels for each cell
PLOTS = [
    ("build/layout/quad.gds", "doc/quad_layout.png", 900, 950),
    ("build/layout/tia.gds", "doc/tia_layout.png", 1400, 420),
]

# Draw only the layers that show the placement and the routes
SHOWN = {
    (1, 0): "#80c080", (5, 0): "#d04040", (128, 0): "#e0a040", (8, 0): "#4060d0",
    (10, 0): "#b060c0", (30, 0): "#40a0a0", (50, 0): "#c09020", (67, 0): "#707070",
    (36, 0): "#a0a0ff", (126, 0): "#d0d0d0",
}


def plot(source, target, width, height):
    if not os.path.exists(source):
        raise SystemExit(f"{source} is missing: run make layout first")
    print(f"plot: reading {source}")
    view = pya.LayoutView()
    view.load_layout(source, False)
    view.max_hier()

    # Replace the default layer list with the chosen layers
    view.clear_layers()
    for (layer, datatype), colour in SHOWN.items():
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5 if layer in (67, 126, 36) else 2
        props.transparent = layer in (67, 126, 36)
        view.insert_layer(view.end_layers(), props)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, width, height)
    print(f"plot: wrote {target} ({os.path.getsize(target) // 1024} kB)")


def main():
    for source, target, width, height in PLOTS:
        plot(source, target, width, height)


main()
