"""th_core layout plot"""
import sys
import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/th_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/th_core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

# layer, colour, dither pattern
LAYERS = [
    ((64, 20), 0xa0a0a0, 1),   # nwell
    ((65, 20), 0x20a020, 0),   # diffusion
    ((65, 44), 0x108010, 0),   # tap
    ((66, 20), 0xd03030, 0),   # poly
    ((67, 20), 0x8060c0, 2),   # li
    ((68, 20), 0x3070e0, 2),   # metal1
    ((69, 20), 0xe09020, 2),   # metal2
    ((70, 20), 0x20b0b0, 3),   # metal3
    ((89, 44), 0xe040e0, 5),   # capm
    ((71, 20), 0x909020, 3),   # metal4
    ((72, 20), 0x606060, 4),   # metal5
]

view = lay.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour, dither in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")
