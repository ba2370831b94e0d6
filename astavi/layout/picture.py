"""Picture of a drawn cell"""
import pya

# Draw the cell with every level of its hierarchy, fitted, at the size given by klayout -rd
view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (given by klayout -rd)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))  # noqa: F821
print(f"wrote {png}")  # noqa: F821
