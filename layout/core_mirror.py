import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from draw import device, gate_contact, mos_strips, new_layout, place, port, rect, via, write

# unit order along each row, left to right once the cell is turned
UNITS = ["dummy", "PO1", "PO2", "PO3", "PO4", "PA", "PB", "PR", "PO5", "PO6", "PO7", "PO8", "dummy"]
CASCODES = ["dummy", "CA", "CB", "CR", "dummy"]

DRAIN = {"PB": "diode_drain", "PA": "return_drain", "PR": "replica_drain"}
CASCODE_DRAIN = {"CB": "vbp", "CA": "ia", "CR": "iaux"}
CASCODE_SOURCE = {"CB": "diode_drain", "CA": "return_drain", "CR": "replica_drain"}

UNIT_W, UNIT_L, UNIT_PITCH = 1.0, 10.0, 2.4
CASCODE_W, CASCODE_L, CASCODE_PITCH = 4.0, 2.0, 5.4
OUTPUT_W, OUTPUT_L = 8.0, 1.0

TRACK = 0.3
JOG = 0.3
GATE_GAP = 0.35

layout, top = new_layout("core_mirror")


def vertical(layer_name, x, y1, y2, width=TRACK):
    rect(top, layer_name, x - width / 2, y1, x + width / 2, y2)


def jog(layer_name, x1, x2, y):
    rect(top, layer_name, x1, y - JOG / 2, x2, y + JOG / 2)


def dummy_plate(x0, y0, width, length, reach):
    # a dummy's source, drain and gate are one metal1 plate on vdd
    y_top = y0 + width + GATE_GAP + 0.16
    rect(top, "Metal1", min(x0 + 0.07, reach[0]), y0, max(x0 + length + 0.61, reach[1]), y_top)


# main row: PB, PA, PR and eight PO units with a dummy at each end
unit = device(layout, "pmos", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng="1")
source, drain, gate_x = mos_strips(UNIT_L)
left_tap_x = -2.0
tap_metal_right = left_tap_x + 0.92
track_x = {"vx": 11.3, "return_drain": 12.1, "diode_drain": 12.9, "replica_drain": 13.7}
row_y = [index * UNIT_PITCH for index in range(len(UNITS))]
jog_y = {}

for name, y0 in zip(UNITS, row_y):
    place(top, unit, 0.0, y0)
    middle = y0 + UNIT_W / 2
    jog("Metal1", tap_metal_right - 0.1, source[1], middle)
    if name == "dummy":
        gate_contact(top, 0.0, y0, UNIT_W, UNIT_L, upper="Metal1", gap=GATE_GAP)
        dummy_plate(0.0, y0, UNIT_W, UNIT_L, (source[0], drain[1]))
        continue
    gate_contact(top, 0.0, y0, UNIT_W, UNIT_L, gap=GATE_GAP)
    net = DRAIN.get(name, "vx")
    jog("Metal1", drain[0], track_x[net] + 0.15, middle)
    via(top, "Metal1", "Metal2", track_x[net], middle)
    jog_y[name] = middle

centre_y = row_y[len(UNITS) // 2] + UNIT_W + GATE_GAP
vertical("Metal2", gate_x, row_y[1] + UNIT_W + GATE_GAP - 0.1, row_y[-2] + UNIT_W + GATE_GAP + 0.1)

# cascode row, centred on the main row
cascode = device(layout, "pmos", w=f"{CASCODE_W}u", l=f"{CASCODE_L}u", ng="1")
cascode_source, cascode_drain, cascode_gate = mos_strips(CASCODE_L)
cascode_x = 15.0
cascode_span = (len(CASCODES) - 1) * CASCODE_PITCH + CASCODE_W
cascode_base = round((row_y[-1] + UNIT_W) / 2 - cascode_span / 2, 2)
cascode_track_x = {"ia": 18.3, "iaux": 19.1, "vbp": 19.9}
right_tap_x = 20.6
link_y = {}

for index, name in enumerate(CASCODES):
    y0 = cascode_base + index * CASCODE_PITCH
    place(top, cascode, cascode_x, y0)
    if name == "dummy":
        gate_contact(top, cascode_x, y0, CASCODE_W, CASCODE_L, upper="Metal1", gap=GATE_GAP)
        dummy_plate(cascode_x, y0, CASCODE_W, CASCODE_L, (cascode_x, right_tap_x + 0.2))
        continue
    gate_contact(top, cascode_x, y0, CASCODE_W, CASCODE_L, gap=GATE_GAP)

    # source to its unit's drain track, over the tracks in metal3
    net = CASCODE_SOURCE[name]
    y = y0 + 1.0
    jog("Metal1", cascode_x - 0.6, cascode_x + cascode_source[1], y)
    via(top, "Metal1", "Metal3", cascode_x - 0.45, y)
    rect(top, "Metal2", cascode_x - 0.6, y - 0.25, cascode_x - 0.3, y + 0.25)
    jog("Metal3", track_x[net] - 0.15, cascode_x - 0.3, y)
    via(top, "Metal2", "Metal3", track_x[net], y)
    link_y[net] = y

    # drain to its own track
    out = CASCODE_DRAIN[name]
    y = y0 + CASCODE_W / 2
    jog("Metal1", cascode_x + cascode_drain[0], cascode_track_x[out] + 0.15, y)
    via(top, "Metal1", "Metal2", cascode_track_x[out], y)
    link_y[out] = y

for name, net in DRAIN.items():
    low, high = sorted((jog_y[name], link_y[net]))
    vertical("Metal2", track_x[net], low - 0.15, high + 0.15)

cascode_gate_x = cascode_x + cascode_gate
cascode_gate_y = [cascode_base + index * CASCODE_PITCH + CASCODE_W + GATE_GAP for index in (1, 3)]
vertical("Metal2", cascode_gate_x, cascode_gate_y[0] - 0.1, cascode_gate_y[1] + 0.1)

# vbp from CB's drain to the middle of the gate line
rect(top, "Metal3", gate_x - 0.15, centre_y - 0.1, cascode_track_x["vbp"] + 0.15, centre_y + 0.1)
via(top, "Metal2", "Metal3", gate_x, centre_y)
via(top, "Metal2", "Metal3", cascode_track_x["vbp"], centre_y)
for net in ("ia", "iaux"):
    vertical("Metal2", cascode_track_x[net], link_y[net] - 0.3, link_y[net] + 0.3)
vertical("Metal2", cascode_track_x["vbp"], link_y["vbp"] - 0.15, centre_y + 0.3)

# PC above the cascode row
output = device(layout, "pmos", w=f"{OUTPUT_W}u", l=f"{OUTPUT_L}u", ng="1")
output_source, output_drain, _ = mos_strips(OUTPUT_L)
output_y = cascode_base + cascode_span + 2.0
place(top, output, cascode_x, output_y)
output_middle = output_y + OUTPUT_W / 2
jog("Metal1", track_x["vx"] - 0.15, cascode_x + output_source[1], output_middle)
via(top, "Metal1", "Metal2", track_x["vx"], output_middle)
vx_low = min(jog_y[name] for name in UNITS if name.startswith("PO"))
vertical("Metal2", track_x["vx"], vx_low - 0.15, output_middle + 0.15)

iout_x = cascode_x + output_drain[1] + 1.0
jog("Metal1", cascode_x + output_drain[0], iout_x + 0.15, output_middle)
via(top, "Metal1", "Metal2", iout_x, output_middle)
port(top, "Metal2", "iout", iout_x - TRACK / 2, output_middle - 1.0, iout_x + TRACK / 2, output_middle + 1.0)

vcas_x, vcas_y = gate_contact(top, cascode_x, output_y, OUTPUT_W, OUTPUT_L, gap=GATE_GAP)
port(top, "Metal2", "vcas", vcas_x - TRACK / 2, vcas_y - 0.1, vcas_x + TRACK / 2, vcas_y + 1.5)

# well ties on both sides, joined to vdd in metal3 below and above the rows
bottom = min(row_y[0], cascode_base) - 2.0
height = max(row_y[-1] + UNIT_W, output_y + OUTPUT_W + GATE_GAP) + 2.0 - bottom
tap = device(layout, "ntap1", w="1u", l=f"{height:.2f}u")
for x in (left_tap_x, right_tap_x):
    place(top, tap, x, bottom)
    rect(top, "Metal2", x + 0.35, bottom + 0.2, x + 0.65, bottom + height - 0.2)
    for y in (bottom + 0.6, bottom + height - 0.6):
        via(top, "Metal1", "Metal3", x + 0.5, y)
for y in (bottom + 0.6, bottom + height - 0.6):
    rect(top, "Metal3", left_tap_x + 0.35, y - 0.1, right_tap_x + 0.65, y + 0.1)

rect(top, "NWell", left_tap_x - 0.24, bottom - 0.24, right_tap_x + 1.24, bottom + height + 0.24)

# ports
port(top, "Metal2", "vdd", left_tap_x + 0.35, centre_y - 1.0, left_tap_x + 0.65, centre_y + 1.0)
for net, y in (("vbp", centre_y), ("ia", link_y["ia"]), ("iaux", link_y["iaux"])):
    x = cascode_track_x[net]
    port(top, "Metal2", net, x - TRACK / 2, y - 0.3, x + TRACK / 2, y + 0.3)
port(top, "Metal2", "vx", track_x["vx"] - TRACK / 2, centre_y - 1.0, track_x["vx"] + TRACK / 2, centre_y + 1.0)
port(top, "Metal2", "vcp", cascode_gate_x - TRACK / 2, cascode_gate_y[0] - 0.1, cascode_gate_x + TRACK / 2, cascode_gate_y[0] + 0.1)

# turn so that the rows run along x, with the corner at the origin
top.transform(pya.Trans(pya.Trans.R270))
box = top.bbox()
top.transform(pya.Trans(-box.left, -box.bottom))

write(layout, top, "build/gds/core_mirror.gds")
