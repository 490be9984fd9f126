import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the picture takes the cell's proportions, 640 pixels on the long side,
# with a margin for the labels at the edges
box = view.active_cellview().cell.dbbox()
box = box.enlarged(0.04 * max(box.width(), box.height()))
view.zoom_box(box)
scale = 640 / max(box.width(), box.height())
view.save_image(png, round(box.width() * scale), round(box.height() * scale))
