"""Render a GDS to a PNG with the kit's layer colours, for the layout document.

Run inside KLayout (pya.LayoutView needs the application), headless:

    klayout -zz -rd gds=build/gds/za8t.gds -rd png=doc/img/za8t.png \
        -rd lyp=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r src/conserve/layout/picture.py

Only drawn layers that the cells use are shown (fill, pin and boundary layers of the kit's
table are hidden), so the picture shows diffusion, poly, contacts, metals and wells.
"""

import pya  # noqa: F401  (provided by KLayout)

SHOWN = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing",
         "Metal2.drawing", "Via2.drawing", "Metal3.drawing", "NWell.drawing", "pSD.drawing",
         "Metal1.text", "Metal2.text", "Metal3.text")

gds_path = globals().get("gds")
png_path = globals().get("png")
lyp_path = globals().get("lyp")
if not gds_path or not png_path or not lyp_path:
    raise SystemExit("picture.py: give -rd gds=... -rd png=... -rd lyp=...")

view = pya.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(lyp_path)
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    name = node.name
    node.visible = name in SHOWN
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.18")
view.zoom_fit()
view.save_image(png_path, 520, 560)
print(f"wrote {png_path}")
