import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, and whether the fill is hatched
LAYERS = [
    ("64/20", "#8fbf8f", True),     # nwell
    ("65/20", "#4fa64f", False),    # diff
    ("65/44", "#9ad29a", False),    # tap
    ("66/20", "#d04040", False),    # poly
    ("67/20", "#6060a0", False),    # li1
    ("68/20", "#4f7fdf", False),    # met1
    ("69/20", "#d0a020", False),    # met2
    ("70/20", "#b050c0", False),    # met3
    ("71/20", "#40a0a0", True),     # met4
    ("89/44", "#e07070", True),     # capm
    ("66/44", "#202020", False),    # licon
    ("67/44", "#404040", False),    # mcon
    ("68/44", "#606060", False),    # via
    ("69/44", "#808080", False),    # via2
    ("70/44", "#a0a0a0", False),    # via3
]
WIDTH = 900


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.load_layout(str(gds), True)
    view.max_hier()
    for spec, colour, hatched in LAYERS:
        layer, datatype = spec.split("/")
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5 if hatched else 2
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(png), WIDTH, height)


def main():
    for gds in map(Path, sys.argv[1:]):
        png = Path("doc") / f"layout_{gds.stem.removeprefix('wooshift_')}.png"
        draw(gds, png)
        print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
