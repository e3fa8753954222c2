# Write a PNG of a GDS with the kit's layer colours: klayout -zz -r layout/snapshot.py -rd gds=IN -rd png=OUT

import os

import pya

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 900, int(900 * box.height() / box.width()))
