# Picture of the drawn readout core for doc/readout_layout.png
# klayout -zz -r layout/png.py -rd gds=build/gds/readout.gds -rd png=doc/readout_layout.png
import os

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# implant, oxide and boundary layers cover the devices, so only wells, diffusion, poly and metals show
shown = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (50, 0), (49, 0), (8, 25), (10, 25), (30, 25)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.save_image(png, 1400, 1180)
