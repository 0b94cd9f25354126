"""Draw each leaf's layout from build/layout/<leaf>.gds to doc/plots/<leaf>_layout.png (KLayout)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer/datatype: colour, fill pattern index
LAYERS = [
    ((64, 20), "#4040ff", 5),   # nwell
    ((65, 20), "#00c000", 0),   # diff
    ((66, 20), "#ff0000", 0),   # poly
    ((67, 20), "#a000a0", 5),   # li1
    ((68, 20), "#0060ff", 5),   # met1
    ((69, 20), "#ff00ff", 5),   # met2
    ((70, 20), "#00c0c0", 5),   # met3
    ((89, 44), "#ff8000", 3),   # capm
    ((71, 20), "#c0c000", 5),   # met4
    ((72, 20), "#808080", 9),   # met5
    ((64, 18), "#000080", 1),   # deep n-well
]


def plot(gds, png, size=900, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, dtype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{dtype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    box = view.box()
    height = max(1, int(size * box.height() / box.width()))
    view.save_image(png, size, height)


def main():
    leaves = sys.argv[1:] or ["dh_caps", "dh_cmfb", "dh_opamp", "dh_switches"]
    os.makedirs("doc/plots", exist_ok=True)
    for leaf in leaves:
        window = None
        if "@" in leaf:
            leaf, w = leaf.split("@")
            window = [float(v) for v in w.split(",")]
        gds = f"build/layout/{leaf}.gds"
        if not os.path.exists(gds):
            continue
        png = f"doc/plots/{leaf}_layout.png" if not window else f"build/layout/{leaf}_zoom.png"
        plot(gds, png, window=window)
        print(f"{png}: {os.path.getsize(png) // 1024} KB")


if __name__ == "__main__":
    main()
