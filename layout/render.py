import pya

CELLS = ["iqi_dac", "iqi_opamp"]
LAYERS = {(1, 0): "#30a030", (5, 0): "#d03030", (14, 0): "#e0c080", (31, 0): "#c0c0ff", (128, 0): "#a05020",
          (8, 0): "#3050d0", (10, 0): "#c040c0", (30, 0): "#20b0b0", (50, 0): "#b0b020", (67, 0): "#808080",
          (36, 0): "#f08080", (126, 0): "#606060"}

view = pya.LayoutView()
index = view.create_layout(True)
layout = view.cellview(index).layout()
top = layout.create_cell("iqi_core")
x = 0.0
for name in CELLS:
    try:
        source = pya.Layout()
        source.read(f"build/gds/{name}.gds")
    except RuntimeError:
        continue
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x - box.left, -box.bottom))))
    x += box.width() + 20.0
view.select_cell(top.cell_index(), 0)
for (layer, datatype), colour in LAYERS.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image("doc/iqi_core.png", 900, 1000)
