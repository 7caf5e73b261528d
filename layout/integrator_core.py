import os
import sys

import gdstk

# device sizes, the only place they are set
# name: model, drain, gate, source, bulk, w (um), l (um), fingers
DEVICES = {
    "bias_diode": ("p", "ibias_ota", "ibias_ota", "vdda", "vdda", 12, 1, 1),
    "bias_feed_n": ("p", "vbn", "ibias_ota", "vdda", "vdda", 3, 1, 1),
    "bias_vbn": ("n", "vbn", "vbn", "vssa", "vssa", 3, 2, 1),
    "bias_feed_nc": ("p", "vbnc", "ibias_ota", "vdda", "vdda", 3, 1, 1),
    "bias_nc_top": ("n", "vbnc", "vbnc", "nc_mid", "vssa", 2.4, 1, 1),
    "bias_nc_bottom": ("n", "nc_mid", "vbnc", "vssa", "vssa", 1, 5, 1),
    "bias_sink_pc": ("n", "vbpc", "vbn", "vssa", "vssa", 3, 2, 1),
    "bias_pc_top": ("p", "vbpc", "vbpc", "pc_mid", "vdda", 2.8, 0.6, 1),
    "bias_pc_bottom": ("p", "pc_mid", "vbpc", "vdda", "vdda", 1, 4, 1),
    "tail": ("p", "tail", "ibias_ota", "vdda", "vdda", 60, 1, 5),
    "in_ref": ("p", "fold_ref", "vcm_x", "tail", "tail", 64, 0.4, 8),
    "in_x": ("p", "fold_out", "x", "tail", "tail", 64, 0.4, 8),
    "sink_ref": ("n", "fold_ref", "vbn", "vssa", "vssa", 60, 2, 10),
    "sink_out": ("n", "fold_out", "vbn", "vssa", "vssa", 60, 2, 10),
    "casc_n_ref": ("n", "mirror", "vbnc", "fold_ref", "vssa", 24, 1, 4),
    "casc_n_out": ("n", "out", "vbnc", "fold_out", "vssa", 24, 1, 4),
    "load_ref": ("p", "load_ref", "mirror", "vdda", "vdda", 30, 1, 5),
    "load_out": ("p", "load_out", "mirror", "vdda", "vdda", 30, 1, 5),
    "casc_p_ref": ("p", "mirror", "vbpc", "load_ref", "vdda", 28, 0.6, 4),
    "casc_p_out": ("p", "out", "vbpc", "load_out", "vdda", 28, 0.6, 4),
    "s1i_n": ("n", "vin", "phi1_in", "c1_bottom", "vssa", 1, 0.45, 1),
    "s1i_p": ("p", "vin", "phi1_in_b", "c1_bottom", "vref", 2, 0.4, 1),
    "s1g": ("n", "c1_bottom", "phi2_gnd", "vssa", "vssa", 1, 0.45, 1),
    "s1r_n": ("n", "vref", "phi2_ref", "c1_bottom", "vssa", 1, 0.45, 1),
    "s1r_p": ("p", "vref", "phi2_ref_b", "c1_bottom", "vref", 2, 0.4, 1),
    "s1i_n_dummy": ("n", "c1_bottom", "phi1_in_b", "c1_bottom", "vssa", 0.4, 0.45, 1),
    "s1i_p_dummy": ("p", "c1_bottom", "phi1_in", "c1_bottom", "vref", 0.8, 0.4, 1),
    "s1g_dummy": ("n", "c1_bottom", "phi2_gnd_b", "c1_bottom", "vssa", 0.4, 0.45, 1),
    "s1g_invert_n": ("n", "phi2_gnd_b", "phi2_gnd", "vssa", "vssa", 0.5, 0.45, 1),
    "s1g_invert_p": ("p", "phi2_gnd_b", "phi2_gnd", "vdda", "vdda", 1, 0.4, 1),
    "s1r_n_dummy": ("n", "c1_bottom", "phi2_ref_b", "c1_bottom", "vssa", 0.4, 0.45, 1),
    "s1r_p_dummy": ("p", "c1_bottom", "phi2_ref", "c1_bottom", "vref", 0.8, 0.4, 1),
    "s3x": ("n", "y", "phi1_x", "x", "vssa", 0.6, 0.45, 1),
    "s3x_dummy": ("n", "x", "phi1_x_b", "x", "vssa", 0.3, 0.45, 1),
    "s3c": ("n", "y", "phi2_x", "vcm_y", "vssa", 1.5, 0.45, 1),
    "s3c_dummy": ("n", "y", "phi2_x_b", "y", "vssa", 0.75, 0.45, 1),
}
CAP_SIDE = 25.77

PORTS = ("vdda vssa vin vref x out vcm_x vcm_y ibias_ota phi1_x phi1_x_b phi1_in phi1_in_b"
         " phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b").split()

# pair end dummies, every terminal on tail
model, _, _, _, _, w, l, fingers = DEVICES["in_x"]
DEVICES["pair_dummy"] = (model, "tail", "tail", "tail", "tail", w / fingers, l, 1)

ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
PITCH = 0.6
ROW_GAP = 1.5

library = gdstk.Library("fillspill_adc")
top = library.new_cell("integrator_core")
pcells = {}


def rect(layer, x0, y0, x1, y1, cell=None):
    (cell or top).add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size, cell=None):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)


def pcell(kind, params):
    # one kit PCell at a time, through KLayout, into its own small GDS
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name not in pcells:
        kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
        sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
        import pya
        import sg13g2_pycell_lib  # noqa: F401
        os.makedirs("build/pcells", exist_ok=True)
        path = f"build/pcells/{name}.gds"
        layout = pya.Layout()
        layout.dbu = 0.001
        device = layout.create_cell(kind, "SG13_dev", params)
        flat = layout.create_cell(name)
        flat.copy_tree(device)
        options = pya.SaveLayoutOptions()
        options.add_cell(flat.cell_index())
        layout.write(path, options)
        cell = [c for c in gdstk.read_gds(path).cells if c.name == name][0]
        # the PCell's pin shapes and texts would name nets in the flat extraction
        cell.filter([(layer, 2) for layer in range(256)] + [(63, 0)], True)
        cell.remove(*cell.labels)
        library.add(cell)
        pcells[name] = cell
    return pcells[name]


def mos(kind, w, l):
    return pcell("nmosHV" if kind == "n" else "pmosHV", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})


def interleave(a, b):
    assert DEVICES[a][7] == DEVICES[b][7]
    return [a if i % 4 in (0, 3) else b for i in range(2 * DEVICES[a][7])]


def fingers(name):
    return [name] * DEVICES[name][7]


def finger_size(name):
    w, l, count = DEVICES[name][5:8]
    return w / count, l


connections = {}


def connect(net, y, layer):
    connections.setdefault(net, []).append((y, layer))


buses = {}


def bus(net, y, xs):
    # horizontal metal2 bus, later extended to its track
    buses[(net, y)] = [min(xs) - 0.15, max(xs) + 0.15]
    for x in xs:
        square(V1, x, y, 0.19)
    connect(net, y, M2)


def row(sequence, y0, x_left):
    units = [u for u in sequence if u != "gap"]
    x = x_left
    w_max = max(finger_size(u)[0] for u in units)
    gate_nets = list(dict.fromkeys(DEVICES[u][2] for u in units))
    diffusion_nets = list(dict.fromkeys(n for u in units for n in (DEVICES[u][3], DEVICES[u][1])))
    gate_y = {net: y0 + w_max + 0.9 + PITCH * k for k, net in enumerate(gate_nets)}
    diffusion_y = {net: y0 - 0.9 - PITCH * k for k, net in enumerate(diffusion_nets)}
    gate_x, diffusion_x, groups = {}, {}, []

    for unit in sequence:
        if unit == "gap":
            x += 3.4
            groups.append(None)
            continue
        kind, drain, gate, source, bulk = DEVICES[unit][:5]
        w, l = finger_size(unit)
        top.add(gdstk.Reference(mos(kind, w, l), (x, y0)))
        if not groups or groups[-1] is None or groups[-1][0] != (kind, bulk):
            groups.append([(kind, bulk), x, x])
        groups[-1][2] = x + l + 0.68

        # gate contact above the finger
        xg = x + 0.34 + l / 2
        rect(POLY, xg - l / 2, y0 + w, xg + l / 2, y0 + w + 0.53)
        square(CONT, xg, y0 + w + 0.38, 0.16)
        rect(M1, xg - 0.13, y0 + w + 0.25, xg + 0.13, gate_y[gate] + 0.15)
        gate_x.setdefault(gate, []).append(xg)

        # source and drain strips down to their buses
        for net, xs in ((source, x + 0.15), (drain, x + l + 0.53)):
            rect(M1, xs - 0.13, y0 + min(0.1, w / 2), xs + 0.13, diffusion_y[net] - 0.15)
            diffusion_x.setdefault(net, []).append(xs)
        x += l + 0.68 + 0.6

    # wells, thick oxide and taps, one set for each group; each tap joins its bulk's bus
    tap_top = min(diffusion_y.values()) - 0.15 - 0.7
    for group in filter(None, groups):
        (kind, bulk), x0, x1 = group
        rect(TGO, x0 - 0.8, y0 - 0.8, x1 + 0.8, y0 + w_max + 0.8)
        rect(ACTIV, x0, tap_top - 0.46, x1, tap_top)
        rect(M1, x0 - 0.45, tap_top - 0.41, x1, tap_top - 0.05)
        rect(M1, x0 - 0.45, tap_top - 0.41, x0 - 0.19, diffusion_y[bulk] + 0.15)
        diffusion_x[bulk].append(x0 - 0.32)
        for k in range(int((x1 - x0 - 0.46) / 0.5) + 1):
            square(CONT, x0 + 0.23 + 0.5 * k, tap_top - 0.23, 0.16)
        if kind == "p":
            rect(NWELL, x0 - 1.0, tap_top - 1.0, x1 + 1.0, y0 + w_max + 1.0)
            rect(PSD, x0 - 0.18, y0 - 0.4, x1 + 0.18, y0 + w_max + 0.4)
        else:
            rect(PSD, x0 - 0.18, tap_top - 0.64, x1 + 0.18, tap_top + 0.18)

    for net, xs in gate_x.items():
        bus(net, gate_y[net], xs)
    for net, xs in diffusion_x.items():
        bus(net, diffusion_y[net], xs)
    return tap_top - 1.0, max(gate_y.values()) + 0.15


# transistor rows, bottom up, left-aligned beside the x track
rows = [
    interleave("sink_ref", "sink_out"),
    interleave("casc_n_ref", "casc_n_out") + ["bias_nc_top", "bias_nc_bottom", "bias_vbn", "bias_sink_pc"],
    interleave("load_ref", "load_out") + interleave("casc_p_ref", "casc_p_out"),
    ["bias_pc_bottom", "bias_pc_top", "bias_feed_nc", "bias_feed_n"] + fingers("tail")[:2] + ["bias_diode"] + fingers("tail")[2:],
    ["pair_dummy"] + interleave("in_ref", "in_x") + ["pair_dummy"],
    ["s1i_p", "s1i_p_dummy", "s1r_p", "s1r_p_dummy", "gap", "s1g_invert_p", "gap", "s1i_n", "s1i_n_dummy",
     "s1r_n", "s1r_n_dummy", "s1g", "s1g_dummy", "s1g_invert_n", "s3c_dummy", "s3c", "s3x", "s3x_dummy"],
]
floor = 0.0
for sequence in rows:
    units = [u for u in sequence if u != "gap"]
    depth = 0.9 + PITCH * (len(dict.fromkeys(n for u in units for n in (DEVICES[u][3], DEVICES[u][1]))) - 1) + 0.15 + 0.7 + 1.0
    bottom, ceiling = row(sequence, floor + depth, 0.0)
    floor = ceiling + ROW_GAP
rows_right = top.bounding_box()[1][0]

# capacitor array geometry: c3 c3 c3 c3 c1 in a ring of dummy units
GAP = 5.0
P = CAP_SIDE + GAP
mid = P + CAP_SIDE / 2
array_top = 3 * P - GAP + 0.6
out_x, y_x, bottom_x, x_x = 2 * P - 2.5, 3 * P - 2.5, 5 * P - 2.5, 6 * P - 2.5
line_y = {"y": array_top + 2.0, "out": array_top + 4.0, "c1_bottom": array_top + 6.0}
for net in line_y:
    connect(net, line_y[net], M4)
connect("vssa", 2 * P + CAP_SIDE / 2, M4)
connect("x", mid, M4)
ring_y = (-2.5, floor)
connect("vssa", ring_y[0] + 0.25, M1)

# channel of metal3 tracks left of the rows, x on its own track next to the rows.
# the clock tracks stay at the top, beside the switch row, so x crosses none of them.
tracks = {"x": -1.5}
for net in sorted(connections, key=lambda n: (n not in PORTS, PORTS.index(n) if n in PORTS else n)):
    if net != "x" and (len(connections[net]) > 1 or net in PORTS):
        tracks[net] = -1.5 - 0.7 * len(tracks)
for net, x in tracks.items():
    ys = [y for y, _ in connections[net]]
    low, high = min(ys), max(ys) + (1.5 if len(ys) < 2 else 0)
    rect(M3, x - 0.15, low - 0.15, x + 0.15, high + 0.15)
    for y, layer in connections[net]:
        if layer == M4:
            square(V3, x, y, 0.19)
        else:
            square(V2, x, y, 0.19)
        if layer == M1:
            square(V1, x, y, 0.19)
            square(M2, x, y, 0.4)
    if net in PORTS:
        top.add(gdstk.Label(net, (x, high), layer=M3[0], texttype=25))
for (net, y), (x0, x1) in buses.items():
    if net in tracks:
        x0, x1 = min(x0, tracks[net] - 0.15), max(x1, tracks[net] + 0.15)
    rect(M2, x0, y - 0.15, x1, y + 0.15)

# substrate guard ring round the rows and the channel
ring = (min(tracks.values()) - 1.5, ring_y[0], rows_right + 1.5, ring_y[1])
for x0, y0, x1, y1 in ((ring[0], ring[1], ring[2], ring[1] + 0.5), (ring[0], ring[3] - 0.5, ring[2], ring[3]),
                       (ring[0], ring[1], ring[0] + 0.5, ring[3]), (ring[2] - 0.5, ring[1], ring[2], ring[3])):
    rect(ACTIV, x0, y0, x1, y1)
    rect(PSD, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    rect(M1, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    along = x1 - x0 > y1 - y0
    length = (x1 - x0 if along else y1 - y0) - 1.2
    for k in range(int(length / 0.5) + 1):
        offset = 0.6 + 0.5 * k
        square(CONT, x0 + offset if along else x0 + 0.25, y0 + 0.25 if along else y0 + offset, 0.16)

# capacitor array left of the ring
array = library.new_cell("cap_array")
origin = round(ring[0] - 1.5 - (6 * P + CAP_SIDE + 3.2), 2)
top.add(gdstk.Reference(array, (origin, 0)))
unit = pcell("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
for column in range(7):
    for line in range(3):
        array.add(gdstk.Reference(unit, (column * P, line * P)))
        if line == 1 and 0 < column < 6:
            continue
        # dummy: both plates on vssa through a tab that points out of the array
        cx, cy = column * P + CAP_SIDE / 2, line * P + CAP_SIDE / 2
        dx, dy = {0: (0, -1), 2: (0, 1)}.get(line, (-1 if column == 0 else 1, 0))
        tx, ty = cx + dx * (CAP_SIDE / 2 + 2.2), cy + dy * (CAP_SIDE / 2 + 2.2)
        for layer in (M5, TM1):
            rect(layer, min(cx, tx) - abs(dy), min(cy, ty) - abs(dx), max(cx, tx) + abs(dy), max(cy, ty) + abs(dx), array)
        square(TV1, tx - dx * 0.7, ty - dy * 0.7, 0.42, array)
        if (line, column) != (1, 6):
            square(V4, cx, cy, 0.19, array)

# dummies tied on metal4 under the plates, the right middle one on metal5 because x passes under it
for line in (0, 2):
    rect(M4, CAP_SIDE / 2 - 0.25, line * P + CAP_SIDE / 2 - 0.25, 6 * P + CAP_SIDE / 2 + 0.25, line * P + CAP_SIDE / 2 + 0.25, array)
rect(M4, CAP_SIDE / 2 - 0.25, CAP_SIDE / 2, CAP_SIDE / 2 + 0.25, 2 * P + CAP_SIDE / 2, array)
rect(M5, 6 * P + CAP_SIDE / 2 - 1, mid, 6 * P + CAP_SIDE / 2 + 1, 2 * P + CAP_SIDE / 2, array)

# c3 bottoms (out) on metal5 and tops (y) on topmetal1 across the gaps
for column in (1, 2, 3):
    rect(M5, column * P + CAP_SIDE, mid - 2, (column + 1) * P, mid + 2, array)
    rect(TM1, column * P + CAP_SIDE - 1, mid + 4, (column + 1) * P + 1, mid + 8, array)

# out, y and c1_bottom leave through the top dummy row to metal4 lines
rect(M5, out_x - 1, mid - 2, out_x + 1, array_top + 4.25, array)
rect(TM1, y_x - 1, mid + 4, y_x + 1, array_top + 3.0, array)
rect(M5, bottom_x - 1, mid - 2, 5 * P, mid + 2, array)
rect(M5, bottom_x - 1, mid - 2, bottom_x + 1, array_top + 6.25, array)
square(V4, out_x, line_y["out"], 0.19, array)
square(V4, bottom_x, line_y["c1_bottom"], 0.19, array)
for x, y in ((y_x, line_y["y"]), (x_x, mid)):
    square(TV1, x, y, 0.42, array)
    square(M5, x, y, 1.0, array)
    square(V4, x, y, 0.19, array)
for net, y in line_y.items():
    x0 = origin + {"y": y_x, "out": out_x, "c1_bottom": bottom_x}[net]
    rect(M4, x0 - 0.3, y - 0.3, tracks[net] + 0.3, y + 0.3)

rect(M4, origin + 6 * P + CAP_SIDE / 2, 2 * P + CAP_SIDE / 2 - 0.25, tracks["vssa"] + 0.3, 2 * P + CAP_SIDE / 2 + 0.25)

# x leaves c1 sideways and runs under the right middle dummy to its track
rect(TM1, 5 * P + CAP_SIDE - 1, mid - 2, x_x + 1, mid + 2, array)
rect(M4, origin + x_x - 0.3, mid - 0.3, tracks["x"] + 0.3, mid + 0.3)

os.makedirs("build/gds", exist_ok=True)
library.write_gds("build/gds/integrator_core.gds")
x0, y0 = top.bounding_box()[0]
x1, y1 = top.bounding_box()[1]
print(f"integrator_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2", file=sys.stderr)
