import os
import klayout.db as db
import klayout.lay as lay

# run as: klayout -zz -r scripts/plot_layout.py -rd gds=GDS -rd png=PNG
gds = globals().get("gds", "build/layout/gusq_core.gds")
png = globals().get("png", "doc/plots/gusq_core.png")
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 900, 1200)
