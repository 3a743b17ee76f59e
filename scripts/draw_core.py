import os
import sys

kit = os.environ["KLAYOUT_PATH"]
sys.path[0:0] = [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# device sizes: name, model, w, l, drain, gate, source (resistors and capacitors: two nets);
# a schematic device of several fingers is listed here once for each finger
UNIT = ("10u", "84u")
DEVICES = """
reference        nmos  39u    34u   vbn            vbn            vss
reference_cascode nmos 20u    0.5u  iref           vcn            vbn
gate_resistor    rppd  1u     4u    iref           vcn
bias_sink        nmos  40u    34u   vcp            vbn            vss
bias_diode       pmos  1u     0.3u  bias_top       bias_top       vdd
bias_resistor    rppd  1u     10u   bias_top       vcp
base1            nmos  116u   34u   base_drain     vbn            vss
base2            nmos  116u   34u   base_drain     vbn            vss
base_cascode     nmos  60u    2u    sum            vcn            base_drain
cascode9         nmos  55u    0.5u  bit9           vcn            unit9
cascode8         nmos  35.8u  0.5u  bit8           vcn            unit8
cascode7         nmos  23.3u  0.5u  bit7           vcn            unit7
cascode6         nmos  15.2u  0.5u  bit6           vcn            unit6
cascode5         nmos  9.9u   0.5u  bit5           vcn            unit5
array_cascode    nmos  7.5u   0.5u  sum            vcn            array
switch9          nmos  32u    0.13u sum            code9          bit9
switch8          nmos  16u     0.13u sum            code8          bit8
switch7          nmos  8u     0.13u sum            code7          bit7
switch6          nmos  4u     0.13u sum            code6          bit6
switch5          nmos  2u     0.13u sum            code5          bit5
switch4          nmos  0.5u   0.13u array          code4          unit4
switch3          nmos  0.5u   0.13u array          code3          unit3
switch2          nmos  0.5u   0.13u array          code2          unit2
switch1          nmos  0.5u   0.13u array          code1          unit1
switch0          nmos  0.5u   0.13u array          code0          unit0
dump9            pmos  4u     0.13u bit9           code9          vdd
dump8            pmos  2u     0.13u bit8           code8          vdd
dump7            pmos  1u     0.13u bit7           code7          vdd
dump6            pmos  0.5u   0.13u bit6           code6          vdd
dump5            pmos  0.3u   0.13u bit5           code5          vdd
dump4            pmos  0.3u   0.13u unit4          code4          vdd
feed_cascode     nmos  2u     2u    fine_pgate     vcn            fine_feed
turn_diode       pmos  4u     8u    fine_pgate     fine_pgate     vdd
turn_source      pmos  4u     8u    fine_gate      fine_pgate     vdd
sum_source1      pmos  20u    1u    sum_mid        pgate          vdd
sum_source2      pmos  20u    1u    sum_mid        pgate          vdd
sum_source3      pmos  20u    1u    sum_mid        pgate          vdd
sum_source4      pmos  20u    1u    sum_mid        pgate          vdd
sum_source5      pmos  20u    1u    sum_mid        pgate          vdd
sum_source6      pmos  20u    1u    sum_mid        pgate          vdd
sum_source7      pmos  20u    1u    sum_mid        pgate          vdd
sum_source8      pmos  20u    1u    sum_mid        pgate          vdd
charge_source1   pmos  20u    1u    charge_mid     pgate          vdd
mirror_source1   pmos  20u    1u    mirror_mid     pgate          vdd
charge_source2   pmos  20u    1u    charge_mid     pgate          vdd
mirror_source2   pmos  20u    1u    mirror_mid     pgate          vdd
sum_cascode1     pmos  20u    0.3u  sum            vcp            sum_mid
sum_cascode2     pmos  20u    0.3u  sum            vcp            sum_mid
sum_cascode3     pmos  20u    0.3u  sum            vcp            sum_mid
sum_cascode4     pmos  20u    0.3u  sum            vcp            sum_mid
charge_cascode   pmos  20u    0.3u  ramp           vcp            charge_mid
mirror_cascode   pmos  20u    0.3u  mirror_drain   vcp            mirror_mid
discharge_bias_source pmos 1u 1.2u  discharge_bias bias_top       vdd
discharge_bias_diode nmos 2u  4u    discharge_bias discharge_bias discharge_foot
discharge_bias_resistor rppd 1u 40u discharge_foot vss
discharge_diode  nmos  40u    4u    discharge_mid  discharge_gate vss
discharge_diode_cascode nmos 40u 1u mirror_drain   discharge_bias discharge_mid
discharge_source1 nmos 40u    4u    steer_common   discharge_gate vss
discharge_source2 nmos 40u    4u    steer_common   discharge_gate vss
steer_discharge  nmos  24u    0.13u discharge_ramp chgb           steer_common
steer_discharge_dump nmos 24u 0.13u discharge_dump chg            steer_common
discharge_cascode1 nmos 40u   1u    ramp           discharge_bias discharge_ramp
discharge_cascode2 nmos 40u   1u    ramp           discharge_bias discharge_ramp
discharge_cascode_dump1 nmos 40u 1u vdd            discharge_bias discharge_dump
discharge_cascode_dump2 nmos 40u 1u vdd            discharge_bias discharge_dump
cancel4          cmim  1.64u  1.64u code4          vbn
ramp_cap1        cmim  18.26u 18.26u ramp          vss
ramp_cap2        cmim  18.26u 18.26u ramp          vss
ramp_cap3        cmim  18.26u 18.26u ramp          vss
ramp_cap4        cmim  18.26u 18.26u ramp          vss
"""

# coarse array, bottom row first; each letter is a unit (w, l of UNIT) whose drain, gate and source the legend gives,
# and a dot an empty place
UNIT_NETS = {
    "9": "unit9 vbn vss",
    "8": "unit8 vbn vss",
    "7": "unit7 vbn vss",
    "6": "unit6 vbn vss",
    "5": "unit5 vbn vss",
    "4": "unit4 vbn vss",
    "f": "fine_feed vbn vss",
    "d": "fine_gate fine_gate vss",
    "a": "unit3 fine_gate vss",
    "b": "unit2 fine_gate vss",
    "c": "unit1 fine_gate fine1_1",
    "e": "fine1_1 fine_gate vss",
    "g": "unit0 fine_gate fine0_1",
    "h": "fine0_1 fine_gate fine0_2",
    "i": "fine0_2 fine_gate fine0_3",
    "j": "fine0_3 fine_gate vss",
}
ARRAY = """
9999
8998
9889
7997
9889
8998
9779
cgh.
dabd
6456
6f56
d.ad
.ije
9779
8998
9889
7997
9889
8998
9999
"""

# placement, bottom to top: rows of the array's lower half, the centre band, its upper half, then the periphery
CENTRE = [["bias_sink", "reference"], ["base1", "base2"]]
PERIPHERY = [
    ("n", ["switch9", "switch8", "switch7", "switch6", "switch5", "switch4",
           "switch3", "switch2", "switch1", "switch0"]),
    ("vdd", ["dump9", "dump8", "dump7", "dump6", "dump5", "dump4"]),
    ("n", ["cascode9", "cascode8", "cascode7", "cascode6", "cascode5", "array_cascode",
           "base_cascode", "reference_cascode", "feed_cascode"]),
    ("n", ["discharge_source1", "discharge_diode", "discharge_source2", "discharge_diode_cascode",
           "discharge_bias_diode"]),
    ("n", ["steer_discharge", "steer_discharge_dump", "discharge_cascode1", "discharge_cascode_dump1",
           "discharge_cascode_dump2", "discharge_cascode2"]),
    ("r", ["gate_resistor", "bias_resistor", "discharge_bias_resistor"]),
    ("vdd", ["bias_diode", "discharge_bias_source", "turn_diode", "turn_source"]),
    ("vdd", ["sum_source1", "sum_source2", "charge_source1", "sum_source3", "mirror_source1", "sum_source4",
             "sum_source5", "mirror_source2", "sum_source6", "charge_source2", "sum_source7", "sum_source8"]),
    ("vdd", ["sum_cascode1", "charge_cascode", "sum_cascode2", "sum_cascode3", "mirror_cascode", "sum_cascode4"]),
    ("c", ["cancel4"]),
    ("c", ["ramp_cap1", "ramp_cap2", "ramp_cap3", "ramp_cap4"]),
]

PORTS = (["iref"] + [f"code{bit}" for bit in range(10)]
         + ["chg", "chgb", "ramp", "vbn", "vcn", "vdd", "vss", "sum", "pgate", "mirror_drain", "discharge_gate"])

# geometry in um
UNIT_GAP = 2.0       # between array units
GAP = 1.5            # between other devices
TRACK_PITCH = 0.8    # metal3 tracks in a channel
TRACK_WIDTH = 0.3
SPINE_PITCH = 0.8    # metal4 spines in the left column
TIE_GAP = 0.8        # tie diffusion to device diffusion
TIE_WIDTH = 1.0      # side ties of the nmos rows
X0 = 60.0            # first device column, right of the spines

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "metal3_pin": (30, 2), "metal4_pin": (50, 2),
}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lo_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def um(text):
    return float(text.rstrip("u"))


def parse_devices():
    devices = {}
    for line in DEVICES.strip().splitlines():
        name, model, w, l, *nets = line.split()
        devices[name] = {"model": model, "w": w, "l": l, "nets": nets}
    rows = [line.strip() for line in ARRAY.strip().splitlines()]
    for row, text in enumerate(rows):
        for column, char in enumerate(text):
            if char == ".":
                continue
            devices[f"unit_{row}_{column}"] = {"model": "nmos", "w": UNIT[0], "l": UNIT[1],
                                               "nets": UNIT_NETS[char].split()}
    return devices, rows


cells = {}


def pcell(model, **params):
    key = (model, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(model, "SG13_dev", params)
    return cells[key]


def region_box(cell, name, purpose=0):
    index = layout.find_layer(LAYERS[name][0], purpose)
    if index is None:
        return db.DBox()
    return db.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)


def metal1_strips(cell):
    index = layout.find_layer(*LAYERS["metal1"])
    strips = [poly.bbox().to_dtype(layout.dbu) for poly in db.Region(cell.begin_shapes_rec(index)).merged().each()]
    return sorted(strips, key=lambda b: b.left)


# terminals: (net, x, y, kind) where kind says which metal the stub starts on
def draw_mos(device, x, y):
    cell = pcell(device["model"], w=device["w"], l=device["l"], ng="1")
    activ = region_box(cell, "activ")
    poly = region_box(cell, "gatpoly")
    strips = metal1_strips(cell)
    ox = x - activ.left
    oy = y - activ.bottom
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(ox, oy)))
    height = activ.height()
    drain, gate, source = device["nets"]
    terminals = []
    for net, strip in ((source, strips[0]), (drain, strips[-1])):
        sx = ox + strip.center().x
        sy = oy + (strip.top - 0.25 if strip.height() >= 0.5 else strip.center().y)
        box("metal1", sx - 0.145, sy - 0.25, sx + 0.145, sy + 0.25)
        terminals.append((net, sx, sy, "metal1"))
    # gate contact above the diffusion; short gates reach it by a poly tab beyond the drain
    gy = y + height + 0.6
    gate_left, gate_right = ox + poly.left, ox + poly.right
    if poly.width() >= 0.5:
        gx = (gate_left + gate_right) / 2
    else:
        gx = ox + strips[-1].right + 0.6
        box("gatpoly", gate_left, gy - 0.15, gx + 0.15, gy + 0.15)
    box("gatpoly", gate_left, oy + poly.top - 0.01, gate_right, gy + 0.15)
    square("gatpoly", gx, gy, 0.15)
    square("cont", gx, gy, 0.08)
    square("metal1", gx, gy, 0.18)
    terminals.append((gate, gx, gy, "metal1"))
    right = max(ox + activ.right, gx + 0.2)
    return terminals, right, y + height, (x, ox + activ.right, y, y + height)


def draw_rppd(device, x, y):
    cell = pcell("rppd", w=device["w"], l=device["l"])
    bound = cell.dbbox()
    ox, oy = x - bound.left, y - bound.bottom
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(ox, oy)))
    length = um(device["l"])
    width = um(device["w"])
    first, second = device["nets"]
    terminals = [(first, ox + 0.25, oy - 0.28, "metal1"), (second, ox + width - 0.25, oy + length + 0.28, "metal1")]
    return terminals, ox + bound.right, oy + bound.top, None


def draw_cmim(device, x, y, mirrored):
    cell = pcell("cmim", w=device["w"], l=device["l"])
    side = um(device["w"])
    # the top plate leaves on a topmetal1 tab to a metal5 island on one side, the bottom plate on a metal5 tab on the other
    ox = x + (3.2 if mirrored else 4.2)
    oy = y + 0.6
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(ox, oy)))

    def at(u):
        return ox + side - u if mirrored else ox + u

    top_net, bottom_net = device["nets"]
    middle = oy + side / 2
    if side < 6.0:
        # a small top plate is narrower than topmetal1's 1.64 um minimum, so the tab covers all of it
        plate = region_box(cell, "topmetal1")
        box("topmetal1", at(-4.2), min(middle - 1.0, oy + plate.bottom), at(plate.right), max(middle + 1.0, oy + plate.top))
    else:
        box("topmetal1", at(-4.2), middle - 1.0, at(2.31), middle + 1.0)
    box("metal5", at(-3.0), middle - 0.8, at(-1.4), middle + 0.8)
    square("topvia1", at(-2.2), middle, 0.21)
    box("metal5", at(side + 0.6), middle - 1.0, at(side + 3.2), middle + 1.0)
    terminals = [(top_net, at(-2.2), middle, "metal5"), (bottom_net, at(side + 2.2), middle, "metal5")]
    return terminals, x + side + 7.4, oy + max(side, 1.4) + 0.6, None


def via_up(x, y, start):
    # stack from the start metal down or up to metal2
    order = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    vias = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
            ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4"}
    low, high = sorted((order.index(start), order.index("metal2")))
    for index in range(low, high):
        square(vias[(order[index], order[index + 1])], x, y, 0.095)
    # a metal1 start lands on the stub itself; the stacks from metal5 get pads
    for index in range(low, high + 1):
        if start != "metal1" and order[index] != "metal1":
            square(order[index], x, y, 0.25)


def draw_tie(kind, x0, x1, y, height=1.0):
    name = "ntap1" if kind == "n" else "ptap1"
    cell = pcell(name, w=f"{x1 - x0:.2f}u", l=f"{height:.2f}u")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y)))


devices, array_rows = parse_devices()
unit_pitch = um(UNIT[1]) + 0.68 + UNIT_GAP
array_width = len(array_rows[0]) * unit_pitch - UNIT_GAP

rows = []
for index, text in enumerate(array_rows):
    names = [f"unit_{index}_{column}" if char != "." else None for column, char in enumerate(text)]
    rows.append(("array", names))
    if index == len(array_rows) // 2 - 1:
        rows.extend(("centre", names) for names in CENTRE)
rows.extend(PERIPHERY)

channels = []     # per row: its kind, its terminals and the y of each net's track
well_boxes = []
array_activ = []
y = 2.0
for kind, names in rows:
    # a row kind that names a net is a pmos row in a well on that net
    well_net = None if kind in ("array", "centre", "n", "r", "c") else kind
    tie = "n" if well_net else {"array": "p", "centre": "p", "n": "p"}.get(kind)
    row_bottom = y
    device_y = y + (1.0 + TIE_GAP if tie else 0.5)
    if kind == "centre":
        widths = [um(devices[name]["l"]) + 0.68 for name in names]
        x = X0 + (array_width - sum(widths) - UNIT_GAP * 4 * (len(names) - 1)) / 2
    else:
        x = X0
    terminals = []
    top_y = device_y
    gaps = []
    spans = []
    for position, name in enumerate(names):
        if name is None:
            x += unit_pitch
            continue
        device = devices[name]
        if device["model"] in ("nmos", "pmos"):
            found, right, height_top, diffusion = draw_mos(device, x, device_y)
            spans.append(diffusion[:2])
        elif device["model"] == "rppd":
            found, right, height_top, _ = draw_rppd(device, x, device_y)
        else:
            found, right, height_top, _ = draw_cmim(device, x, device_y, position >= len(names) // 2)
        terminals.extend(found)
        top_y = max(top_y, height_top)
        gap = UNIT_GAP * 4 if kind == "centre" else UNIT_GAP if kind == "array" else GAP
        if kind == "c":
            gap = 3.0
        gaps.append((right, right + gap))
        x = right + gap
    row_right = x - gaps[-1][1] + gaps[-1][0]
    first_x = X0 if kind != "centre" else min(t[1] for t in terminals) - 0.2
    if tie:
        tie_left = first_x if kind != "n" else X0
        tie_right = row_right if kind not in ("array", "centre") else max(t[1] for t in terminals) + 0.2
        if kind in ("array", "centre"):
            tie_x = (gaps[0][0] + gaps[0][1]) / 2
        else:
            tie_right = row_right + 2.0
            tie_x = row_right + TIE_GAP + TIE_WIDTH / 2
        draw_tie(tie, tie_left, tie_right, row_bottom)
        tie_net = well_net or "vss"
        terminals.append((tie_net, tie_x, row_bottom + 0.5, "metal1"))
        if well_net:
            # a second tie above the devices keeps every p diffusion within 20 um of one
            draw_tie(tie, tie_left, tie_right, top_y + 1.5)
            terminals.append((tie_net, tie_x, top_y + 2.0, "metal1"))
            top_y += 2.5
            well_boxes.append((tie_left - 1.0, row_bottom - 1.0, tie_right + 1.0, top_y + 1.0))
    if kind in ("n", "centre"):
        # a strip below alone leaves the top of a finger wider than about 19 um more than 20 um from a tie
        # (LU.b), so a tie also runs up each end of the row and up each side of every centre device
        sides = [spans[0][0] - TIE_GAP - TIE_WIDTH / 2, row_right + TIE_GAP + TIE_WIDTH / 2]
        if kind == "centre":
            for (_, left), (right, _) in zip(spans, spans[1:]):
                sides += [left + TIE_GAP + TIE_WIDTH / 2, right - TIE_GAP - TIE_WIDTH / 2]
        for side_x in sides:
            draw_tie("p", side_x - TIE_WIDTH / 2, side_x + TIE_WIDTH / 2, device_y, top_y - device_y)
            terminals.append(("vss", side_x, top_y - 0.5, "metal1"))
    channel_y = top_y + 1.2
    nets = []
    for net, *_ in terminals:
        if net not in nets:
            nets.append(net)
    # the gate lines take the top tracks with the vss track below them, so that no drain track runs beside them
    if kind in ("array", "centre"):
        gates = [net for net in ("vss", "fine_gate", "vbn") if net in nets]
        nets = [net for net in nets if net not in gates] + gates
    tracks = {net: channel_y + 0.4 + TRACK_PITCH * k for k, net in enumerate(nets)}
    channels.append((kind, terminals, tracks))
    y = channel_y + TRACK_PITCH * len(nets) + 1.0
    if kind == "array":
        array_activ.append((row_bottom, device_y, top_y))

for left, bottom, right, top_edge in well_boxes:
    box("nwell", left, bottom, right, top_edge)

# nets on more than one channel, and the ports, get a metal4 spine in the left column
count = {}
for _, _, tracks in channels:
    for net in tracks:
        count[net] = count.get(net, 0) + 1
spine_nets = [net for net in sorted(count) if count[net] > 1 or net in PORTS]
spine_x = {net: 2.0 + SPINE_PITCH * k for k, net in enumerate(spine_nets)}
assert spine_x and max(spine_x.values()) < X0 - 4.0, "spine column overruns the devices"

spine_span = {}
for kind, terminals, tracks in channels:
    for net, x, y, start in terminals:
        via_up(x, y, start)
        box("metal2", x - 0.1, y - 0.145, x + 0.1, tracks[net] + 0.15)
        square("via2", x, tracks[net], 0.095)
    for net, track_y in tracks.items():
        xs = [x for n, x, _, _ in terminals if n == net]
        left = spine_x[net] - 0.25 if net in spine_x else min(xs) - 0.25
        box("metal3", left, track_y - TRACK_WIDTH / 2, max(xs) + 0.25, track_y + TRACK_WIDTH / 2)
        if net in spine_x:
            square("via3", spine_x[net], track_y, 0.095)
            low, high = spine_span.get(net, (track_y, track_y))
            spine_span[net] = (min(low, track_y), max(high, track_y))

for net, (low, high) in spine_span.items():
    box("metal4", spine_x[net] - 0.15, low - 0.25, spine_x[net] + 0.15, high + 0.25)

# port labels on the spines
for net in PORTS:
    x = spine_x[net]
    low, high = spine_span[net]
    box("metal4_pin", x - 0.15, low - 0.25, x + 0.15, low + 0.25)
    top.shapes(layer["metal4_pin"]).insert(db.DText(net, db.DTrans(x, low)))

# dummy poly ring round the array, beside the diffusion and crossing none
ring_left = X0 - 1.1
ring_right = X0 + array_width + 0.6
ring_bottom = array_activ[0][0] - 1.1
ring_top = array_activ[-1][2] + 1.1
box("gatpoly", ring_left, ring_bottom, ring_left + 0.5, ring_top + 0.5)
box("gatpoly", ring_right, ring_bottom, ring_right + 0.5, ring_top + 0.5)
box("gatpoly", ring_left, ring_bottom, ring_right + 0.5, ring_bottom + 0.5)
box("gatpoly", ring_left, ring_top, ring_right + 0.5, ring_top + 0.5)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/lo_core.gds")
bound = top.dbbox()
print(f"lo_core {bound.width():.1f} x {bound.height():.1f} um")
