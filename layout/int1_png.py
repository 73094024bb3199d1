# Picture of the int1 layout
#
# Run with the Python that carries the klayout module:
#     $PYTHON_EXE layout/int1_png.py build/layout/int1.gds doc/int1_layout.png

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype, with the colour and stipple index used for it
LAYERS = {
    (64, 20): (0xb0b0ff, 5),   # nwell
    (65, 20): (0x00b000, 1),   # diffusion
    (66, 20): (0xff2020, 1),   # poly
    (67, 20): (0x9050ff, 1),   # local interconnect
    (68, 20): (0x2060ff, 2),   # metal1
    (69, 20): (0xff00ff, 3),   # metal2
    (70, 20): (0x00c0c0, 2),   # metal3
    (89, 44): (0x906020, 1),   # capm
    (71, 20): (0xffa000, 5),   # metal4
    (72, 20): (0x909000, 5),   # metal5
}


def main(gds, png, width=900):
    print(f"int1 picture: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()

    # Show the drawn layers only
    props = view.begin_layers()
    while not props.at_end():
        layer = props.current()
        key = (layer.source_layer, layer.source_datatype)
        if key in LAYERS:
            colour, stipple = LAYERS[key]
            layer.fill_color = colour
            layer.frame_color = colour
            layer.dither_pattern = stipple
            layer.visible = True
        else:
            layer.visible = False
        view.set_layer_properties(props, layer)
        props.next()

    # Keep the aspect ratio of the cell
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"int1 picture: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: int1_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
