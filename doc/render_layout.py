# ============================================================================
# render_layout.py: PNG picture of a built layout
# ============================================================================
# klayout -zz -r doc/render_layout.py -rd gds=build/gds/vref.gds -rd png=doc/vref_layout.png
# Optional: -rd width=1600 -rd height=600 -rd box=x0,y0,x1,y1 (um)

import pya

# Layer colours, with the wells and implants hatched
COLOURS = {
    (1, 0):  "#00a000",   # Activ
    (5, 0):  "#d00000",   # GatPoly
    (6, 0):  "#000000",   # Cont
    (8, 0):  "#0000ff",   # Metal1
    (10, 0): "#c0a000",   # Metal2
    (14, 0): "#ffa0a0",   # pSD
    (19, 0): "#ff00ff",   # Via1
    (29, 0): "#ff8000",   # Via2
    (30, 0): "#00b0b0",   # Metal3
    (31, 0): "#8080ff",   # NWell
    (32, 0): "#a0ffa0",   # nBuLay
    (44, 0): "#c0c0c0",   # ThickGateOx
    (49, 0): "#800000",   # Via3
    (50, 0): "#a000a0",   # Metal4
}
HATCHED = {(14, 0), (31, 0), (32, 0), (44, 0)}
SOLID, HATCH = 2, 5

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()

entry = view.begin_layers()
while not entry.at_end():
    props = entry.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in COLOURS
    if key in COLOURS:
        colour = int(COLOURS[key][1:], 16)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = HATCH if key in HATCHED else SOLID
    view.set_layer_properties(entry, props)
    entry.next()

view.zoom_fit()
if "box" in globals():
    x0, y0, x1, y1 = (float(value) for value in box.split(","))
    view.zoom_box(pya.DBox(x0, y0, x1, y1))
view.save_image(png, int(globals().get("width", 1600)), int(globals().get("height", 600)))
