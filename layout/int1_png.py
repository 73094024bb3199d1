# Picture of the int1 layout
#
# Run with the Python that carries the klayout module and matplotlib:
#     python3 layout/int1_png.py build/layout/int1.gds doc/int1_layout.png

import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402
from PIL import Image  # noqa: E402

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

# The passives above the opamp lie in this order from left to right, as layout/int1.tcl places them
TOP_RESISTORS = ["sense", "nulling", "input"]
TOP_CAPACITORS = ["bypass", "Miller"]


def render(gds, png, width):
    """Draw the layers with KLayout into a picture of the given width."""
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
    return box


def union(boxes):
    return (min(b.left for b in boxes), min(b.bottom for b in boxes),
            max(b.right for b in boxes), max(b.top for b in boxes))


def regions(gds):
    """Group the placed kit devices into the regions that the picture names."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    devices = [(layout.cell(inst.cell_index).name, inst.dbbox()) for inst in top.each_inst()]
    mos = [box for name, box in devices if "fet_01v8" in name]
    nfet_rows = sorted({round(box.bottom, 1) for name, box in devices if "nfet_01v8" in name})
    mim = [box for name, box in devices if "cap_mim" in name]
    res = [box for name, box in devices if "res_high_po" in name]
    if not mos or not mim or not res:
        raise ValueError(f"{gds} lacks transistors, MIM capacitors or resistors")

    # The bank is the MIM array at the bottom. Above it lie the switch slices (an nfet row and a pfet
    # row) and then the opamp, which starts at the second nfet row.
    if len(nfet_rows) != 2:
        raise ValueError(f"expected two nfet rows, found {nfet_rows}")
    bank = [box for box in mim if box.top < min(b.bottom for b in mos)]
    switches = [box for box in mos if box.bottom < nfet_rows[1] - 0.05]
    opamp = [box for box in mos if box.bottom >= nfet_rows[1] - 0.05]
    passive_floor = max(b.top for b in mos)
    found = {"capacitor bank": union(bank), "bank and reset switches, code inverters": union(switches),
             "opamp": union(opamp)}

    # Passives above the opamp, named from left to right
    top_res = sorted((box for box in res if box.bottom > passive_floor), key=lambda b: b.left)
    top_cap = sorted((box for box in mim if box.bottom > passive_floor), key=lambda b: b.left)
    if len(top_res) != len(TOP_RESISTORS):
        raise ValueError(f"expected {len(TOP_RESISTORS)} resistor rows above the opamp, found {len(top_res)}")
    for name, box in zip(TOP_RESISTORS, top_res):
        found[f"{name} resistors"] = union([box])
    groups = [top_cap[:2], top_cap[2:]]
    if any(len(group) != 2 for group in groups):
        raise ValueError(f"expected two pairs of capacitors above the opamp, found {len(top_cap)}")
    for name, group in zip(TOP_CAPACITORS, groups):
        found[f"{name} capacitors"] = union(group)

    # Reset leak strings beside the bank
    side = [box for box in res if box.top <= passive_floor]
    middle = (min(b.left for b in bank) + max(b.right for b in bank)) / 2
    found["leak resistors"] = union([box for box in side if box.right < middle])
    found["leak resistors "] = union([box for box in side if box.left > middle])
    return found


def main(gds, png, width=900):
    print(f"int1 picture: reading {gds}")
    with tempfile.TemporaryDirectory() as scratch:
        raw = str(Path(scratch) / "raw.png")
        box = render(gds, raw, width)
        image = mpimg.imread(raw)
    found = regions(gds)
    print(f"int1 picture: {len(found)} regions named")

    # Overlay the regions in micrometres on the rendered layers
    figure, axes = plt.subplots(figsize=(7.5, 7.5 * box.height() / box.width() + 0.6), dpi=120)
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest")
    for name, (x1, y1, x2, y2) in found.items():
        axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor="white", linewidth=1.2,
                                 linestyle="--"))
        vertical = (y2 - y1) > 1.5 * (x2 - x1)
        axes.text((x1 + x2) / 2, (y1 + y2) / 2, name.strip(), color="white", fontsize=8, ha="center",
                  va="center", rotation=90 if vertical else 0,
                  bbox=dict(facecolor="black", alpha=0.7, edgecolor="none", pad=1.5))
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    area = box.width() * box.height()
    axes.set_title(f"int1, {box.width():.1f} um x {box.height():.1f} um ({area:.0f} um2)", fontsize=10)
    figure.tight_layout()

    # Keep the committed picture small: the layer stipples compress poorly in full colour
    with tempfile.TemporaryDirectory() as scratch:
        full = Path(scratch) / "full.png"
        figure.savefig(full)
        Image.open(full).convert("RGB").quantize(colors=48).save(png, optimize=True)
    print(f"int1 picture: wrote {png}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: int1_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
