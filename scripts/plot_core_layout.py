"""Generates doc/core_layout.png from build/layout/core.gds.

Run with the Python that carries the klayout module ($PYTHON_EXE), after make layout.
"""

import argparse

import klayout.lay as lay

# GDS layer, datatype, name, fill colour, dither pattern (0 solid, 1 hollow)
LAYERS = [
    (31, 0, "NWell", 0xd8d8d8, 0),
    (1, 0, "Activ", 0x2ca02c, 0),
    (5, 0, "GatPoly", 0xd62728, 0),
    (8, 0, "Metal1", 0x1f77b4, 5),
    (10, 0, "Metal2", 0xff7f0e, 5),
    (30, 0, "Metal3", 0x9467bd, 9),
    (50, 0, "Metal4", 0x8c564b, 9),
    (67, 0, "Metal5", 0x7f7f7f, 1),
    (126, 0, "TopMetal1", 0xe377c2, 1),
    (134, 0, "TopMetal2", 0x17becf, 1),
    (19, 0, "Via1", 0x000000, 0),
    (29, 0, "Via2", 0x000000, 0),
    (49, 0, "Via3", 0x000000, 0),
    (66, 0, "Via4", 0x000000, 0),
    (125, 0, "TopVia1", 0x000000, 0),
    (133, 0, "TopVia2", 0x000000, 0),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/core.gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=420)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, False)
    view.clear_layers()
    for number, datatype, name, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(0.3, 0.3)
    height = round(arguments.width * box.height() / box.width())
    view.save_image_with_options(arguments.out, arguments.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
