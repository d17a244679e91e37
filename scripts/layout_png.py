import sys

import pya

# klayout -zz -r scripts/layout_png.py -rd gds=build/gds/NAME.gds -rd png=doc/NAME.png
for name in ("gds", "png"):
    if name not in globals():
        print(f"layout_png.py needs -rd {name}=PATH", file=sys.stderr)
        sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
