import gdstk

from draw import M1, M2, M3, M4, M5, PIN_TEXT, TM1, TV1, V2, V4, Drawing

# device sizes, the only place they are set
# name: model, drain, gate, source, bulk, w (um), l (um), fingers
DEVICES = {
    "bias1": ("p", "ibias_cmp", "ibias_cmp", "vdda", "vdda", 3.3, 1, 1),
    "bias2": ("p", "ibias_cmp", "ibias_cmp", "vdda", "vdda", 3.3, 1, 1),
    "tail": ("p", "tail", "ibias_cmp", "vdda", "vdda", 3.3, 1, 1),
    "tail2": ("p", "tail2", "ibias_cmp", "vdda", "vdda", 3.3, 1, 1),
    "in_p": ("p", "diode", "out", "tail", "tail", 8, 1, 2),
    "in_m": ("p", "preamp", "vcm_o", "tail", "tail", 8, 1, 2),
    "load_p": ("n", "diode", "diode", "vssa", "vssa", 3, 2, 1),
    "load_m": ("n", "preamp", "diode", "vssa", "vssa", 3, 2, 1),
    "saz": ("n", "x", "autozero", "preamp", "vssa", 0.6, 0.45, 1),
    "saz_dummy": ("n", "x", "autozero_b", "x", "vssa", 0.3, 0.45, 1),
    "sample": ("n", "preamp", "autozero", "hold", "vssa", 0.3, 1, 1),
    "sample_dummy": ("n", "hold", "autozero_b", "hold", "vssa", 0.3, 0.5, 1),
    "sb_p": ("p", "strobe_b", "strobe", "vdda", "vdda", 0.6, 0.4, 1),
    "sb_n": ("n", "strobe_b", "strobe", "vssa", "vssa", 0.3, 0.45, 1),
    "en_p1": ("p", "enable_mid", "strobe_b", "vdda", "vdda", 1.2, 0.4, 1),
    "en_p2": ("p", "enable", "autozero", "enable_mid", "vdda", 1.2, 0.4, 1),
    "en_n1": ("n", "enable", "strobe_b", "vssa", "vssa", 0.3, 0.45, 1),
    "en_n2": ("n", "enable", "autozero", "vssa", "vssa", 0.3, 0.45, 1),
    "eb_p": ("p", "enable_b", "enable", "vdda", "vdda", 2, 0.4, 1),
    "eb_n": ("n", "enable_b", "enable", "vssa", "vssa", 1, 0.45, 1),
    "s2_p": ("p", "stage_p", "preamp", "tail2", "tail2", 2, 1, 1),
    "s2_m": ("p", "stage_m", "hold", "tail2", "tail2", 2, 1, 1),
    "s2_load_p": ("n", "stage_p", "stage_p", "vssa", "vssa", 1, 1, 1),
    "s2_load_m": ("n", "stage_m", "stage_m", "vssa", "vssa", 1, 1, 1),
    "l_tail": ("p", "latch_tail", "enable_b", "vdda", "vdda", 2, 0.4, 1),
    "l_in_p": ("p", "node_p", "stage_m", "latch_tail", "vdda", 2, 0.4, 1),
    "l_in_m": ("p", "node_m", "stage_p", "latch_tail", "vdda", 2, 0.4, 1),
    "l_up_p": ("p", "decide_zero", "decide_one", "node_p", "vdda", 1, 0.4, 1),
    "l_up_m": ("p", "decide_one", "decide_zero", "node_m", "vdda", 1, 0.4, 1),
    "l_dn_p": ("n", "decide_zero", "decide_one", "vssa", "vssa", 0.5, 0.45, 1),
    "l_dn_m": ("n", "decide_one", "decide_zero", "vssa", "vssa", 0.5, 0.45, 1),
    "l_rst1": ("n", "node_p", "enable_b", "vssa", "vssa", 0.3, 0.45, 1),
    "l_rst2": ("n", "node_m", "enable_b", "vssa", "vssa", 0.3, 0.45, 1),
    "l_rst3": ("n", "decide_zero", "enable_b", "vssa", "vssa", 0.3, 0.45, 1),
    "l_rst4": ("n", "decide_one", "enable_b", "vssa", "vssa", 0.3, 0.45, 1),
    "sr1_p1": ("p", "sr1", "decide_zero", "vdda", "vdda", 1, 0.4, 1),
    "sr1_p2": ("p", "q", "sr2_out", "sr1", "vdda", 1, 0.4, 1),
    "sr1_n1": ("n", "q", "decide_zero", "vssa", "vssa", 0.3, 0.45, 1),
    "sr1_n2": ("n", "q", "sr2_out", "vssa", "vssa", 0.3, 0.45, 1),
    "sr2_p1": ("p", "sr2", "decide_one", "vdda", "vdda", 1, 0.4, 1),
    "sr2_p2": ("p", "sr2_out", "q", "sr2", "vdda", 1, 0.4, 1),
    "sr2_n1": ("n", "sr2_out", "decide_one", "vssa", "vssa", 0.3, 0.45, 1),
    "sr2_n2": ("n", "sr2_out", "q", "vssa", "vssa", 0.3, 0.45, 1),
    "out_p": ("p", "result", "sr2_out", "vdda", "vdda", 1, 0.4, 1),
    "out_n": ("n", "result", "sr2_out", "vssa", "vssa", 0.5, 0.45, 1),
}
HOLD_SIDE = 11.5

PORTS = "vdda vssa out vcm_o x ibias_cmp strobe autozero autozero_b result".split()

# pair end dummies, every terminal on tail
model, _, _, _, _, w, l, count = DEVICES["in_p"]
DEVICES["pair_dummy"] = (model, "tail", "tail", "tail", "tail", w / count, l, 1)

drawing = Drawing("comparator", DEVICES, PORTS)
top, rect, square = drawing.top, drawing.rect, drawing.square


def width(sequence):
    return sum(3.4 if unit == "gap" else DEVICES[unit][6] + 1.28 for unit in sequence) - 0.6


# the latch's two halves, one row each and drawn alike, so node_p and node_m stay inside their
# rows with the same buses around them. Half a femtofarad more on one of those nodes outweighs a
# 1 mV input, so no bus of another net may run beside them. Each row opens with a dummy on vdda
# that gives its well the bulk bus, and LVS drops it.
DEVICES["well_dummy"] = ("p", "vdda", "vdda", "vdda", "vdda", 1, 0.4, 1)
latch_half = {side: ["well_dummy", f"l_in_{side}", f"l_up_{side}", "gap", f"l_rst{one}", f"l_rst{two}", f"l_dn_{side}"]
              for side, one, two in (("p", 1, 3), ("m", 2, 4))}

# transistor rows, bottom up. The strobe gating and the set-reset latch take a row each, both
# kinds side by side, so that their inner nets stay on short buses in their rows and reach no
# track. The gating lists its devices so that no bus lies beside one that moves the other way
# at the strobe. The latch's two sides come in opposite order in the two kinds, so decide_zero
# and decide_one get matching buses. The second stage shares a row with the bias only, away
# from vcm_o and out and from every clock bus.
gating = ["sb_p", "eb_p", "en_p2", "en_p1", "l_tail", "gap", "sb_n", "eb_n", "en_n2", "en_n1"]
set_reset = ["sr2_p2", "sr2_p1", "sr1_p1", "sr1_p2", "out_p", "gap", "sr1_n2", "sr1_n1", "sr2_n1", "sr2_n2", "out_n"]
rows = [
    gating,
    set_reset,
    latch_half["p"],
    latch_half["m"],
    ["s2_p", "s2_m", "gap", "bias1", "tail", "tail2", "bias2"],
    ["pair_dummy"] + drawing.interleave("in_p", "in_m") + ["pair_dummy"],
]
floor = drawing.rows(rows)
rows_right = max(width(sequence) for sequence in rows)

# preamp loads and the two switches on top, right-aligned so that x leaves at the right edge.
# x takes the bus nearest the devices, under Saz and its dummy alone, and Saz has its drain on x,
# beside the dummy, so no preamp strip runs between x strips or crosses the x bus. The preamp
# output swings by 150 times the input, and every femtofarad from it to x moves charge onto C2.
switches = ["load_p", "load_m", "s2_load_p", "s2_load_m", "sample_dummy", "sample", "saz", "saz_dummy"]
buses_below = len(drawing.diffusion_nets(switches)) - 1
depth = 0.9 + 0.6 * buses_below + 0.15 + 0.7 + 1.0
switch_left = rows_right - width(switches)
_, ceiling = drawing.row(switches, floor + depth, switch_left, first=["x"])
x_y = floor + depth - 0.9
x_bus = drawing.buses[("x", x_y)]
del drawing.connections["x"]

# hold capacitor above the sample switch, its top plate on hold
hold_x = switch_left + width(switches[:4]) + 0.6
hold_y = ceiling + 2.0
top.add(gdstk.Reference(drawing.pcell("cmim", {"w": f"{HOLD_SIDE:g}u", "l": f"{HOLD_SIDE:g}u"}), (hold_x, hold_y)))
centre = hold_x + HOLD_SIDE / 2
tab_y = hold_y + HOLD_SIDE + 1.5
rect(TM1, centre - 1, hold_y + HOLD_SIDE - 1, centre + 1, tab_y + 0.7)
square(TV1, centre, tab_y, 0.42)
square(M5, centre, tab_y, 1.0)
square(V4, centre, tab_y, 0.19)
square(V4, centre, hold_y + HOLD_SIDE / 2, 0.19)
drawing.connect("hold", tab_y, M4)
drawing.connect("vssa", hold_y + HOLD_SIDE / 2, M4)
ring_y = (-2.5, tab_y + 2.5)
drawing.connect("vssa", ring_y[0] + 0.25, M1)

# tracks from the rows outwards. decide_zero and decide_one come first, so their buses stay
# short, side by side between vdda and vssa, so their loads match. the logic follows, then the
# analog nets, with the second stage's outputs outermost, where no bus crosses them.
order = ("vdda decide_zero decide_one vssa strobe strobe_b enable_mid enable enable_b sr1 sr2 q sr2_out latch_tail"
         " result autozero autozero_b out vcm_o tail diode preamp hold ibias_cmp stage_p stage_m tail2").split()
tracks = drawing.channel(-1.5, first=[net for net in order if len(drawing.connections[net]) > 1 or net in PORTS])
rect(M4, tracks["hold"] - 0.3, tab_y - 0.3, centre + 0.3, tab_y + 0.3)
rect(M4, tracks["vssa"] - 0.3, hold_y + HOLD_SIDE / 2 - 0.3, centre + 0.3, hold_y + HOLD_SIDE / 2 + 0.3)

# substrate guard ring round the rows, the channel and the capacitor
ring = (min(tracks.values()) - 1.5, ring_y[0], top.bounding_box()[1][0] + 1.5, ring_y[1])
drawing.ring(*ring)

# x runs right on its bus to a metal3 pin at the ring
edge = ring[2] - 0.25
rect(M2, x_bus[0], x_y - 0.15, edge + 0.15, x_y + 0.15)
square(V2, edge, x_y, 0.19)
rect(M3, edge - 0.15, x_y - 0.15, edge + 0.15, x_y + 1.0)
top.add(gdstk.Label("x", (edge, x_y + 0.5), layer=M3[0], texttype=PIN_TEXT))

drawing.write()
