import os
import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = globals().get("gds") or os.path.join(ROOT, "build", "ardelt_integ1.gds")
PNG = globals().get("png") or os.path.join(ROOT, "doc", "integ1_layout.png")
# LAYERS SHOWN
# (layer, datatype): colour; wells, diffusion, poly, the metals and the MIM
SHOWN = {
    (31, 0): 0xd0e8d0, (1, 0): 0x40a040, (5, 0): 0xd03030, (8, 0): 0x4060d0, (10, 0): 0xc0a000,
    (30, 0): 0x20a0a0, (50, 0): 0xa040c0, (67, 0): 0x808080, (36, 0): 0xe07020, (126, 0): 0x604020,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS, True)
for (layer, datatype), colour in SHOWN.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 0 if layer == 31 else 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

box = view.box()
width = 800
height = int(width * box.height() / box.width())
view.save_image_with_options(PNG, width, height, 0, 0, 0, db.DBox(), False)
print(f"wrote {PNG}: {width} x {height} px, {os.path.getsize(PNG) // 1024} kB")
