import os

import pya

LIBRARY = "SG13_dev"

LAYERS = {
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
}

PINS = {
    "Metal1": (8, 2),
    "Metal2": (10, 2),
    "Metal3": (30, 2),
}


def new_layout(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    if pya.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError(f"library {LIBRARY} is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
    return layout, layout.create_cell(name)


def device(layout, kind, **params):
    cell = layout.create_cell(kind, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {kind}")
    return cell


def place(top, cell, x, y):
    # two integers would select DTrans(rotation, mirror) and drop the displacement
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(float(x), float(y))))


def layer(layout, name, table=LAYERS):
    number, datatype = table[name]
    return layout.layer(number, datatype)


def rect(top, name, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(top.layout(), name)).insert(box)


# the kit's via_stack, one cut a level unless asked for more; its cut counts must be
# integers, because the PCell fails on strings and KLayout still writes the file
_vias = {}


def via(top, bottom, upper, x, y, columns=1, rows=1):
    layout = top.layout()
    key = (id(layout), bottom, upper, columns, rows)
    if key not in _vias:
        _vias[key] = device(layout, "via_stack", b_layer=bottom, t_layer=upper,
                            vn_columns=columns, vn_rows=rows)
    place(top, _vias[key], x, y)


# metal1 strips of a one-finger MOS PCell, source on the left, and the middle of its gate
def mos_strips(length):
    return (0.07, 0.23), (length + 0.45, length + 0.61), 0.34 + length / 2


def gate_contact(top, x0, y0, width, length, upper="Metal2", gap=0.35):
    # poly contact above the channel, with metal1 grown to the minimum area
    centre = x0 + 0.34 + length / 2
    y = y0 + width + gap
    rect(top, "GatPoly", centre - 0.15, y0 + width, centre + 0.15, y)
    via(top, "GatPoly", upper, centre, y)
    rect(top, "Metal1", centre - 0.15, y - 0.16, centre + 0.15, y + 0.16)
    return centre, y


def port(top, name, net, x1, y1, x2, y2):
    layout = top.layout()
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(layout, name)).insert(box)
    top.shapes(layer(layout, name, PINS)).insert(box)
    top.shapes(layer(layout, name, PINS)).insert(pya.DText(net, pya.DTrans(box.center().x, box.center().y)))


def write(layout, top, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    if not os.path.getsize(path):
        raise RuntimeError(f"nothing written to {path}")
