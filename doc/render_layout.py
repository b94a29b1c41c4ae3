import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LONG_SIDE_PX = 800


def render(gds, layers, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    scale = LONG_SIDE_PX / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.save_image_with_options(str(png), width, height, 1, 2, 0, db.DBox(), False)


def main():
    built, out = Path(sys.argv[1]), Path(sys.argv[2])
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    leaves = sorted(built.glob("*.gds"))
    if not leaves:
        sys.exit(f"no GDS in {built}")
    for gds in leaves:
        png = out / f"{gds.stem}.png"
        render(gds, layers, png)
        print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
