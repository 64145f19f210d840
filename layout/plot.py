# ══════════════════════════════════════════════════════════════════════════
# plot.py
# Draws a drawn cell's layout PNG from its GDS
# ══════════════════════════════════════════════════════════════════════════
import os
import sys

import klayout.lay as lay

# ─── Files ─────────────────────────────────────────────────────────────────
COLORS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# ─── View ──────────────────────────────────────────────────────────────────
WIDTH  = 1400   # pixels; about 0.35 um a pixel across the mirror array
HEIGHT = 1060
# Cuts and implants blur the picture at this scale
HIDDEN = {"licon1", "mcon", "via", "via2", "nsdm", "psdm", "npc"}


def main(cell="mirror_array"):
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(COLORS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = props.name.split(".")[0].lower() not in HIDDEN
        view.set_layer_properties(layer, props)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"{png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:2])
