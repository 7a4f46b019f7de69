import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from draw import device, gate_contact, mos_strips, new_layout, place, port, rect, via, write

# amplifier, stacked gates from vss_xo (left) to xo (right)
AMP_GATES = 6
AMP_W, AMP_L = 0.3, 0.13

# load capacitor units, rows bottom to top, one net in each column and C1 in the middle
CAP_UNIT = 54.0
CAP_ROWS = [["C2A", "C1A", "C2B"], ["C2C", "C1B", "C2D"]]

# xi and xo plates face each other across the gap, and the xo link passes over the C1 column.
# Both are kept 8 um apart, because at 4 um they added 7 fF between the pins.
CAP_GAP = 8.0
OVERHEAD = 8.0

# servo rows, bottom to top
SINK_COUNT = 10
SINK_W, SINK_L, SINK_PITCH = 0.5, 40.0, 2.0
SOURCE_COUNT = 5
SOURCE_W, SOURCE_L, SOURCE_PITCH = 1.0, 20.0, 2.4
PAIR_UNITS = ["dummy", "MSA", "MSB", "MSB", "MSA", "dummy"]
PAIR_W, PAIR_L, PAIR_PITCH = 1.0, 2.0, 2.4

TRACK = 0.3
JOG = 0.3
GATE_GAP = 0.35
DROP = 3.0

sinks = [f"MNS{index}" for index in range(1, SINK_COUNT + 1)]
SINK_UNITS = ["dummy"] + sinks[:SINK_COUNT // 2] + ["MND"] + sinks[SINK_COUNT // 2:] + ["dummy"]
sources = [f"MS{index}" for index in range(1, SOURCE_COUNT + 1)]
SOURCE_UNITS = ["dummy"] + sources[:SOURCE_COUNT // 2] + ["MT"] + sources[SOURCE_COUNT // 2:] + ["dummy"]

layout, top = new_layout("pierce_amp")


def vertical(layer_name, x, y1, y2, width=TRACK):
    rect(top, layer_name, x - width / 2, y1, x + width / 2, y2)


def jog(layer_name, x1, x2, y, width=JOG):
    rect(top, layer_name, x1, y - width / 2, x2, y + width / 2)


# the kit's via stack leaves its inner levels under the minimum metal area, so each gets a pad
LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def stack(bottom, upper, x, y):
    via(top, bottom, upper, x, y)
    inner = LEVELS[LEVELS.index(bottom) + 1:LEVELS.index(upper)]
    for name in inner:
        if name != "Metal5":
            rect(top, name, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def gate_tap(x, y0, width, upper):
    # poly contact above the channel at any point along a long gate
    y = y0 + width + GATE_GAP
    rect(top, "GatPoly", x - 0.15, y0 + width, x + 0.15, y)
    via(top, "GatPoly", upper, x, y)
    rect(top, "Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    return y


def dummy_plate(x0, y0, width, length):
    # a dummy's source, drain and gate are one metal1 plate on its tap's net
    gate_contact(top, x0, y0, width, length, upper="Metal1", gap=GATE_GAP)
    rect(top, "Metal1", x0 + 0.07, y0, x0 + length + 0.61, y0 + width + GATE_GAP + 0.16)


def unit(cell, x0, y0, length, flipped=False):
    # a flipped unit is mirrored about its own middle, so source and drain swap ends
    if flipped:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, x0 + length + 0.68, y0)))
    else:
        place(top, cell, x0, y0)


def tap(kind, x, y, width, height):
    cell = device(layout, kind, w=f"{width:.2f}u", l=f"{height:.2f}u")
    place(top, cell, x, y)


# sink row: MND between the two halves of the MNS stack, substrate ties all round
sink_x, sink_y = 3.0, 3.0
sink = device(layout, "nmos", w=f"{SINK_W}u", l=f"{SINK_L}u", ng="1")
sink_source, sink_drain, sink_gate = mos_strips(SINK_L)
sink_end = SINK_L + 0.68
sink_rows = [sink_y + index * SINK_PITCH for index in range(len(SINK_UNITS))]
sink_left = sink_x - 2.0
sink_right = sink_x + sink_end + 2.7
sink_track = {"xi": sink_x + sink_end + 0.8, "bias": sink_x + sink_end + 1.6}
sink_bottom = sink_y - 2.0
sink_top = sink_rows[-1] + SINK_W + GATE_GAP + 2.0

# the MNS units alternate in direction, so each link in the stack is a short strap at one end
row_of = {name: index for index, name in enumerate(SINK_UNITS)}


def sink_flipped(name):
    return name.startswith("MNS") and int(name[3:]) % 2 == 0


def strip_x(name, terminal):
    left = (terminal == "source") != sink_flipped(name)
    strip = sink_source if left else sink_drain
    return sink_x + (strip[0] + strip[1]) / 2, left


for name, y0 in zip(SINK_UNITS, sink_rows):
    unit(sink, sink_x, y0, SINK_L, sink_flipped(name))
    middle = y0 + SINK_W / 2
    if name == "dummy":
        dummy_plate(sink_x, y0, SINK_W, SINK_L)
        jog("Metal1", sink_left + 0.82, sink_x + sink_source[1], middle)
        continue
    gate_contact(top, sink_x, y0, SINK_W, SINK_L, gap=GATE_GAP)

for first, second in zip(sinks, sinks[1:]):
    x, _ = strip_x(first, "source")
    low, high = row_of[first], row_of[second]
    if high - low == 1:
        vertical("Metal1", x, sink_rows[low], sink_rows[high] + SINK_W, width=0.16)
    else:
        for row in (low, high):
            via(top, "Metal1", "Metal2", x, sink_rows[row] + SINK_W / 2)
        vertical("Metal2", x, sink_rows[low] + SINK_W / 2 - 0.1, sink_rows[high] + SINK_W / 2 + 0.1)

# stack ends, MND and the bias line
x, left = strip_x(sinks[-1], "source")
middle = sink_rows[row_of[sinks[-1]]] + SINK_W / 2
if left:
    jog("Metal1", sink_left + 0.82, x, middle)
else:
    jog("Metal1", x, sink_right + 0.18, middle)

xi_middle = sink_rows[row_of[sinks[0]]] + SINK_W / 2
jog("Metal1", sink_x + sink_drain[0], sink_track["xi"] + 0.15, xi_middle)
via(top, "Metal1", "Metal2", sink_track["xi"], xi_middle)

diode_row = sink_rows[row_of["MND"]]
diode_middle = diode_row + SINK_W / 2
jog("Metal1", sink_left + 0.82, sink_x + sink_source[1], diode_middle)
jog("Metal1", sink_x + sink_drain[0], sink_track["bias"] + 0.15, diode_middle)
via(top, "Metal1", "Metal2", sink_track["bias"], diode_middle)

gate_x = sink_x + sink_gate
gate_y = [y0 + SINK_W + GATE_GAP for y0 in sink_rows]
vertical("Metal2", gate_x, gate_y[1] - 0.1, gate_y[-2] + 0.1)
diode_gate = diode_row + SINK_W + GATE_GAP
jog("Metal3", gate_x - 0.15, sink_track["bias"] + 0.15, diode_gate, width=0.2)
via(top, "Metal2", "Metal3", gate_x, diode_gate)
via(top, "Metal2", "Metal3", sink_track["bias"], diode_gate)

# substrate ties: two columns joined by two rows
height = sink_top - sink_bottom
width = sink_right - sink_left - 2.0
for x in (sink_left, sink_right):
    tap("ptap1", x, sink_bottom, 1.0, height)
for y in (sink_bottom, sink_top - 1.0):
    tap("ptap1", sink_left + 1.5, y, width, 1.0)
    rect(top, "Metal1", sink_left + 0.5, y + 0.2, sink_right + 0.5, y + 0.8)

# current source row in a well on vdd: MT among the MS units
source_x = sink_right + 6.0
source_y = sink_y + 2.0
source = device(layout, "pmos", w=f"{SOURCE_W}u", l=f"{SOURCE_L}u", ng="1")
source_source, source_drain, source_gate = mos_strips(SOURCE_L)
source_rows = [source_y + index * SOURCE_PITCH for index in range(len(SOURCE_UNITS))]
source_tap = source_x - 2.0
source_track = {"tail": source_x + SOURCE_L + 1.3, "bias": source_x + SOURCE_L + 2.1}
source_right_tap = source_x + SOURCE_L + 2.9
reach = {"tail": [], "bias": []}

for name, y0 in zip(SOURCE_UNITS, source_rows):
    place(top, source, source_x, y0)
    middle = y0 + SOURCE_W / 2
    jog("Metal1", source_tap + 0.82, source_x + source_source[1], middle)
    if name == "dummy":
        dummy_plate(source_x, y0, SOURCE_W, SOURCE_L)
        continue
    gate_contact(top, source_x, y0, SOURCE_W, SOURCE_L, gap=GATE_GAP)
    net = "tail" if name == "MT" else "bias"
    jog("Metal1", source_x + source_drain[0], source_track[net] + 0.15, middle)
    via(top, "Metal1", "Metal2", source_track[net], middle)
    reach[net].append(middle)

source_bottom = source_rows[0] - 1.0
source_height = source_rows[-1] + SOURCE_W + GATE_GAP + 1.2 - source_bottom

# a well tie at each end, because the far end of a 20 um channel breaks LU.a with one
for x in (source_tap, source_right_tap):
    tap("ntap1", x, source_bottom, 1.0, source_height)
    stack("Metal1", "Metal3", x + 0.5, source_bottom + 0.5)
jog("Metal3", source_tap + 0.35, source_right_tap + 0.65, source_bottom + 0.5)
rect(top, "NWell", source_tap - 0.24, source_bottom - 0.24, source_right_tap + 1.24,
     source_bottom + source_height + 0.24)
vbs_x = source_x + source_gate
vbs_top = source_bottom + source_height + 2.5
vertical("Metal2", vbs_x, source_rows[1] + SOURCE_W + GATE_GAP - 0.1, vbs_top)

# steering pair, interdigitated in a well of its own on tail
pair_x = source_right_tap + 7.0
pair_y = source_y + SOURCE_PITCH
pair = device(layout, "pmos", w=f"{PAIR_W}u", l=f"{PAIR_L}u", ng="1")
pair_source, pair_drain, pair_gate = mos_strips(PAIR_L)
pair_rows = [pair_y + index * PAIR_PITCH for index in range(len(PAIR_UNITS))]
pair_tap = pair_x - 2.0
pair_track = {"vss": pair_x + PAIR_L + 1.3, "xi": pair_x + PAIR_L + 2.1}
sense_x, diode_x = pair_x + 0.64, pair_x + PAIR_L + 0.04
pair_gates = {"MSA": [], "MSB": []}

for name, y0 in zip(PAIR_UNITS, pair_rows):
    place(top, pair, pair_x, y0)
    middle = y0 + PAIR_W / 2
    jog("Metal1", pair_tap + 0.82, pair_x + pair_source[1], middle)
    if name == "dummy":
        dummy_plate(pair_x, y0, PAIR_W, PAIR_L)
        continue
    pair_gates[name].append(gate_tap(sense_x if name == "MSA" else diode_x, y0, PAIR_W, "Metal2"))
    net = "vss" if name == "MSA" else "xi"
    jog("Metal1", pair_x + pair_drain[0], pair_track[net] + 0.15, middle)
    via(top, "Metal1", "Metal2", pair_track[net], middle)
    reach.setdefault(net, []).append(middle)

pair_bottom = pair_rows[0] - 1.0
pair_height = pair_rows[-1] + PAIR_W + GATE_GAP + 1.2 - pair_bottom
tap("ntap1", pair_tap, pair_bottom, 1.0, pair_height)
rect(top, "NWell", pair_tap - 0.24, pair_bottom - 0.24, pair_x + PAIR_L + 0.99, pair_bottom + pair_height + 0.24)
sense_top = pair_bottom + pair_height + 2.5
vertical("Metal2", sense_x, min(pair_gates["MSA"]) - 0.1, sense_top)
vertical("Metal2", diode_x, min(pair_gates["MSB"]) - 0.1, max(pair_gates["MSB"]) + 0.1)
diode_link = sum(pair_gates["MSB"]) / 2
jog("Metal3", diode_x - 0.15, pair_track["xi"] + 0.15, diode_link, width=0.2)
via(top, "Metal2", "Metal3", diode_x, diode_link)
via(top, "Metal2", "Metal3", pair_track["xi"], diode_link)
reach["xi"].append(diode_link)

# trunks in metal3 between the rows
tail_y = pair_bottom + 0.5
jog("Metal3", source_track["tail"] - 0.15, pair_tap + 0.65, tail_y)
via(top, "Metal2", "Metal3", source_track["tail"], tail_y)
stack("Metal1", "Metal3", pair_tap + 0.5, tail_y)
reach["tail"].append(tail_y)
vertical("Metal2", source_track["tail"], min(reach["tail"]) - 0.15, max(reach["tail"]) + 0.15)

bias_y = source_bottom + source_height + 0.6
jog("Metal3", sink_track["bias"] - 0.15, source_track["bias"] + 0.15, bias_y)
for x in (sink_track["bias"], source_track["bias"]):
    via(top, "Metal2", "Metal3", x, bias_y)
vertical("Metal2", sink_track["bias"], diode_middle - 0.15, bias_y + 0.15)
vertical("Metal2", source_track["bias"], min(reach["bias"]) - 0.15, bias_y + 0.15)

vss_y = sink_top - 0.5
xi_y = sink_top + 1.5
vertical("Metal2", pair_track["vss"], min(reach["vss"]) - 0.15, vss_y + 0.15)
via(top, "Metal2", "Metal3", pair_track["vss"], vss_y)
vertical("Metal2", pair_track["xi"], min(reach["xi"]) - 0.15, xi_y + 0.15)
via(top, "Metal2", "Metal3", pair_track["xi"], xi_y)
vertical("Metal2", sink_track["xi"], xi_middle - 0.15, xi_y + 0.15)
via(top, "Metal2", "Metal3", sink_track["xi"], xi_y)
stack("Metal1", "Metal3", sink_right + 0.5, vss_y)

# capacitor array above the rows, bottom plates joined in metal5
cap_pitch = CAP_UNIT + 1.2 + CAP_GAP
cap_x, cap_y = 0.0, xi_y + 8.0
columns = len(CAP_ROWS[0])
array_width = columns * cap_pitch - CAP_GAP
array_height = len(CAP_ROWS) * cap_pitch - CAP_GAP
capacitor = device(layout, "cmim", w=f"{CAP_UNIT}u", l=f"{CAP_UNIT}u")
for row, names in enumerate(CAP_ROWS):
    for column, name in enumerate(names):
        place(top, capacitor, cap_x + column * cap_pitch + 0.6, cap_y + row * cap_pitch + 0.6)
rect(top, "Metal5", cap_x, cap_y, cap_x + array_width, cap_y + array_height)

# top plates: each column bridged in topmetal1, the xo columns joined over the array
column_net = []
for column in range(columns):
    nets = {"xi" if rows[column].startswith("C1") else "xo" for rows in CAP_ROWS}
    assert len(nets) == 1, f"column {column} mixes C1 and C2"
    column_net.append(nets.pop())
plate_low = 0.6 + 0.54
plate_high = 0.6 + CAP_UNIT - 0.54
overhead_y = cap_y + array_height + OVERHEAD
for column, net in enumerate(column_net):
    centre = cap_x + column * cap_pitch + 0.6 + CAP_UNIT / 2
    for row in range(len(CAP_ROWS) - 1):
        y1 = cap_y + row * cap_pitch + plate_high - 2.0
        y2 = cap_y + (row + 1) * cap_pitch + plate_low + 2.0
        rect(top, "TopMetal1", centre - 5.0, y1, centre + 5.0, y2)
    if net == "xo":
        y1 = cap_y + (len(CAP_ROWS) - 1) * cap_pitch + plate_high - 2.0
        rect(top, "TopMetal1", centre - DROP / 2, y1, centre + DROP / 2, overhead_y + DROP)
xo_columns = [column for column, net in enumerate(column_net) if net == "xo"]
xi_columns = [column for column, net in enumerate(column_net) if net == "xi"]
assert xi_columns == list(range(xi_columns[0], xi_columns[-1] + 1)), "C1 columns must be adjacent"
assert xo_columns[-1] == xi_columns[-1] + 1, "a C2 column must follow C1"
rect(top, "TopMetal1", cap_x + xo_columns[0] * cap_pitch + 0.6 + CAP_UNIT / 2 - DROP / 2, overhead_y,
     cap_x + xo_columns[-1] * cap_pitch + 0.6 + CAP_UNIT / 2 + DROP / 2, overhead_y + DROP)
for column in xi_columns[1:]:
    y = cap_y + plate_low + 2.0
    rect(top, "TopMetal1", cap_x + (column - 1) * cap_pitch + 0.6 + CAP_UNIT / 2, y - DROP,
         cap_x + column * cap_pitch + 0.6 + CAP_UNIT / 2, y)

# amplifier under the gap after the last C1 column, xi dropping from its left and xo from its right
amp = device(layout, "nmos", w=f"{AMP_W}u", l=f"{AMP_L}u", ng="1")
amp_source, amp_drain, amp_gate = mos_strips(AMP_L)
amp_pitch = amp_drain[0] - amp_source[0]
amp_width = AMP_GATES * amp_pitch + amp_source[0] * 2 + 0.16
gap_centre = cap_x + (xi_columns[-1] + 1) * cap_pitch - CAP_GAP / 2
amp_x = round(gap_centre - amp_width / 2, 2)
amp_y = xi_y + 1.5
for index in range(AMP_GATES):
    place(top, amp, amp_x + index * amp_pitch, amp_y)

# inner strips lengthened to the minimum metal1 area
for index in range(1, AMP_GATES):
    x = amp_x + index * amp_pitch + amp_source[0]
    rect(top, "Metal1", x, amp_y - 0.3, x + 0.16, amp_y + AMP_W)

# one poly bar over every gate, contacted at each
bar_y = amp_y + AMP_W + 0.4
first = amp_x + amp_gate
last = amp_x + (AMP_GATES - 1) * amp_pitch + amp_gate
rect(top, "GatPoly", first - AMP_L / 2, amp_y + AMP_W + 0.18, last + AMP_L / 2, bar_y + 0.15)
for index in range(AMP_GATES):
    via(top, "GatPoly", "Metal1", amp_x + index * amp_pitch + amp_gate, bar_y)
rect(top, "Metal1", first - 0.15, bar_y - 0.16, last + 0.15, bar_y + 0.16)
amp_xi = (first + last) / 2
via(top, "Metal1", "Metal2", amp_xi, bar_y)
vertical("Metal2", amp_xi, xi_y - 0.15, bar_y + 0.1)
via(top, "Metal2", "Metal3", amp_xi, xi_y)

# xi: drop from the C1 plate onto the trunk, which runs on to the amplifier's gates
xi_drop = cap_x + xi_columns[-1] * cap_pitch + 0.6 + plate_high - 10.0
stack("Metal3", "TopMetal1", xi_drop, xi_y)
rect(top, "TopMetal1", xi_drop - DROP / 2, xi_y - 0.82, xi_drop + DROP / 2, cap_y + plate_low + 2.0)
jog("Metal3", sink_track["xi"] - 0.15, amp_xi + 0.15, xi_y)

# vss_xo: source strip to a metal5 tab under the array
amp_left = amp_x + amp_source[0]
tab_x = amp_left - 1.4
jog("Metal1", tab_x - 0.4, amp_left + 0.16, amp_y - 0.05, width=0.7)
stack("Metal1", "Metal5", tab_x, amp_y - 0.05)
rect(top, "Metal5", tab_x - 0.4, amp_y - 0.4, tab_x + 0.4, cap_y + 0.5)

# xo: drain strip to the first C2 plate beyond the gap
amp_right = amp_x + AMP_GATES * amp_pitch + amp_source[0]
xo_drop = cap_x + xo_columns[-1] * cap_pitch + 0.6 + plate_low + 5.0 + DROP / 2
jog("Metal1", amp_right, xo_drop + 0.4, amp_y - 0.05, width=0.7)
stack("Metal1", "TopMetal1", xo_drop, amp_y - 0.05)
rect(top, "TopMetal1", xo_drop - DROP / 2, amp_y - 0.9, xo_drop + DROP / 2, cap_y + plate_low + 2.0)

# substrate tie beside the amplifier, on the vss trunk
tap("ptap1", amp_x - 0.5, vss_y - 0.5, amp_width + 1.0, 1.0)
jog("Metal3", sink_right + 0.35, amp_x + 0.15, vss_y)
stack("Metal1", "Metal3", amp_x, vss_y)

# ports
port(top, "Metal1", "vss", sink_left + 0.1, sink_y + 8.0, sink_left + 0.9, sink_y + 10.0)
port(top, "Metal1", "vdd", source_tap + 0.1, source_y + 4.0, source_tap + 0.9, source_y + 6.0)
port(top, "Metal2", "vbs", vbs_x - TRACK / 2, vbs_top - 1.0, vbs_x + TRACK / 2, vbs_top)
port(top, "Metal2", "sense", sense_x - TRACK / 2, sense_top - 1.0, sense_x + TRACK / 2, sense_top)
port(top, "Metal3", "xi", xi_drop - 6.0, xi_y - JOG / 2, xi_drop - 4.0, xi_y + JOG / 2)
port(top, "Metal1", "xo", amp_right + 2.0, amp_y - 0.4, amp_right + 4.0, amp_y + 0.3)
port(top, "Metal2", "vss_xo", tab_x - 0.15, amp_y - 0.3, tab_x + 0.15, amp_y + 0.2)

# corner at the origin
box = top.bbox()
top.transform(pya.Trans(-box.left, -box.bottom))

write(layout, top, "build/gds/pierce_amp.gds")
