import gdstk

from draw import M1, M4, M5, TM1, TV1, V4, Drawing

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
model, _, _, _, _, w, l, count = DEVICES["in_x"]
DEVICES["pair_dummy"] = (model, "tail", "tail", "tail", "tail", w / count, l, 1)

drawing = Drawing("integrator_core", DEVICES, PORTS)
top, library, rect, square = drawing.top, drawing.library, drawing.rect, drawing.square
interleave, fingers = drawing.interleave, drawing.fingers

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
floor = drawing.rows(rows)
rows_right = top.bounding_box()[1][0]

# capacitor array geometry: c3 c3 c3 c3 c1 in a ring of dummy units
GAP = 5.0
P = CAP_SIDE + GAP
mid = P + CAP_SIDE / 2
array_top = 3 * P - GAP + 0.6
out_x, y_x, bottom_x, x_x = 2 * P - 2.5, 3 * P - 2.5, 5 * P - 2.5, 6 * P - 2.5
line_y = {"y": array_top + 2.0, "out": array_top + 4.0, "c1_bottom": array_top + 6.0}
for net in line_y:
    drawing.connect(net, line_y[net], M4)
drawing.connect("vssa", 2 * P + CAP_SIDE / 2, M4)
drawing.connect("x", mid, M4)
ring_y = (-2.5, floor)
drawing.connect("vssa", ring_y[0] + 0.25, M1)

# channel of metal3 tracks left of the rows, x on its own track next to the rows.
# the clock tracks stay at the top, beside the switch row, so x crosses none of them.
tracks = drawing.channel(-1.5, first=["x"])

# substrate guard ring round the rows and the channel
ring = (min(tracks.values()) - 1.5, ring_y[0], rows_right + 1.5, ring_y[1])
drawing.ring(*ring)

# capacitor array left of the ring
array = library.new_cell("cap_array")
origin = round(ring[0] - 1.5 - (6 * P + CAP_SIDE + 3.2), 2)
top.add(gdstk.Reference(array, (origin, 0)))
unit = drawing.pcell("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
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

drawing.write()
