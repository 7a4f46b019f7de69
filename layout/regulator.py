import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from draw import device, gate_contact, mos_strips, new_layout, place, port, rect, via, write

# matched set, rows from the bottom: MA ("A") in the middle, K units of MB ("B") around it
K = 8
ARRAY = ("BBB", "BAB", "BBB")
UNIT_W, UNIT_L = 0.5, 0.13

CASCODE_W, CASCODE_L = 2.0, 2.0
RB_W, RB_L, RB_BENDS = 0.5, 52.0, 39
R1_W, R1_L, R1_BENDS = 0.5, 203.0, 19
CC_SIDE = 33.7
CF_SIDE = 141.0
CF_SPLIT = 2

PITCH_X, PITCH_Y = 2.4, 3.0
TRACK = 0.3
GATE_GAP = 0.35
DRAIN_Y, SOURCE_Y = -0.75, -1.4
RING_GAP = 1.0
GAP = 2.0
MIM_MARGIN = 0.6
MIM_AREA_LIMIT = 5625.0
TOP_SPACE = 1.7

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

assert sum(row.count("B") for row in ARRAY) == K
assert sum(row.count("A") for row in ARRAY) == 1

layout, top = new_layout("regulator")


def snap(value):
    return round(value / 0.005) * 0.005


def vertical(layer_name, x, y1, y2, width=TRACK):
    rect(top, layer_name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(layer_name, x1, x2, y, width=TRACK):
    rect(top, layer_name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def stack(bottom, upper, x, y):
    # the kit's via stack leaves about 0.06 um2 of each inner metal, under M2.d to M4.d
    via(top, bottom, upper, x, y)
    low = METALS.index(bottom) if bottom in METALS else -1
    for name in METALS[low + 1:METALS.index(upper)]:
        if name in ("Metal2", "Metal3", "Metal4"):
            rect(top, name, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def place_turned(cell, x, y):
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R180, pya.DVector(x, y))))


def pins(cell, trans):
    boxes = []
    for shape in cell.each_shape(layout.layer(8, 2)):
        boxes.append(shape.dbox.transformed(trans))
    return sorted(boxes, key=lambda box: box.center().x)


def top_plate(cell):
    # the cmim PCell centres its via field, so the top plate's inset changes with the size
    return pya.Region(cell.begin_shapes_rec(layout.layer(126, 0))).bbox().to_dtype(layout.dbu)


# kit cells
unit_cell = device(layout, "nmos", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng="1")
cascode = device(layout, "nmos", w=f"{CASCODE_W}u", l=f"{CASCODE_L}u", ng="1")
r1 = device(layout, "rhigh", w=f"{R1_W}u", l=f"{R1_L}u", b=str(R1_BENDS))
rb = device(layout, "rppd", w=f"{RB_W}u", l=f"{RB_L}u", b=str(RB_BENDS))
cc = device(layout, "cmim", w=f"{CC_SIDE}u", l=f"{CC_SIDE}u")
cf_side = snap(CF_SIDE / CF_SPLIT)
assert cf_side ** 2 <= MIM_AREA_LIMIT, "CF's plates exceed MIM.g, raise CF_SPLIT"
cf = device(layout, "cmim", w=f"{cf_side}u", l=f"{cf_side}u")

# unit geometry: two one-finger gates in a chain, the second's source strip on the first's drain strip
source, drain, gate_x = mos_strips(UNIT_L)
CHAIN = drain[0] - source[0]
LEFT = source
MIDDLE = drain
RIGHT = (CHAIN + drain[0], CHAIN + drain[1])
GATE_MID = gate_x + CHAIN / 2
CONTACT_Y = UNIT_W + GATE_GAP
left_x = sum(LEFT) / 2
right_x = sum(RIGHT) / 2

# CF below, R1 on its left, the rest in a band above CF
cf_plate = top_plate(cf)
cf_gap = max(2 * MIM_MARGIN, snap(TOP_SPACE - cf_plate.left - (cf_side - cf_plate.right) + 0.005))
cf_x = r1.dbbox().width() + GAP
cf_span = CF_SPLIT * cf_side + (CF_SPLIT - 1) * cf_gap
cf_top = cf_span + 2 * MIM_MARGIN
ring_bottom = snap(cf_top + 3.5)

size = len(ARRAY) + 2
centre = size // 2
y0 = ring_bottom + 1.0 + RING_GAP


def row_y(row):
    return y0 + row * PITCH_Y


ring_top = snap(row_y(size - 1) + CONTACT_Y + 0.16 + RING_GAP)
cc_x = cf_x + MIM_MARGIN
cc_bottom = ring_top + 1.0 + GAP
cc_y = cc_bottom + MIM_MARGIN
cc_top = cc_y + CC_SIDE + MIM_MARGIN
cc_right = cc_x + CC_SIDE + MIM_MARGIN

# MA's gate under CC, so that ga rises straight into its plate
ga_x = snap(cc_right - 2.0)
x0 = snap(ga_x - centre * PITCH_X - GATE_MID)


def col_x(column):
    return x0 + column * PITCH_X


# straps over the dummy columns, outermost first on the left
STRAP_LEFT = {"ia": col_x(0), "nb": col_x(0) + 0.6, "sb": col_x(0) + 1.2}
last = col_x(size - 1)
STRAP_RIGHT = {"sb": last + 0.12, "ia": last + 0.72, "nb": last + 1.32}

cascode_x = snap(last + PITCH_X + 0.2)
cascode_y = snap(row_y(centre) + UNIT_W / 2 - CASCODE_W / 2)
cascode_source, cascode_drain, _ = mos_strips(CASCODE_L)
cascode_right = cascode_x + CASCODE_L + 0.68
ring_left = snap(col_x(0) - RING_GAP - 1.0)
ring_right = snap(cascode_right + RING_GAP)

# matched array
ma = None
for row in range(size):
    for column in range(size):
        inner = 0 < row < size - 1 and 0 < column < size - 1
        kind = ARRAY[row - 1][column - 1] if inner else "D"
        x, y = col_x(column), row_y(row)
        place(top, unit_cell, x, y)
        place(top, unit_cell, x + CHAIN, y)
        rect(top, "GatPoly", x + gate_x - UNIT_L / 2, y + UNIT_W + 0.18,
             x + CHAIN + gate_x + UNIT_L / 2, y + CONTACT_Y + 0.15)
        rect(top, "Metal1", x + MIDDLE[0] - 0.05, y, x + MIDDLE[1] + 0.05, y + UNIT_W)
        gx, gy = x + GATE_MID, y + CONTACT_Y
        if kind == "D":
            via(top, "GatPoly", "Metal1", gx, gy)
            continue
        rect(top, "Metal1", gx - 0.15, gy - 0.16, gx + 0.15, gy + 0.16)
        if kind == "B":
            via(top, "GatPoly", "Metal2", gx, gy)
            rect(top, "Metal1", x + LEFT[0], y + DRAIN_Y - 0.105, x + LEFT[1], y)
            via(top, "Metal1", "Metal2", x + left_x, y + DRAIN_Y)
            rect(top, "Metal1", x + RIGHT[0], y + SOURCE_Y - 0.105, x + RIGHT[1], y)
            via(top, "Metal1", "Metal2", x + right_x, y + SOURCE_Y)
            continue

        # MA: drain up to the gate line, gate and source out in Metal4
        ma = (row, column)
        stack("GatPoly", "Metal4", gx, gy)
        rect(top, "Metal1", x + LEFT[0], y + UNIT_W, x + LEFT[1], gy + 0.105)
        via(top, "Metal1", "Metal2", x + left_x, gy)
        rect(top, "Metal1", x + RIGHT[0], y + SOURCE_Y - 0.105, x + RIGHT[1], y)
        stack("Metal1", "Metal4", x + right_x, y + SOURCE_Y)

# row lines, broken around MA
for row in range(1, size - 1):
    y = row_y(row)
    gate = [STRAP_LEFT["ia"] - 0.15, STRAP_RIGHT["ia"] + 0.15]
    drains = [STRAP_LEFT["nb"] - 0.15, STRAP_RIGHT["nb"] + 0.15]
    sources = [STRAP_LEFT["sb"] - 0.15, STRAP_RIGHT["sb"] + 0.15]
    pieces = {"gate": [gate], "drain": [drains], "source": [sources]}
    if ma[0] == row:
        x = col_x(ma[1])
        pieces["gate"] = [[gate[0], x + left_x + 0.145], [x + PITCH_X + GATE_MID - 0.15, gate[1]]]
        pieces["drain"] = [[drains[0], x - PITCH_X + left_x + 0.145], [x + PITCH_X + left_x - 0.145, drains[1]]]
        pieces["source"] = [[sources[0], x - PITCH_X + right_x + 0.145], [x + PITCH_X + right_x - 0.145, sources[1]]]
    for name, level in (("gate", CONTACT_Y), ("drain", DRAIN_Y), ("source", SOURCE_Y)):
        for x1, x2 in pieces[name]:
            horizontal("Metal2", x1, x2, y + level)
    for net, level in (("ia", CONTACT_Y), ("nb", DRAIN_Y), ("sb", SOURCE_Y)):
        via(top, "Metal2", "Metal3", STRAP_LEFT[net], y + level)
        via(top, "Metal2", "Metal3", STRAP_RIGHT[net], y + level)

strap_low = row_y(1) + SOURCE_Y - 0.15
strap_high = row_y(size - 2) + CONTACT_Y + 0.15
for x in list(STRAP_LEFT.values()) + list(STRAP_RIGHT.values()):
    vertical("Metal3", x, strap_low, strap_high)

# MBC beside the array, its source on the nb strap
place(top, cascode, cascode_x, cascode_y)
middle_y = cascode_y + CASCODE_W / 2
via(top, "Metal1", "Metal2", cascode_x + sum(cascode_source) / 2, middle_y)
horizontal("Metal2", STRAP_RIGHT["nb"] - 0.15, cascode_x + sum(cascode_source) / 2 + 0.145, middle_y)
via(top, "Metal2", "Metal3", STRAP_RIGHT["nb"], middle_y)
vbp_x = cascode_x + sum(cascode_drain) / 2
via(top, "Metal1", "Metal2", vbp_x, middle_y)
vcn_x, vcn_y = gate_contact(top, cascode_x, cascode_y, CASCODE_W, CASCODE_L, gap=GATE_GAP)

# substrate ring on vss, and the dummies tied to it in Metal1
height = ring_top + 1.0 - ring_bottom
width = ring_right - ring_left - 1.0
side = device(layout, "ptap1", w="1u", l=f"{height:.3f}u")
across = device(layout, "ptap1", w=f"{width:.3f}u", l="1u")
place(top, side, ring_left, ring_bottom)
place(top, side, ring_right, ring_bottom)
place(top, across, ring_left + 1.0, ring_bottom)
place(top, across, ring_left + 1.0, ring_top)
inside = 0.08
rect(top, "Metal1", ring_left + inside, ring_bottom + inside, ring_right + 1.0 - inside, row_y(0) + CONTACT_Y + 0.16)
rect(top, "Metal1", ring_left + inside, row_y(size - 1), ring_right + 1.0 - inside, ring_top + 1.0 - inside)
rect(top, "Metal1", ring_left + inside, ring_bottom + inside, col_x(0) + RIGHT[1], ring_top + 1.0 - inside)
rect(top, "Metal1", ring_right + inside, ring_bottom + inside, ring_right + 1.0 - inside, ring_top + 1.0 - inside)
rect(top, "Metal1", last + LEFT[0], row_y(0), last + RIGHT[1], row_y(size - 1) + CONTACT_Y + 0.16)

# CF as equal plates under MIM.g's area limit, bottom plates joined and top plates bridged
bridge = 10.0
pitch = cf_side + cf_gap
rect(top, "Metal5", cf_x, 0.0, cf_x + cf_span + 2 * MIM_MARGIN, cf_top)
for i in range(CF_SPLIT):
    for j in range(CF_SPLIT):
        x = cf_x + MIM_MARGIN + i * pitch
        y = MIM_MARGIN + j * pitch
        place(top, cf, x, y)
        middle = cf_side / 2
        if i + 1 < CF_SPLIT:
            rect(top, "TopMetal1", x + cf_plate.right - 1.0, y + middle - bridge / 2,
                 x + pitch + cf_plate.left + 1.0, y + middle + bridge / 2)
        if j + 1 < CF_SPLIT:
            rect(top, "TopMetal1", x + middle - bridge / 2, y + cf_plate.top - 1.0,
                 x + middle + bridge / 2, y + pitch + cf_plate.bottom + 1.0)
cf_plate_top = MIM_MARGIN + (CF_SPLIT - 1) * pitch + cf_plate.top

# CC above the array
place(top, cc, cc_x, cc_y)

# R1 turned so that both ends face the band, ga's end beside CC
r1_trans = pya.DTrans(pya.DTrans.R180)
r1_box = r1.dbbox().transformed(r1_trans)
r1_pins = pins(r1, r1_trans)
lift = snap(cc_top - 1.0 - r1_pins[-1].center().y)
r1_dx = -r1_box.left
place_turned(r1, r1_dx, lift)
r1_ia = r1_pins[0].moved(pya.DVector(r1_dx, lift)).center()
r1_ga = r1_pins[-1].moved(pya.DVector(r1_dx, lift)).center()

# RB on its own beyond the array, both ends down
rb_box = rb.dbbox()
rb_x = snap(ring_right + 1.0 + 3.0 - rb_box.left)
rb_y = snap(cf_top + 2.0)
place(top, rb, rb_x, rb_y)
rb_pins = pins(rb, pya.DTrans(rb_x, rb_y))
rb_sb = rb_pins[0].center()
rb_vss = rb_pins[-1].center()
band_top = max(cc_top, rb_y + rb_box.top, lift + r1_box.top)

# ga: R1's end into CC's bottom plate, and MA's gate up into it
stack("Metal1", "Metal5", r1_ga.x, r1_ga.y)
horizontal("Metal5", r1_ga.x - 0.15, cc_x, r1_ga.y, width=0.6)
ga_via = cc_bottom - 0.7
rect(top, "Metal5", ga_x - 0.5, ga_via - 0.5, ga_x + 0.5, cc_bottom + 0.1)
via(top, "Metal4", "Metal5", ga_x, ga_via)
vertical("Metal4", ga_x, row_y(ma[0]) + CONTACT_Y, ga_via + 0.15)

# ia: R1's end along the top to the right strap, the left strap down to CF's top plates
ia_line = snap(band_top + 1.5)
via(top, "Metal1", "Metal2", r1_ia.x, r1_ia.y)
vertical("Metal2", r1_ia.x, r1_ia.y - 0.15, ia_line + 0.15)
horizontal("Metal2", r1_ia.x - 0.15, STRAP_RIGHT["ia"] + 0.15, ia_line)
via(top, "Metal2", "Metal3", STRAP_RIGHT["ia"], ia_line)
vertical("Metal3", STRAP_RIGHT["ia"], strap_high, ia_line + 0.15)

ia_via = snap(cf_top + 1.6)
vertical("Metal3", STRAP_LEFT["ia"], ia_via - 0.15, strap_low)
stack("Metal3", "TopMetal1", STRAP_LEFT["ia"], ia_via)
rect(top, "TopMetal1", STRAP_LEFT["ia"] - 1.0, cf_plate_top - 1.0, STRAP_LEFT["ia"] + 1.0, ia_via + 0.82)

# sb: the right strap down to RB
vertical("Metal3", STRAP_RIGHT["sb"], rb_sb.y - 0.15, strap_low)
via(top, "Metal2", "Metal3", STRAP_RIGHT["sb"], rb_sb.y)
horizontal("Metal2", STRAP_RIGHT["sb"] - 0.15, rb_sb.x + 0.15, rb_sb.y)
via(top, "Metal1", "Metal2", rb_sb.x, rb_sb.y)

# vss: MA's source through the ring to CF's bottom plates, and RB's end to them
spine_x = col_x(ma[1]) + right_x
spine_low = snap(cf_top + 1.0)
vertical("Metal4", spine_x, spine_low - 0.15, row_y(ma[0]) + SOURCE_Y)
stack("Metal1", "Metal4", spine_x, row_y(0) + UNIT_W / 2)
via(top, "Metal4", "Metal5", spine_x, spine_low)
rect(top, "Metal5", spine_x - 0.3, cf_top - 0.3, spine_x + 0.3, spine_low + 0.15)
stack("Metal1", "Metal5", rb_vss.x, rb_vss.y)
rect(top, "Metal5", rb_vss.x - 0.3, cf_top - 0.3, rb_vss.x + 0.3, rb_vss.y + 0.1)

# xi: CC's top plate down to Metal2
xi_x = cc_x + 4.0
xi_y = cc_bottom - 3.0
stack("Metal2", "TopMetal1", xi_x, xi_y)
rect(top, "TopMetal1", xi_x - 1.0, xi_y - 0.82, xi_x + 1.0, cc_y + top_plate(cc).bottom + 1.0)

# ports
port(top, "Metal2", "xi", xi_x - 0.15, xi_y - 0.25, xi_x + 0.15, xi_y + 0.25)
port(top, "Metal2", "ia", STRAP_RIGHT["ia"] - 1.0, ia_line - TRACK / 2, STRAP_RIGHT["ia"] - 0.2, ia_line + TRACK / 2)
port(top, "Metal2", "vbp", vbp_x - 0.15, middle_y - 0.5, vbp_x + 0.15, middle_y + 0.5)
port(top, "Metal2", "vcn", vcn_x - 0.15, vcn_y - 0.1, vcn_x + 0.15, vcn_y + 0.8)
via(top, "Metal1", "Metal2", ring_left + 0.5, row_y(centre))
port(top, "Metal2", "vss", ring_left + 0.35, row_y(centre) - 0.5, ring_left + 0.65, row_y(centre) + 0.5)

# corner at the origin
box = top.bbox()
top.transform(pya.Trans(-box.left, -box.bottom))

write(layout, top, "build/gds/regulator.gds")
