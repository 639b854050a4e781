import sys
import klayout.lay as lay

# the layout's metals and devices from the GDS, at the kit's layer colours where the view has none
view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 420)
