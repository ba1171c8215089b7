# Plot of the drawn core for doc/dcc_core.png, from build/layout/dcc_core.gds (make plot).
# KLayout draws it: Magic's pnm plot has no layer styles without a display.
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/layout/dcc_core.gds", 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/dcc_core.png", 1040, 800)
