# Renders a GDS to a PNG: klayout -zz -rd gds=IN -rd png=OUT -r layout/snapshot.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = __import__("os").path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 1600, 1000)
