import os
import sys

import klayout.db as db

# LAYERS
METAL1, METAL2, METAL3, TOPMETAL1, TOPMETAL2 = 8, 10, 30, 126, 134
DRAWING, PIN, TEXT = 0, 2, 25
TEXT_LAYER = (63, 0)

HALF_ORIGIN = (10.0, 0.0)

# Each port of ports_cell gives its metal, its label layer and the label's place.
GOOD = {
    "inp": ((METAL1, DRAWING), (METAL1, PIN), (1.0, 1.0)),
    "inn": ((METAL2, DRAWING), (METAL2, TEXT), (4.0, 1.0)),
    "outp": (None, (METAL1, TEXT), (11.0, 1.0)),
    "outn": ((METAL3, DRAWING), (METAL3, PIN), (1.0, 4.0)),
    "vdda": ((TOPMETAL2, DRAWING), (TOPMETAL2, TEXT), (1.0, 10.0)),
    "vssa": ((TOPMETAL1, DRAWING), (TOPMETAL1, PIN), (1.0, 16.0)),
}


def square(centre, size=2.0):
    x, y = centre
    half = size / 2
    return db.DBox(x - half, y - half, x + half, y + half)


def write_case(folder, name, labels=GOOD, half_labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ports_cell")
    half = layout.create_cell("ports_half")

    # HALF
    half.shapes(layout.layer(METAL1, DRAWING)).insert(square((1.0, 1.0)))
    half.shapes(layout.layer(METAL1, TEXT)).insert(db.DText("out", db.DTrans(1.0, 1.0)))
    for port in half_labels:
        half.shapes(layout.layer(METAL1, TEXT)).insert(db.DText(port, db.DTrans(1.0, 1.0)))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(*HALF_ORIGIN)))

    # TOP
    for port, (metal, label_layer, point) in sorted(GOOD.items()):
        if metal is not None:
            top.shapes(layout.layer(*metal)).insert(square(point))
    for text, (metal, label_layer, point) in sorted(labels.items()):
        shapes = top.shapes(layout.layer(*label_layer))
        if label_layer[1] == PIN:
            shapes.insert(square(point, 1.0))
        shapes.insert(db.DText(text, db.DTrans(*point)))

    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    write_case(folder, "good")

    missing = dict(GOOD)
    del missing["outn"]
    missing["VDDA"] = missing.pop("vdda")
    write_case(folder, "missing_label", missing)

    subcell = dict(GOOD)
    del subcell["outp"]
    write_case(folder, "subcell_label", subcell, half_labels=["outp"])

    off_metal = dict(GOOD)
    off_metal["inn"] = ((METAL2, DRAWING), (METAL2, TEXT), (1.0, 1.0))
    write_case(folder, "off_metal", off_metal)

    non_metal = dict(GOOD)
    non_metal["vssa"] = ((TOPMETAL1, DRAWING), TEXT_LAYER, (1.0, 16.0))
    write_case(folder, "non_metal_layer", non_metal)

    with open(os.path.join(folder, "good.gds"), "rb") as stream:
        data = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(data[: len(data) // 2])
    open(os.path.join(folder, "empty.gds"), "wb").close()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: port_cases.py FOLDER")
    main(sys.argv[1])
