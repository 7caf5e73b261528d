import gdstk

from draw import M1, M2, M3, M4, M5, TM1, TV1, V1, V2, V3, V4, Drawing

# device sizes, the only place they are set
# name: model, drain, gate, source, bulk, w (um), l (um), fingers
DEVICES = {
    "xm1": ("n", "gn", "gn", "vssa", "vssa", 2, 4, 1),
    "xm2": ("n", "gp", "gn", "source", "vssa", 8, 4, 4),
    "xm3": ("p", "gp", "gp", "vdda", "vdda", 4, 4, 1),
    "xm4": ("p", "gn", "gp", "vdda", "vdda", 4, 4, 1),
    "xmw1": ("p", "st", "vssa", "weak", "vdda", 0.5, 60, 1),
    "xmw2": ("p", "weak", "vssa", "vdda", "vdda", 0.5, 60, 1),
    "xmi": ("n", "st", "gn", "vssa", "vssa", 2, 4, 1),
    "xms": ("n", "gp", "st", "gn", "vssa", 1, 1, 1),
    "xmo_ota": ("n", "ibias_ota", "gn", "vssa", "vssa", 4, 4, 2),
    "xmo_cmp": ("n", "ibias_cmp", "gn", "vssa", "vssa", 4, 4, 2),
    "xm5": ("p", "ref", "gp", "vdda", "vdda", 4, 4, 1),
    "xmd": ("n", "ref", "ref", "vssa", "vssa", 1.3, 4, 1),
    "xm6": ("p", "tail", "gp", "vdda", "vdda", 12, 4, 3),
    "xmb1": ("p", "follower_mirror", "tap", "tail", "vdda", 24, 1, 6),
    "xmb2": ("p", "vcm_y", "vcm_y", "tail", "vdda", 24, 1, 6),
    "xmb3": ("n", "follower_mirror", "follower_mirror", "vssa", "vssa", 6, 4, 3),
    "xmb4": ("n", "vcm_y", "follower_mirror", "vssa", "vssa", 6, 4, 3),
}
# name: first terminal, second terminal, w (um), l (um)
RESISTORS = {
    "xrs": ("source", "vssa", 0.5, 115),
    "xra1": ("ref", "ladder_a1", 0.5, 192),
    "xra2": ("ladder_a1", "ladder_a2", 0.5, 192),
    "xra3": ("ladder_a2", "tap", 0.5, 192),
    "xrb1": ("tap", "ladder_b1", 0.5, 192),
    "xrb2": ("ladder_b1", "ladder_b2", 0.5, 192),
    "xrb3": ("ladder_b2", "ladder_b3", 0.5, 192),
    "xrb4": ("ladder_b3", "ladder_b4", 0.5, 192),
    "xrb5": ("ladder_b4", "ladder_b5", 0.5, 192),
    "xrb6": ("ladder_b5", "vssa", 0.5, 192),
    "xro": ("ref", "vcm_o", 0.5, 192),
    "xrx1": ("tap", "filter_x", 0.5, 192),
    "xrx2": ("filter_x", "vcm_x", 0.5, 192),
}
# name: top plate, bottom plate, side (um)
CAPACITORS = {
    "xcw": ("vdda", "weak", 6),
    "xcs": ("vdda", "st", 6),
    "xco": ("vcm_o", "vssa", 25.82),
    "xcx": ("vcm_x", "vssa", 36),
    "xcy": ("vcm_y", "vssa", 51),
}

PORTS = "vdda vssa ibias_ota ibias_cmp vcm_x vcm_y vcm_o".split()

# follower pair end dummies, every terminal on vdda
model, _, _, _, _, w, l, count = DEVICES["xmb1"]
DEVICES["pair_dummy"] = (model, "vdda", "vdda", "vdda", "vdda", w / count, l, 1)

drawing = Drawing("bias", DEVICES, PORTS)
top, rect, square = drawing.top, drawing.rect, drawing.square
interleave, fingers = drawing.interleave, drawing.fingers

# transistor rows, bottom up; the beta multiplier's 1:4 pair sits between the output mirrors.
# each row's tap strip joins the diffusion bus of its bulk net, so xm5 stands beside xmw1 to
# give that row a vdda bus.
rows = [
    ["xmo_ota", "xmo_cmp", "xm2", "xm2", "xm1", "xm2", "xm2", "xmo_cmp", "xmo_ota", "xmi", "xmd"],
    interleave("xmb3", "xmb4") + ["xms"],
    ["xm6", "xm3", "xm4", "xm6", "xm6"] + ["pair_dummy"] + interleave("xmb1", "xmb2") + ["pair_dummy"],
    ["xm5", "xmw1"],
    ["xmw2"],
]
floor = drawing.rows(rows)
rows_right = top.bounding_box()[1][0]
ring_a_bottom = -2.5
drawing.connect("vssa", ring_a_bottom + 0.25, M1)


def via_stack(x, y):
    """Metal2 up to metal4 at one point."""
    square(V2, x, y, 0.19)
    square(M3, x, y, 0.4)
    square(V3, x, y, 0.19)


# resistor array left of the channel: straight bars side by side, a dummy at each end.
# the ladder's three upper units sit at the 2nd, 5th and 8th place of nine, so both
# halves of the divider share one centroid. xrs is its own bar, with a dummy outside it.
BAR_PITCH = 1.5
LINE_PITCH = 0.7
WIDTH, UNIT = RESISTORS["xra1"][2:]
ladder = ["xrb1", "xra1", "xrb2", "xrb3", "xra2", "xrb4", "xrb5", "xra3", "xrb6"]
bars = ["dummy"] + ladder + ["xro", "xrx1", "xrx2", "dummy", "xrs", "dummy_short"]
dummy_lengths = {"dummy": UNIT, "dummy_short": RESISTORS["xrs"][3]}
# which terminal goes up: every inner ladder node meets its neighbour on one side
upper = {"xra1": "ref", "xra2": "ladder_a2", "xra3": "ladder_a2", "xrb1": "ladder_b1", "xrb2": "ladder_b1",
         "xrb3": "ladder_b3", "xrb4": "ladder_b3", "xrb5": "ladder_b5", "xrb6": "ladder_b5", "xro": "ref",
         "xrx1": "filter_x", "xrx2": "filter_x", "xrs": "vssa"}
channel_nets = ("ref", "tap", "vcm_o", "vcm_x", "source", "vssa")

bar_floor = 4.0
array_width = len(bars) * BAR_PITCH
ends = {"top": {}, "bottom": {}}
placed = []
for index, name in enumerate(bars):
    if name.startswith("dummy"):
        width, length, up, down = WIDTH, dummy_lengths[name], "vssa", "vssa"
    else:
        first, second, width, length = RESISTORS[name]
        up = upper[name]
        down = second if up == first else first
    placed.append((name, index * BAR_PITCH, width, length, up, down))
    ends["top"].setdefault(up, []).append(index * BAR_PITCH)
    ends["bottom"].setdefault(down, []).append(index * BAR_PITCH)

# one metal2 line a net above and below the bars; vssa ends run to the ring instead,
# except xrb6's, whose line also takes the ring to the channel
top_nets = [net for net in ends["top"] if net != "vssa"]
bottom_nets = [net for net in ends["bottom"] if net != "vssa"] + ["vssa"]
line_y = {("top", net): bar_floor + UNIT + 1.2 + LINE_PITCH * k for k, net in enumerate(top_nets)}
line_y.update({("bottom", net): bar_floor - 1.2 - LINE_PITCH * k for k, net in enumerate(bottom_nets)})
for (side, net), y in line_y.items():
    if net in channel_nets:
        drawing.connect(net, y, M4)

# capacitor column above the rows, the start-up pair beside xcy; connections leave on the left
CAP_GAP = 5.0
sides = {name: values[2] for name, values in CAPACITORS.items()}
cap_x, cap_floor = 3.0, floor + 1.0
cap_origin = {
    "xcs": (cap_x, cap_floor),
    "xcw": (cap_x, cap_floor + sides["xcs"] + 4),
    "xcy": (cap_x + sides["xcs"] + 6, cap_floor),
    "xcx": (cap_x, cap_floor + sides["xcy"] + CAP_GAP),
    "xco": (cap_x, cap_floor + sides["xcy"] + sides["xcx"] + 2 * CAP_GAP),
}
cap_lines = {}
for name, (plate, bottom, width) in CAPACITORS.items():
    x, y = cap_origin[name]
    offset = 1.5 if width < 20 else 6
    middle = y + width / 2 if width > 20 else y + 3
    cap_lines[name] = (middle + offset, middle - offset)
    drawing.connect(plate, middle + offset, M4)
    drawing.connect(bottom, middle - offset, M4)

tracks = drawing.channel(-1.5, first=["st", "weak"])
channel_left = min(tracks.values())
ring_a = (channel_left - 1.5, ring_a_bottom, rows_right + 1.5, floor)
drawing.ring(*ring_a)

# array placement now that the channel's left edge is known
array_right = ring_a[0] - 1.5
ring_b = (array_right - array_width - 4.0, min(line_y.values()) - 1.2, array_right, max(line_y.values()) + 1.2)
array_x = ring_b[0] + 1.5
stack_x = array_x + array_width + 0.5

for name, offset, width, length, up, down in placed:
    x = array_x + offset
    unit = drawing.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0})
    top.add(gdstk.Reference(unit, (x, bar_floor)))
    centre = x + width / 2
    for side, net, head in (("top", up, bar_floor + length + 0.28), ("bottom", down, bar_floor - 0.28)):
        if net == "vssa" and (side == "top" or name.startswith("dummy")):
            # straight to the ring on metal1
            edge = ring_b[3] - 0.25 if side == "top" else ring_b[1] + 0.25
            rect(M1, centre - 0.13, min(head, edge), centre + 0.13, max(head, edge))
            continue
        y = line_y[(side, net)]
        rect(M1, centre - 0.13, min(head, y) - 0.15, centre + 0.13, max(head, y) + 0.15)
        square(V1, centre, y, 0.19)

# the array's metal2 lines, with a stack to metal4 where the net runs to the channel
for (side, net), y in line_y.items():
    xs = [array_x + offset + WIDTH / 2 for offset in ends[side].get(net, [])]
    if net == "vssa":
        xs = [array_x + BAR_PITCH * bars.index("xrb6") + WIDTH / 2, ring_b[2] - 0.25]
        square(V1, ring_b[2] - 0.25, y, 0.19)
    if net in channel_nets:
        xs.append(stack_x)
        via_stack(stack_x, y)
        rect(M4, stack_x - 0.15, y - 0.15, tracks[net] + 0.15, y + 0.15)
    rect(M2, min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)

drawing.ring(*ring_b)

# capacitors: top plate out on a topmetal1 tab to a via pad, bottom plate through via4 under the plate
for name, (plate, bottom, width) in CAPACITORS.items():
    x, y = cap_origin[name]
    top.add(gdstk.Reference(drawing.pcell("cmim", {"w": f"{width:g}u", "l": f"{width:g}u"}), (x, y)))
    plate_y, bottom_y = cap_lines[name]
    pad_x = x - 1.8
    rect(TM1, pad_x - 1.0, plate_y - 1.0, x + 1.5, plate_y + 1.0)
    square(TV1, pad_x, plate_y, 0.42)
    square(M5, pad_x, plate_y, 1.0)
    square(V4, pad_x, plate_y, 0.19)
    rect(M4, tracks[plate] - 0.15, plate_y - 0.15, pad_x + 0.15, plate_y + 0.15)
    square(V4, x + 1.5, bottom_y, 0.19)
    rect(M4, tracks[bottom] - 0.15, bottom_y - 0.15, x + 1.65, bottom_y + 0.15)

drawing.write()
