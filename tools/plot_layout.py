# Draws doc/img/spf_core_layout.png from build/gds/spf_core.gds: klayout -zz -r tools/plot_layout.py
import os

import pya

GDS = "build/gds/spf_core.gds"
PNG = "doc/img/spf_core_layout.png"
WIDTH, HEIGHT = 1400, 260

# layers worth seeing at this scale: NWell, Activ, GatPoly, Metal1 to Metal3
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0)}

if not os.path.isfile(GDS):
    raise SystemExit(f"{GDS} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"), True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")
