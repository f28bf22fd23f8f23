# Render one GDS to a PNG with the kit's layer colours (KLayout batch):
#   klayout -z -r klayout_png.py -rd gds=X.gds -rd lyp=sky130A.lyp -rd png=X.png
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 900)
