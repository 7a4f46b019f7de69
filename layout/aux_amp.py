import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from draw import device, gate_contact, mos_strips, new_layout, place, port, rect, via, write

# load row, left to right once the cell is turned; each stack's upper unit has its source on the
# stack's middle node and its lower unit has its source on vss
UNITS = ["dummy", "NLA1", "NO1", "NLB1", "NLB2", "NO2", "NLA2", "dummy"]
SOURCE = {"NLA1": "load_a", "NLB1": "load_b", "NO1": "load_output"}
DRAIN = {"NLA1": "iaux", "NLB1": "iaux", "NO1": "vcas",
         "NLA2": "load_a", "NLB2": "load_b", "NO2": "load_output"}

UNIT_W, UNIT_L, UNIT_PITCH = 1.0, 5.0, 2.4
INPUT_W, INPUT_L = 4.0, 2.0

TRACK = 0.3
JOG = 0.3
GATE_GAP = 0.35

layout, top = new_layout("aux_amp")


def vertical(layer_name, x, y1, y2, width=TRACK):
    rect(top, layer_name, x - width / 2, y1, x + width / 2, y2)


def jog(layer_name, x1, x2, y):
    rect(top, layer_name, x1, y - JOG / 2, x2, y + JOG / 2)


# load row with a dummy at each end, substrate tie along its sources
unit = device(layout, "nmos", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng="1")
source, drain, gate_x = mos_strips(UNIT_L)
tap_x = -2.0
tap_metal_right = tap_x + 0.92
track_x = {"iaux": 6.3, "vcas": 7.1, "load_a": 7.9, "load_b": 8.7, "load_output": 9.5}
row_y = [index * UNIT_PITCH for index in range(len(UNITS))]
reach = {net: [] for net in track_x}

for name, y0 in zip(UNITS, row_y):
    place(top, unit, 0.0, y0)
    middle = y0 + UNIT_W / 2
    if name == "dummy":
        gate_contact(top, 0.0, y0, UNIT_W, UNIT_L, upper="Metal1", gap=GATE_GAP)
        rect(top, "Metal1", source[0], y0, drain[1], y0 + UNIT_W + GATE_GAP + 0.16)
        jog("Metal1", tap_metal_right - 0.1, source[1], middle)
        continue
    gate_contact(top, 0.0, y0, UNIT_W, UNIT_L, gap=GATE_GAP)

    # source to vss at the tie, or over the row in metal3 to its stack's middle node
    net = SOURCE.get(name)
    if net is None:
        jog("Metal1", tap_metal_right - 0.1, source[1], middle)
    else:
        jog("Metal1", -0.6, source[1], middle)
        via(top, "Metal1", "Metal3", -0.45, middle)
        rect(top, "Metal2", -0.6, middle - 0.25, -0.3, middle + 0.25)
        jog("Metal3", -0.6, track_x[net] + 0.15, middle)
        via(top, "Metal2", "Metal3", track_x[net], middle)
        reach[net].append(middle)

    net = DRAIN[name]
    jog("Metal1", drain[0], track_x[net] + 0.15, middle)
    via(top, "Metal1", "Metal2", track_x[net], middle)
    reach[net].append(middle)

# gate line, joined to iaux at the middle of the row
gate_y = [y0 + UNIT_W + GATE_GAP for y0 in row_y]
vertical("Metal2", gate_x, gate_y[1] - 0.1, gate_y[-2] + 0.1)
centre_y = gate_y[len(UNITS) // 2 - 1]
rect(top, "Metal3", gate_x - 0.15, centre_y - 0.1, track_x["iaux"] + 0.15, centre_y + 0.1)
via(top, "Metal2", "Metal3", gate_x, centre_y)
via(top, "Metal2", "Metal3", track_x["iaux"], centre_y)
reach["iaux"].append(centre_y)

ptap_top = row_y[-1] + UNIT_W + 1.0
ptap = device(layout, "ptap1", w="1u", l=f"{ptap_top + 1.0:.2f}u")
place(top, ptap, tap_x, -1.0)
rect(top, "Metal2", tap_x + 0.35, -0.8, tap_x + 0.65, ptap_top - 0.2)
for y in (-0.4, ptap_top - 0.6):
    via(top, "Metal1", "Metal2", tap_x + 0.5, y)

# PI in its own well beyond the row, with its well tie
input_y = ptap_top + 3.0
device_input = device(layout, "pmos", w=f"{INPUT_W}u", l=f"{INPUT_L}u", ng="1")
input_source, input_drain, _ = mos_strips(INPUT_L)
place(top, device_input, 0.0, input_y)
input_middle = input_y + INPUT_W / 2
ntap_height = INPUT_W + 2.0
ntap = device(layout, "ntap1", w="1u", l=f"{ntap_height:.2f}u")
place(top, ntap, tap_x, input_y - 1.0)
jog("Metal1", tap_metal_right - 0.1, input_source[1], input_middle)
rect(top, "Metal2", tap_x + 0.35, input_y - 0.8, tap_x + 0.65, input_y + ntap_height - 1.2)
for y in (input_y - 0.4, input_y + ntap_height - 1.6):
    via(top, "Metal1", "Metal2", tap_x + 0.5, y)
rect(top, "NWell", tap_x - 0.24, input_y - 1.24, INPUT_L + 0.99, input_y + ntap_height - 0.76)

jog("Metal1", input_drain[0], track_x["vcas"] + 0.15, input_middle)
via(top, "Metal1", "Metal2", track_x["vcas"], input_middle)
reach["vcas"].append(input_middle)
vx_x, vx_y = gate_contact(top, 0.0, input_y, INPUT_W, INPUT_L, gap=GATE_GAP)

for net, places in reach.items():
    vertical("Metal2", track_x[net], min(places) - 0.15, max(places) + 0.15)

# ports
port(top, "Metal2", "vss", tap_x + 0.35, 4.0, tap_x + 0.65, 6.0)
port(top, "Metal2", "vdd", tap_x + 0.35, input_middle - 1.0, tap_x + 0.65, input_middle + 1.0)
port(top, "Metal2", "vx", vx_x - TRACK / 2, vx_y - 0.1, vx_x + TRACK / 2, vx_y + 1.0)
port(top, "Metal2", "iaux", track_x["iaux"] - TRACK / 2, centre_y - 0.5, track_x["iaux"] + TRACK / 2, centre_y + 0.5)
port(top, "Metal2", "vcas", track_x["vcas"] - TRACK / 2, input_middle - 1.0, track_x["vcas"] + TRACK / 2, input_middle)

# turn so that the row runs along x, with the corner at the origin
top.transform(pya.Trans(pya.Trans.R270))
box = top.bbox()
top.transform(pya.Trans(-box.left, -box.bottom))

write(layout, top, "build/gds/aux_amp.gds")
