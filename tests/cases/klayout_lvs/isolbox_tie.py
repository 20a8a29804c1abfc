# ----------------------------------------------------------------------------
# isolbox_tie.py    test cell of one isolbox, with and without its ring tie
# ----------------------------------------------------------------------------
# Coordinates in um from the inner corner of the isolbox. The ring is tied to
# VDD as in the cell's layout script, by a via on the ring's Metal1 and a
# Metal2 line. VDD also holds the drain of an nmos in the p-well, since the
# deck drops a net that reaches no device.

import pya

LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "Metal1":       (8, 0),
    "Metal1.text":  (8, 25),
    "Metal2":       (10, 0),
    "Metal2.text":  (10, 25),
    "pSD":          (14, 0),
    "Via1":         (19, 0),
}

RING_Y  = -0.54
TIE_X   = 5.3


def draw(path, tie):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("isolbox_tie")

    def rect(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))

    def square(layer, x, y, size):
        rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(layer, text, x, y):
        top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DText(text, x, y))

    def pcell(name, params, x, y):
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, False, x, y)))
        return cell

    def ptap(x, y, height, net):
        rect("Activ", x, y, x + 0.6, y + height)
        rect("pSD", x - 0.03, y - 0.03, x + 0.63, y + height + 0.03)
        for index in range(int((height - 0.32) / 0.36) + 1):
            square("Cont", x + 0.3, y + 0.3 + index * 0.36, 0.16)
        rect("Metal1", x + 0.17, y + 0.06, x + 0.43, y + height - 0.06)
        label("Metal1.text", net, x + 0.3, y + height / 2)

    def via(x, y):
        square("Via1", x, y, 0.19)
        square("Metal1", x, y, 0.39)
        square("Metal2", x, y, 0.39)

    pcell("isolbox", {"l": "8u", "w": "8u", "cont_ring": "O"}, 0.0, 0.0)
    ptap(0.6, 1.0, 3.0, "BW")
    ptap(-4.0, 1.0, 3.0, "VSS")

    # nmos with its gate strap, source and gate on the p-well tap
    x, y = 2.5, 2.5
    mos = pcell("nmosHV", {"w": "1u", "l": "0.6u", "ng": "1"}, x, y)
    strips = pya.Region(mos.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
    centres = sorted(box.bbox().center().x * layout.dbu + x for box in strips.each())
    if len(centres) != 2:
        raise RuntimeError(f"nmosHV drew {len(centres)} Metal1 strips, not 2")
    source, drain = centres
    rect("GatPoly", x + 0.34, y - 0.8, x + 0.94, y - 0.1)
    square("Cont", x + 0.64, y - 0.53, 0.16)
    rect("Metal1", 0.77, y - 0.72, x + 0.94, y - 0.34)
    rect("Metal1", source - 0.13, y - 0.5, source + 0.13, y + 0.5)

    # drain to the VDD pin, and the line along the ring to its tie
    via(drain, y + 0.5)
    rect("Metal2", drain - 0.13, -3.0, drain + 0.13, y + 0.5)
    label("Metal2.text", "VDD", drain, -2.8)
    rect("Metal2", drain, RING_Y - 0.13, TIE_X, RING_Y + 0.13)
    if tie:
        via(TIE_X, RING_Y)

    layout.write(path)


draw(tied, True)
draw(cut, False)
