"""Layout picture of lna_core."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("65/20", "#4caf50", "diff"),
    ("65/44", "#2e7d32", "tap"),
    ("66/20", "#e53935", "poly"),
    ("67/20", "#8d6e63", "li"),
    ("68/20", "#1e88e5", "met1"),
    ("69/20", "#d81b60", "met2"),
    ("70/20", "#00897b", "met3"),
    ("71/20", "#fbc02d", "met4"),
    ("89/44", "#6d4c41", "capm"),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/lna_core_layout.png"
    print(f"plot_layout: reading {gds}")

    # Load the layout and its top cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    # Draw the chosen layers only
    for spec, colour, name in LAYERS:
        layer, datatype = (int(part) for part in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    # Save the picture
    view.zoom_fit()
    view.save_image(png, 760, 726)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main()
