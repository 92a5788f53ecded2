import os
import pya

WIDTH = 800

view = pya.LayoutView()
view.load_layout("build/gds/integrator.gds", "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hidden layers
# Vmim, HeatTrans, TEXT, Substrate and nBuLay only add noise at this scale.
for layer in view.each_layer():
    if layer.source_layer in (129, 51, 63, 40, 32):
        layer.visible = False

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
os.makedirs("doc", exist_ok=True)
view.save_image("doc/integrator_layout.png", WIDTH, height)
