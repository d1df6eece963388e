# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r tools/layout_png.py
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1100, 1300)
