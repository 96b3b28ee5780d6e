# ----------------------------------------------------------------------------
# render.py   PNG of the drawn pump stage
# ----------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump_stage.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/pump_stage_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# Layer, datatype, colour, stipple
layers = [
    (64, 18, 0x8080ff, 1),    # deep n-well
    (64, 20, 0x4040c0, 2),    # n-well
    (65, 20, 0x00a000, 0),    # diffusion
    (65, 44, 0xc0a000, 0),    # tap
    (66, 20, 0xd00000, 0),    # poly
    (67, 20, 0x9040ff, 3),    # li
    (68, 20, 0x4080ff, 4),    # met1
    (69, 20, 0xff40c0, 5),    # met2
    (70, 20, 0x40c0c0, 6),    # met3
    (89, 44, 0x806000, 7),    # MIM
    (71, 20, 0xe08000, 8),    # met4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, stipple in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

cell = view.cellview(0).cell
box = cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"pump_stage {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
