"""PNG of a drawn cell from its GDS, with the kit's layer colours (python3 doc/plots/layout_png.py GDS PNG)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 960, 580
# layers left out of the picture: markers and implants that hide the devices
HIDDEN = {"EXTBlock", "nSD", "pSD", "ThickGateOx", "Activ.pin", "Metal1.pin", "Metal2.pin",
          "Metal3.pin", "Metal4.pin", "Metal5.pin", "TopMetal1.pin"}


def main():
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        raise SystemExit(f"layout_png: no {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if any(properties.name.startswith(name) for name in HIDDEN):
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
