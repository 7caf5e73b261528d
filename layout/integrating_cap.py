import gdstk

from draw import ACTIV, CONT, M1, M2, M3, M4, M5, POLY, PSD, TGO, TM1, TV1, V1, V2, V3, V4, Drawing

# device sizes, the only place they are set
# name: model, drain, gate, source, bulk, w (um), l (um), fingers
DEVICES = {
    "s2x": ("n", "n2", "phi2_x", "x", "vssa", 0.6, 0.45, 1),
    "s2x_dummy": ("n", "x", "phi2_x_b", "x", "vssa", 0.3, 0.45, 1),
}
# c2: top plate, bottom plate, unit side (um), units
CAPACITORS = {"c2": ("n2", "out", 25.77, 4)}

PORTS = "vssa x out phi2_x phi2_x_b".split()

drawing = Drawing("integrating_cap", DEVICES, PORTS)
top, library, rect, square = drawing.top, drawing.library, drawing.rect, drawing.square

# array geometry in its own frame: 2 x 2 units, dummy strips one gap outside
_, _, SIDE, UNITS = CAPACITORS["c2"]
GAP = 5.0
STRIP = 5.0
P = SIDE + GAP
EDGE = 2 * P - GAP
FRAME = GAP + STRIP + 2.5
n2_y = SIDE + GAP / 2
out_y = 25.0
vssa_y = 24.0


# the switch pair, one row
# draw.py's row takes the tap's bus from the devices' diffusion nets, and no device here
# has vssa on a diffusion, so this row gives the tap a bus of its own.
def switch_row(sequence, y0):
    w_max = max(DEVICES[name][5] for name in sequence)
    shield_y = y0 + w_max + 0.9
    gate_y = {"phi2_x": shield_y + 0.6, "phi2_x_b": shield_y + 1.2}
    diffusion_y = {"x": y0 - 0.9, "n2": y0 - 1.5, "vssa": y0 - 2.1}
    gate_x, diffusion_x = {}, {}
    x = 0.0
    for name in sequence:
        kind, drain, gate, source, _, w, l, _ = DEVICES[name]
        top.add(gdstk.Reference(drawing.mos(kind, w, l), (x, y0)))
        xg = x + 0.34 + l / 2
        rect(POLY, xg - l / 2, y0 + w, xg + l / 2, y0 + w + 0.53)
        square(CONT, xg, y0 + w + 0.38, 0.16)
        rect(M1, xg - 0.13, y0 + w + 0.25, xg + 0.13, gate_y[gate] + 0.15)
        gate_x.setdefault(gate, []).append(xg)
        for net, xs in ((source, x + 0.15), (drain, x + l + 0.53)):
            rect(M1, xs - 0.13, y0 + min(0.1, w / 2), xs + 0.13, diffusion_y[net] - 0.15)
            diffusion_x.setdefault(net, []).append(xs)
        x += l + 0.68 + 0.6
    right = x - 0.6

    # thick oxide and the substrate tie strip
    tap_top = diffusion_y["vssa"] - 0.15 - 0.7
    rect(TGO, -0.8, y0 - 0.8, right + 0.8, y0 + w_max + 0.8)
    rect(ACTIV, 0, tap_top - 0.46, right, tap_top)
    rect(PSD, -0.18, tap_top - 0.64, right + 0.18, tap_top + 0.18)
    rect(M1, -0.45, tap_top - 0.41, right, tap_top - 0.05)
    rect(M1, -0.45, tap_top - 0.41, -0.19, diffusion_y["vssa"] + 0.15)
    diffusion_x["vssa"] = [-0.32]
    for k in range(int((right - 0.46) / 0.5) + 1):
        square(CONT, 0.23 + 0.5 * k, tap_top - 0.23, 0.16)

    # a vssa line between the gate buses and the row keeps the clock buses off the x bus.
    # unshielded, the phi2_x bus alone coupled 60 aF to it, against 27 aF from phi2_x_b,
    # and each aF of difference leaves 3.3 V x 1 aF on c2 every cycle
    rect(M2, -2.7, shield_y - 0.15, right + 0.4, shield_y + 0.15)
    drawing.connect("vssa", shield_y, M2)
    for net, xs in gate_x.items():
        drawing.bus(net, gate_y[net], xs)
    for net in ("x", "vssa"):
        drawing.bus(net, diffusion_y[net], diffusion_x[net])

    # n2 stays off the channel: from its drain strip straight up to the metal4 line from the array
    xs = diffusion_x["n2"][0]
    square(V1, xs, diffusion_y["n2"], 0.19)
    rect(M2, -0.8, diffusion_y["n2"] - 0.15, xs + 0.15, diffusion_y["n2"] + 0.15)
    square(V2, -0.65, diffusion_y["n2"], 0.19)
    square(M3, -0.65, diffusion_y["n2"], 0.4)
    square(V3, -0.65, diffusion_y["n2"], 0.19)
    return right, gate_y["phi2_x_b"] + 0.15


right, row_top = switch_row(["s2x", "s2x_dummy"], n2_y + 1.5)
row_right = top.bounding_box()[1][0]

# channel left of the row, ring round both
drawing.connect("out", out_y, M4)
drawing.connect("vssa", vssa_y, M4)
ring_y = (vssa_y - 1.5, row_top + 2.5)
drawing.connect("vssa", ring_y[0] + 0.25, M1)
tracks = drawing.channel(-1.5)
ring = (min(tracks.values()) - 1.5, ring_y[0], row_right + 1.5, ring_y[1])
drawing.ring(*ring)

# capacitor array left of the ring
array = library.new_cell("c2_array")
origin = round(ring[0] - 2.5 - (EDGE + FRAME), 2)
top.add(gdstk.Reference(array, (origin, 0)))
unit = drawing.pcell("cmim", {"w": f"{SIDE:g}u", "l": f"{SIDE:g}u"})
for index in range(UNITS):
    array.add(gdstk.Reference(unit, (index % 2 * P, index // 2 * P)))

# top plates (n2) joined on topmetal1, bottom plates (out) on metal5, apart from each other
for k in range(2):
    rect(TM1, SIDE - 1.3, k * P + SIDE / 2 - 1, P + 1.3, k * P + SIDE / 2 + 1, array)
    rect(TM1, k * P + SIDE - 2.3, SIDE - 1.3, k * P + SIDE - 0.3, P + 1.3, array)
    rect(M5, SIDE, k * P + 5, P, k * P + 7, array)
    rect(M5, k * P + SIDE / 2 - 1, SIDE, k * P + SIDE / 2 + 1, P, array)

# dummy strips, one beside each outer unit edge, both plates on vssa through a tab that points out
strip_along = drawing.pcell("cmim", {"w": f"{SIDE:g}u", "l": f"{STRIP:g}u"})
strip_across = drawing.pcell("cmim", {"w": f"{STRIP:g}u", "l": f"{SIDE:g}u"})
for k in range(2):
    for side, (x0, y0) in {"left": (-GAP - STRIP, k * P), "right": (EDGE + GAP, k * P),
                           "bottom": (k * P, -GAP - STRIP), "top": (k * P, EDGE + GAP)}.items():
        across = side in ("left", "right")
        array.add(gdstk.Reference(strip_across if across else strip_along, (x0, y0)))
        cx, cy = (x0 + STRIP / 2, y0 + SIDE / 2) if across else (x0 + SIDE / 2, y0 + STRIP / 2)
        dx, dy = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}[side]
        tx, ty = cx + dx * (STRIP / 2 + 2.2), cy + dy * (STRIP / 2 + 2.2)
        rect(TM1, min(cx, tx) - abs(dy), min(cy, ty) - abs(dx), max(cx, tx) + abs(dy), max(cy, ty) + abs(dx), array)
        square(TV1, tx - dx * 0.7, ty - dy * 0.7, 0.42, array)

# the strips' bottom plates joined in one metal5 frame, open on the right where n2 leaves
inner, outer = GAP - 0.6, FRAME
rect(M5, -outer, -outer, EDGE + outer, -inner, array)
rect(M5, -outer, EDGE + inner, EDGE + outer, EDGE + outer, array)
rect(M5, -outer, -outer, -inner, EDGE + outer, array)
rect(M5, EDGE + inner, -outer, EDGE + outer, SIDE + 0.6, array)
rect(M5, EDGE + inner, P - 0.6, EDGE + outer, EDGE + outer, array)

# n2 leaves along the middle gap on topmetal1 and drops to metal4 beside the frame
n2_x = EDGE + outer + 1.5
rect(TM1, P + SIDE - 2.3, n2_y - 1, n2_x + 1, n2_y + 1, array)
square(TV1, n2_x, n2_y, 0.42, array)
square(M5, n2_x, n2_y, 1.0, array)
square(V4, n2_x, n2_y, 0.19, array)
rect(M4, origin + n2_x - 0.3, n2_y - 0.3, -0.35, n2_y + 0.3)

# out from the lower right unit's plate margin, vssa from the frame
out_x = EDGE + 0.3
square(V4, out_x, out_y, 0.19, array)
rect(M4, origin + out_x - 0.3, out_y - 0.3, tracks["out"] + 0.3, out_y + 0.3)
vssa_x = EDGE + outer - 1.0
square(V4, vssa_x, vssa_y, 0.19, array)
rect(M4, origin + vssa_x - 0.3, vssa_y - 0.3, tracks["vssa"] + 0.3, vssa_y + 0.3)

drawing.write()
