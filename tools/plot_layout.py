# ----------------------------------------------------------------------------
# plot_layout.py   picture of the drawn output stage for doc/
# ----------------------------------------------------------------------------
# GDS=build/layout/kapsi_stage.gds PNG=doc/kapsi_stage_layout.png \
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py
# (`make layout-png`). The kit's layer colours; device names and PCell text hidden.

import os
import pya

gds, png = os.environ["GDS"], os.environ["PNG"]
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
for lp in view.each_layer():
    if lp.source_layer in (63, 51, 44, 40):          # TEXT, HeatTrans, ThickGateOx, Substrate
        lp.visible = False
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, 700, 1000)
print("wrote", png)
