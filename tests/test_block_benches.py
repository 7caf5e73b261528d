"""The measurements of the comparator, phase_gen, level_shift and startup benches on signals with known answers."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.MULTILINE)
NS = 1e-9
US = 1e-6


def control(bench):
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert match, f"{bench} has no control block"
    return match.group(0)


def figures(bench, sources, folder):
    """Runs the bench's own control block on the given source lines."""
    deck = f"{bench} measurement on known waveforms\n" + "\n".join(sources) + "\n" + control(bench) + "\n.end\n"
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", "-n", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    values = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return values, done.stdout + done.stderr


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in points) + ")"


def steps(initial, changes, level, ramp=1 * NS):
    """Points of a signal that starts at initial and ramps linearly to each (time, value) of changes,
    crossing the absolute voltage level exactly at that time."""
    points = [(0.0, initial)]
    value = initial
    for time, target in sorted(changes):
        if target == value:
            continue
        fraction = min(max((level - value) / (target - value), 0.0), 1.0)
        start = time - fraction * ramp
        points += [(start, value), (start + ramp, target)]
        value = target
    return points


def pulses(base, bursts):
    """Current points: base plus rectangular bursts (start, width, height) with 1 ns edges."""
    points = [(0.0, base)]
    for start, width, height in sorted(bursts):
        points += [(start, base), (start + NS, base + height), (start + width - NS, base + height),
                   (start + width, base)]
    return points


def signals_failure(values, name, good):
    """True when a figure is missing or lies outside the range that good accepts."""
    return name not in values or not good(values[name])


# comparator

STEP_POINTS = [(0, 0), (6.5 * US, 0), (6.501 * US, 1e-3), (7.7 * US, 1e-3), (7.701 * US, -1e-3), (8.7 * US, -1e-3),
               (8.701 * US, 1e-3), (9.7 * US, 1e-3), (9.701 * US, -1e-3), (11.5 * US, -1e-3), (31.5 * US, 1e-3)]
HELD = 0.92
INJECTED = 0.3e-3
DELAY = 5


def step(time):
    for (start, low), (stop, high) in zip(STEP_POINTS, STEP_POINTS[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    return STEP_POINTS[-1][1]


def strobe_middle(index):
    """50% crossing of the bench's strobe pulse, index counted from the one at 7.2 us."""
    return (7.2 + index) * US + 0.5 * NS


def comparator_sources(delays=None, threshold=0.33e-3, kicks=None, result=None, drop=()):
    """A comparator whose trip point sits threshold above the level held after autozero, with the
    given strobe-to-result delay in ns for each strobe (index from 7.2 us)."""
    delays = {0: 15, 1: 4, 2: 3, 3: 12} | (delays or {})
    if result is None:
        result, decided = [], 0
        for index in range(25):
            decision = int(step(strobe_middle(index)) > threshold)
            if decision != decided:
                result.append((strobe_middle(index) + delays.get(index, DELAY) * NS, 3.3 * decision))
                decided = decision
    kicks = kicks or [300, -200, 100, -50]
    charges_out = [(8.6 * US, kicks[0]), (8.2 * US, kicks[2]), (9.2 * US, 5000), (7.6 * US, -5000)]
    charges_reference = [(8.6 * US, kicks[1]), (8.2 * US, kicks[3]), (9.6 * US, 5000)]
    width = 12 * NS
    out_current = pulses(0, [(time + 2 * NS, width, charge * 1e-18 / (width - NS)) for time, charge in charges_out])
    reference_current = pulses(0, [(time + 2 * NS, width, charge * 1e-18 / (width - NS))
                                   for time, charge in charges_reference])
    supply = pulses(8e-6, [((7.2 + index) * US, 100 * NS, 100e-6) for index in range(4)]
                    + [(1 * US, 2 * US, 500e-6), (12 * US, 2 * US, 500e-6)])
    lines = {
        "vsupply": "vsupply vdda 0 3.3",
        "iload": f"iload vdda 0 {pwl(supply)}",
        "vouti": f"vouti outi 0 {pwl([(0, HELD), (6 * US, HELD), (6.01 * US, HELD + INJECTED)])}",
        "vstep": f"vstep out outi {pwl(STEP_POINTS)}",
        "ikick_out": f"ikick_out 0 out {pwl(out_current)}",
        "vcm_o_meter": "vcm_o_meter vcm_o 0 0",
        "ikick_reference": f"ikick_reference 0 vcm_o {pwl(reference_current)}",
        "vstrobe": "vstrobe strobe 0 pulse(0 3.3 7.2u 1n 1n 400n 1u)",
        "vresult": f"vresult result 0 {pwl(steps(0, result, 1.65))}",
    }
    return [line for name, line in lines.items() if name not in drop]


@pytest.mark.parametrize("up, down", [(3, 7), (7, 3)])
def test_comparator_delay_takes_the_slower_decision(tmp_path, up, down):
    values, output = figures("comparator.sp", comparator_sources({2: up, 1: down}), tmp_path)
    assert values["delay_ns"] == pytest.approx(max(up, down), abs=0.01), output[-1500:]


@pytest.mark.parametrize("threshold", [0.33e-3, -0.85e-3])
def test_comparator_trip_point_against_the_held_level(tmp_path, threshold):
    values, _ = figures("comparator.sp", comparator_sources(threshold=threshold), tmp_path)

    # first strobe on the ramp whose input clears the threshold
    index = next(index for index in range(4, 25) if step(strobe_middle(index)) > threshold)
    flip = strobe_middle(index) + DELAY * NS
    expected = abs(INJECTED + step(flip) - 50e-6) * 1e3
    assert values["trip_mv"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("worst", range(4))
def test_comparator_kick_takes_the_largest_charge(tmp_path, worst):
    kicks = [300, -200, 100, -50]
    kicks[worst] = -900 if worst % 2 else 900
    values, _ = figures("comparator.sp", comparator_sources(kicks=kicks), tmp_path)
    assert values["kick_ac"] == pytest.approx(900, rel=0.002)


def test_comparator_supply_current_over_four_strobes(tmp_path):
    values, _ = figures("comparator.sp", comparator_sources(), tmp_path)
    assert values["supply_ua"] == pytest.approx(8 + 4 * 100 * 0.099 / 4, abs=0.01)


def test_comparator_without_result_prints_no_delay_or_trip(tmp_path):
    values, output = figures("comparator.sp", comparator_sources(drop=["vresult"]), tmp_path)
    assert signals_failure(values, "delay_ns", lambda delay: delay < 1e3)
    assert "trip_mv" not in values
    assert "no such vector" in output


def test_comparator_result_that_never_falls(tmp_path):
    # the decisions at 7.2 us and 8.2 us are missed and the one at 9.2 us sticks
    result = [(strobe_middle(2) + 3 * NS, 3.3)]
    values, _ = figures("comparator.sp", comparator_sources(result=result), tmp_path)
    assert signals_failure(values, "delay_ns", lambda delay: delay < 1e3)
    assert "trip_mv" not in values


@pytest.mark.parametrize("meter, source", [("vstep", "ikick_out"), ("vcm_o_meter", "ikick_reference")])
def test_comparator_kick_without_its_meter(tmp_path, meter, source):
    values, _ = figures("comparator.sp", comparator_sources(drop=[meter, source]), tmp_path)
    assert signals_failure(values, "kick_ac", lambda kick: kick < 1e6)


# phase_gen, times in ns

RISING = [500 + 1000 * index for index in range(9)]
FALLING = [1000 + 1000 * index for index in range(8)]
RELEASE = 3500
REFERENCE_PHASES = (5000, 7000)

# 20% crossings after each clock edge
RISE_ORDER = {"phi2_x": 2, "strobe": 12, "phi2_gnd": 24, "phi2_ref": 24, "phi2_ref_b": 26, "phi1_x": 38,
              "phi1_in": 50, "phi1_in_b": 52}
FALL_ORDER = {"phi1_x": 2, "phi1_in": 14, "phi1_in_b": 16, "strobe": 20, "phi2_x": 30, "phi2_gnd": 42,
              "phi2_ref": 42, "phi2_ref_b": 44}

# a: rising edge after a P2 on vssa, b: rising edge after vref, c: falling edge into vssa, d: into vref
EDGES = {"a": 6500, "b": 7500, "c": 6000, "d": 7000}
GAPS = {
    "a1": ("a", "phi2_x", "strobe"), "a2": ("a", "strobe", "phi2_gnd"), "a3": ("a", "phi2_gnd", "phi1_x"),
    "a4": ("a", "phi1_x", "phi1_in"), "a5": ("a", "phi1_x", "phi1_in_b"),
    "b1": ("b", "phi2_x", "strobe"), "b2": ("b", "strobe", "phi2_ref"), "b3": ("b", "strobe", "phi2_ref_b"),
    "b4": ("b", "phi2_ref", "phi1_x"), "b5": ("b", "phi2_ref_b", "phi1_x"),
    "c1": ("c", "phi1_x", "phi1_in"), "c2": ("c", "phi1_x", "phi1_in_b"), "c3": ("c", "phi1_in", "phi2_x"),
    "c4": ("c", "phi1_in_b", "phi2_x"), "c5": ("c", "strobe", "phi2_x"), "c6": ("c", "phi2_x", "phi2_gnd"),
    "d1": ("d", "phi1_in_b", "phi2_x"), "d2": ("d", "phi2_x", "phi2_ref"), "d3": ("d", "phi2_x", "phi2_ref_b"),
}
RESET_LEVELS = {"phi2_x": 1, "phi2_gnd": 1, "autozero": 1, "phi2_ref": 0, "phi2_ref_b": 1, "phi1_x": 0,
                "phi1_in": 0, "phi1_in_b": 1, "strobe": 0, "decision_h": 0}


def phase_changes(shifts=None):
    """Changes (ns, 0 or 1) of an ideal phase generator released from reset at 3.5 us, with D = 1 in
    the P2 phases from 5 and 7 us. shifts sets one net's crossing at one edge: {(net, edge): ns}."""
    shifts = shifts or {}
    changes = {net: [] for net in RESET_LEVELS}

    def change(net, edge, order, level):
        changes[net].append((edge + shifts.get((net, edge), order.get(net)), level))

    reference = False
    for edge in RISING:
        if edge < RELEASE:
            continue
        change("phi2_x", edge, RISE_ORDER, 0)
        change("strobe", edge, RISE_ORDER, 1)
        if reference:
            change("phi2_ref", edge, RISE_ORDER, 0)
            change("phi2_ref_b", edge, RISE_ORDER, 1)
        else:
            change("phi2_gnd", edge, RISE_ORDER, 0)
        change("phi1_x", edge, RISE_ORDER, 1)
        change("phi1_in", edge, RISE_ORDER, 1)
        change("phi1_in_b", edge, RISE_ORDER, 0)

        falling = edge + 500
        if falling in FALLING:
            reference = falling in REFERENCE_PHASES
            for net in ("phi1_x", "phi1_in", "strobe"):
                change(net, falling, FALL_ORDER, 0)
            change("phi1_in_b", falling, FALL_ORDER, 1)
            change("phi2_x", falling, FALL_ORDER, 1)
            if reference:
                change("phi2_ref", falling, FALL_ORDER, 1)
                change("phi2_ref_b", falling, FALL_ORDER, 0)
            else:
                change("phi2_gnd", falling, FALL_ORDER, 1)

    change("autozero", RELEASE, {"autozero": -8}, 0)
    changes["decision_h"] += [(4530, 1), (5535, 0), (6535, 1), (7535, 0)]
    return changes


def gap_times(shifts):
    """Every gap of the switch order in ns, from the crossings themselves."""
    changes = phase_changes(shifts)
    gaps = {}
    for name, (edge, first, second) in GAPS.items():
        first_time, second_time = (min(time for time, _ in changes[net] if EDGES[edge] < time < EDGES[edge] + 300)
                                   for net in (first, second))
        gaps[name] = second_time - first_time
    return gaps


def phase_sources(vdd=3.3, shifts=None, extra=None, drop=(), decision=(40, 40)):
    changes = phase_changes(shifts)
    for net, added in (extra or {}).items():
        changes[net] += added
    supply = pulses(2e-6, [((edge + 10) * NS, 40 * NS, 50e-6) for edge in (5500, 6000, 6500, 7000)]
                    + [(0.4 * US, 1 * US, 1e-3), (7.6 * US, 0.8 * US, 1e-3)])
    lines = [f"vsupply vdda 0 {vdd}", f"iload vdda 0 {pwl(supply)}", "vdigital vddd 0 1.2",
             "vclk clk 0 pulse(0 1.2 0.5u 1n 1n 499n 1u)"]
    for net, initial in RESET_LEVELS.items():
        if net not in drop:
            levels = [(time * NS, vdd * value) for time, value in changes[net]]
            lines.append(f"v{net} {net} 0 {pwl(steps(vdd * initial, levels, 0.2 * vdd))}")

    # decision at VDDD, its delay from the clock's 50% point at the 6.5 us and 7.5 us edges
    rise, fall = decision
    moves = [(4540 * NS, 1.2), (5540 * NS, 0), ((6500.5 + rise) * NS, 1.2), ((7500.5 + fall) * NS, 0)]
    if "decision" not in drop:
        lines.append(f"vdecision decision 0 {pwl(steps(0, moves, 0.6))}")
    return lines


def test_phase_gen_known_sequence(tmp_path):
    values, output = figures("phase_gen.sp", phase_sources(), tmp_path)
    assert values["nonoverlap_ns"] == pytest.approx(10, abs=0.02), output[-2000:]
    assert values["strobe_delay_ns"] == pytest.approx(10.6, abs=0.02)
    assert values["reset_sequence_ok"] == 1
    assert values["decision_ns"] == pytest.approx(40, abs=0.02)
    assert values["supply_ua"] == pytest.approx(2 + 4 * 50 * 0.039 / 2, abs=0.01)


@pytest.mark.parametrize("gap", GAPS)
def test_phase_gen_nonoverlap_finds_each_gap(tmp_path, gap):
    # close this gap to 6.5 ns by moving its later crossing, or its earlier one where
    # that would close another gap too
    edge, first, second = GAPS[gap]
    order = RISE_ORDER if edge in "ab" else FALL_ORDER
    shifts = {(second, EDGES[edge]): order[first] + 6.5}
    if sorted(gap_times(shifts).values())[1] < 7:
        shifts = {(first, EDGES[edge]): order[second] - 6.5}
    gaps = gap_times(shifts)
    assert gaps[gap] == pytest.approx(6.5) and sorted(gaps.values())[1] >= 7

    values, _ = figures("phase_gen.sp", phase_sources(shifts=shifts), tmp_path)
    assert values["nonoverlap_ns"] == pytest.approx(6.5, abs=0.02)


@pytest.mark.parametrize("gap", ["a1", "a5", "d3"])
def test_phase_gen_nonoverlap_sees_a_swapped_order(tmp_path, gap):
    edge, first, second = GAPS[gap]
    order = RISE_ORDER if edge in "ab" else FALL_ORDER
    values, _ = figures("phase_gen.sp", phase_sources(shifts={(second, EDGES[edge]): order[first] - 3}), tmp_path)
    assert values["nonoverlap_ns"] == pytest.approx(-3, abs=0.02)


@pytest.mark.parametrize("first, second, vdd", [(7, 8, 3.3), (8, 7, 2.2)])
def test_phase_gen_strobe_delay_takes_the_shorter(tmp_path, first, second, vdd):
    # taken at 50%, where the strobe is 0.3 ns past its 20% point and phi2_x 0.3 ns short of it
    shifts = {("strobe", 6500): RISE_ORDER["phi2_x"] + first, ("strobe", 7500): RISE_ORDER["phi2_x"] + second}
    values, _ = figures("phase_gen.sp", phase_sources(vdd=vdd, shifts=shifts), tmp_path)
    assert values["strobe_delay_ns"] == pytest.approx(7.6, abs=0.02)


@pytest.mark.parametrize("rise, fall", [(60, 35), (35, 60)])
def test_phase_gen_decision_takes_the_slower_edge(tmp_path, rise, fall):
    values, _ = figures("phase_gen.sp", phase_sources(decision=(rise, fall)), tmp_path)
    assert values["decision_ns"] == pytest.approx(60, abs=0.02)


def glitch(start, level, width=100):
    """A pulse that only just crosses the 90% or 10% line, from high to level or from low to level."""
    return [(start, level), (start + width, round(level))]


RESET_FAULTS = {
    "phi2_x opens in reset": ({"phi2_x": glitch(2000, 0.85)}, None),
    "phi2_gnd opens in reset": ({"phi2_gnd": glitch(2200, 0.85)}, None),
    "autozero opens in reset": ({"autozero": glitch(2400, 0.85)}, None),
    "reference in reset": ({"phi2_ref": glitch(2600, 0.15)}, None),
    "phi1_x closes in reset": ({"phi1_x": glitch(1800, 0.15)}, None),
    "phi1_in closes in reset": ({"phi1_in": glitch(3000, 0.15)}, None),
    "strobe in reset": ({"strobe": glitch(3200, 0.15)}, None),
    "autozero opens after phi2_x": (None, {("autozero", RELEASE): 4}),
    "first decision passed": ({"decision_h": glitch(3550, 0.15, 400)}, None),
    "reference in the first P2": ({"phi2_ref": glitch(4100, 0.15, 300)}, None),
    "second decision discarded": ({"decision_h": glitch(4600, 0.85, 400)}, None),
}


@pytest.mark.parametrize("fault", RESET_FAULTS)
def test_phase_gen_reset_sequence_faults(tmp_path, fault):
    extra, shifts = RESET_FAULTS[fault]
    values, _ = figures("phase_gen.sp", phase_sources(extra=extra, shifts=shifts), tmp_path)
    assert values["reset_sequence_ok"] == 0


PHASE_FIGURES = {"reset_sequence_ok": lambda ok: ok == 1, "nonoverlap_ns": lambda gap: gap > 0,
                 "strobe_delay_ns": lambda delay: delay > 0, "strobe_to_bottom_ns": lambda interval: interval > 0}


MISSING_NETS = {"autozero": ["reset_sequence_ok"],
                "strobe": ["reset_sequence_ok", "nonoverlap_ns", "strobe_delay_ns", "strobe_to_bottom_ns"],
                "phi2_ref": ["reset_sequence_ok", "nonoverlap_ns", "strobe_to_bottom_ns"],
                "phi2_gnd": ["strobe_to_bottom_ns"]}


@pytest.mark.parametrize("missing", MISSING_NETS)
def test_phase_gen_missing_net(tmp_path, missing):
    values, _ = figures("phase_gen.sp", phase_sources(drop=[missing]), tmp_path)
    for name in MISSING_NETS[missing]:
        assert signals_failure(values, name, PHASE_FIGURES[name]), name


def test_phase_gen_strobe_that_stops(tmp_path):
    # no strobe after the 6.5 us edge
    shifts = {("strobe", edge): 1500 for edge in (7500, 8500)}
    values, _ = figures("phase_gen.sp", phase_sources(shifts=shifts), tmp_path)
    assert signals_failure(values, "strobe_delay_ns", lambda delay: 0 < delay < 100)
    assert signals_failure(values, "nonoverlap_ns", lambda gap: gap > 0)


def test_phase_gen_decision_that_never_falls(tmp_path):
    values, _ = figures("phase_gen.sp", phase_sources(decision=(40, 2000)), tmp_path)
    assert signals_failure(values, "decision_ns", lambda delay: delay < 1e3)


def bottom_crossing(time, vdd, level):
    """Where a 1 ns fall that crosses 20% of vdd at time crosses another level."""
    return time - 0.8 + (vdd - level) / vdd


@pytest.mark.parametrize("vdd", [3.3, 2.2])
def test_phase_gen_strobe_to_bottom_plate_takes_s1r_nmos_above_vref(tmp_path, vdd):
    # strobe at half swing 0.3 ns past its 20% point, phi2_ref at 1.0 V plus 20% of vdd
    values, output = figures("phase_gen.sp", phase_sources(vdd=vdd), tmp_path)
    strobe = RISE_ORDER["strobe"] + 0.3
    expected = bottom_crossing(RISE_ORDER["phi2_ref"], vdd, 1.0 + 0.2 * vdd) - strobe
    assert values["strobe_to_bottom_ns"] == pytest.approx(expected, abs=0.02), output[-2000:]


@pytest.mark.parametrize("net, edge", [("phi2_gnd", 6500), ("phi2_ref", 7500), ("phi2_ref_b", 7500)])
def test_phase_gen_strobe_to_bottom_plate_finds_each_gate(tmp_path, net, edge):
    # the chosen gate reaches its level 5.7 ns after the strobe's half swing, the others later
    strobe = RISE_ORDER["strobe"] + 0.3
    shift = strobe + 5.7
    if net == "phi2_ref":
        shift = strobe + 5.7 + 0.8 - (3.3 - 1.66) / 3.3
    values, _ = figures("phase_gen.sp", phase_sources(shifts={(net, edge): shift}), tmp_path)
    assert values["strobe_to_bottom_ns"] == pytest.approx(5.7, abs=0.02)


@pytest.mark.parametrize("net, edge", [("phi2_gnd", 6500), ("phi2_ref_b", 7500)])
def test_phase_gen_bottom_plate_before_the_strobe(tmp_path, net, edge):
    shifts = {(net, edge): RISE_ORDER["strobe"] - 2}
    values, _ = figures("phase_gen.sp", phase_sources(shifts=shifts), tmp_path)
    assert values["strobe_to_bottom_ns"] == pytest.approx(-2.3, abs=0.02)


# level_shift, times in ns

UP_DELAYS = {"clk_rise": 1.0, "clk_fall": 1.5, "reset_rise": 2.0, "reset_fall": 2.5}


def clock_changes(rise=1.0, fall=1.5, levels=None):
    """clk_h after the 50% points of clk, by rise and fall at the edges that the bench measures
    (1.5 us and 2 us) and 9 ns late elsewhere, so a wrong edge shows. levels replaces the level
    reached after a clock edge: {edge: volts}."""
    levels = levels or {}
    changes = []
    for index in range(4):
        for edge, level, delay in ((500 + 1000 * index, 3.3, rise), (1000 + 1000 * index, 0, fall)):
            changes.append((edge + 0.5 + (delay if index == 1 else 9), levels.get(edge, level)))
    return changes


def level_sources(up=None, down=(1.2, 1.8), outputs=None, drop=()):
    """Outputs that follow their inputs' 50% points by the given delays in ns."""
    up = UP_DELAYS | (up or {})
    changes = {
        "clk_h": clock_changes(up["clk_rise"], up["clk_fall"]),
        "reset_h": [(1020.5 + up["reset_rise"], 3.3), (3020.5 + up["reset_fall"], 0)],
        "decision": [(1300.5 + down[0], 1.2), (2300.5 + down[1], 0)],
    } | (outputs or {})
    analog = pulses(0.2e-6, [((edge + 1) * NS, 20 * NS, 20e-6) for edge in (1500.5, 2000.5, 2500.5, 3000.5)]
                    + [(0.2 * US, 1 * US, 1e-3), (3.6 * US, 0.3 * US, 1e-3)])
    digital = pulses(0.05e-6, [(2301 * NS, 10 * NS, 10e-6), (3200 * NS, 10 * NS, 10e-6), (1301 * NS, 10 * NS, 1e-3)])
    lines = {
        "vsupply": "vsupply vdda 0 3.3",
        "iload": f"iload vdda 0 {pwl(analog)}",
        "vdigital": "vdigital vddd 0 1.2",
        "iload_digital": f"iload_digital vddd 0 {pwl(digital)}",
        "vclk": "vclk clk 0 pulse(0 1.2 0.5u 1n 1n 499n 1u)",
        "vreset": "vreset reset 0 pwl(0 0 1.02u 0 1.021u 1.2 3.02u 1.2 3.021u 0)",
        "vdecision_h": "vdecision_h decision_h 0 pwl(0 0 1.3u 0 1.301u 3.3 2.3u 3.3 2.301u 0)",
    }
    for net, moves in changes.items():
        level = 0.6 if net == "decision" else 1.65
        lines[f"v{net}"] = f"v{net} {net} 0 {pwl(steps(0, [(time * NS, value) for time, value in moves], level))}"
    return [line for name, line in lines.items() if name not in drop]


def test_level_shift_known_delays(tmp_path):
    values, output = figures("level_shift.sp", level_sources(), tmp_path)
    assert values["up_delay_ns"] == pytest.approx(2.5, abs=0.01), output[-1500:]
    assert values["down_delay_ns"] == pytest.approx(1.8, abs=0.01)
    assert values["toggles"] == 1
    assert values["supply_ua"] == pytest.approx(0.2 + 4 * 20 * 0.019 / 2, abs=0.002)
    assert values["vddd_ua"] == pytest.approx(0.05 + 2 * 10 * 0.009 / 2, abs=0.002)


@pytest.mark.parametrize("worst", UP_DELAYS)
def test_level_shift_up_delay_takes_the_worst_edge(tmp_path, worst):
    values, _ = figures("level_shift.sp", level_sources(up={worst: 4.0}), tmp_path)
    assert values["up_delay_ns"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("down", [(1.2, 1.8), (1.8, 1.2)])
def test_level_shift_down_delay_takes_the_worse_edge(tmp_path, down):
    values, _ = figures("level_shift.sp", level_sources(down=down), tmp_path)
    assert values["down_delay_ns"] == pytest.approx(1.8, abs=0.01)


SHORT_SWINGS = {
    "clk_h high": {"clk_h": clock_changes(levels={2500: 0.85 * 3.3})},
    "clk_h low": {"clk_h": clock_changes(levels={3000: 0.15 * 3.3})},
    "reset_h high": {"reset_h": [(1022.5, 0.85 * 3.3), (3023, 0)]},
    "reset_h low": {"reset_h": [(1022.5, 3.3), (3023, 0.15 * 3.3)]},
    "decision high": {"decision": [(1302, 0.85 * 1.2), (2302, 0)]},
    "decision low": {"decision": [(1302, 1.2), (2302, 0.15 * 1.2)]},
}


@pytest.mark.parametrize("case", SHORT_SWINGS)
def test_level_shift_short_swing_does_not_toggle(tmp_path, case):
    values, _ = figures("level_shift.sp", level_sources(outputs=SHORT_SWINGS[case]), tmp_path)
    assert values["toggles"] == 0


def test_level_shift_inverted_clock(tmp_path):
    inverted = [(time, 3.3 - value) for time, value in clock_changes()]
    values, _ = figures("level_shift.sp", level_sources(outputs={"clk_h": [(0, 3.3)] + inverted}), tmp_path)
    assert values["toggles"] == 0
    assert values["up_delay_ns"] > 400


def test_level_shift_clock_that_stops(tmp_path):
    # clk_h misses the edges at 1 us and 1.5 us, falls at 2 us and stays low
    values, _ = figures("level_shift.sp", level_sources(outputs={"clk_h": [(510, 3.3), (2002, 0)]}), tmp_path)
    assert values["toggles"] == 0
    assert signals_failure(values, "up_delay_ns", lambda delay: delay < 1e3)


def test_level_shift_decision_that_never_falls(tmp_path):
    values, _ = figures("level_shift.sp", level_sources(outputs={"decision": [(1302, 1.2)]}), tmp_path)
    assert values["toggles"] == 0
    assert signals_failure(values, "down_delay_ns", lambda delay: delay < 1e3)


@pytest.mark.parametrize("missing", ["vclk_h", "vdecision"])
def test_level_shift_missing_output(tmp_path, missing):
    values, _ = figures("level_shift.sp", level_sources(drop=[missing]), tmp_path)
    assert values["toggles"] == 0
    figure = "up_delay_ns" if missing == "vclk_h" else "down_delay_ns"
    assert signals_failure(values, figure, lambda delay: delay < 1e3)


# startup

def startup_sources(current, drop=()):
    supply = [(0, 50), (19.99 * US, 50), (20 * US, 10), (25 * US, 10), (25.01 * US, 12)]
    references = {"vcm_x": 0.61, "vcm_y": 0.58, "vcm_o": 0.91}
    lines = {"vota_ua": f"vota_ua ota_ua 0 {pwl(current)}", "vbias_ua": f"vbias_ua bias_ua 0 {pwl(supply)}"}
    for net, final in references.items():
        lines[f"v{net}"] = f"v{net} {net} 0 {pwl([(0, 0), (10 * US, 0.3), (27.9 * US, 0.3), (28 * US, final)])}"
    return [line for name, line in lines.items() if name not in drop]


def ramp(*points):
    return [(time * US, value) for time, value in points]


def test_startup_known_ramp(tmp_path):
    # 4.6 uA at the end, so 95% is 4.37 uA, crossed at 13.642 us on the way to 4.8 uA
    current = ramp((0, 0), (10, 0), (14, 4.8), (20, 4.8), (20.01, 4.6), (27, 4.6), (27.01, 5.2), (27.9, 5.2),
                   (27.91, 4.6))
    values, output = figures("startup.sp", startup_sources(current), tmp_path)
    assert values["settle_us"] == pytest.approx(3.642, abs=0.02), output[-1500:]
    assert values["ibias_ua"] == pytest.approx(4.6, abs=1e-3)
    assert values["supply_ua"] == pytest.approx(11, abs=0.01)
    assert values["vcm_x_v"] == pytest.approx(0.61, abs=1e-4)
    assert values["vcm_y_v"] == pytest.approx(0.58, abs=1e-4)
    assert values["vcm_o_v"] == pytest.approx(0.91, abs=1e-4)


def test_startup_running_before_the_ramp_ends(tmp_path):
    # a dip before 10 us does not count
    current = ramp((0, 0), (6, 5), (7, 5), (7.5, 1), (8, 5))
    values, _ = figures("startup.sp", startup_sources(current), tmp_path)
    assert values["settle_us"] == pytest.approx(0, abs=0.02)


def test_startup_collapse_after_reaching_the_band(tmp_path):
    # the core touches 5 uA, falls back when the start-up lets go, and restarts
    current = ramp((0, 0), (10, 0), (11, 5), (12, 5), (12.5, 0.5), (15, 0.5), (17, 5))
    values, _ = figures("startup.sp", startup_sources(current), tmp_path)
    assert values["settle_us"] == pytest.approx(15 + 2 * 4.25 / 4.5 - 10, abs=0.02)


def test_startup_core_that_stays_off(tmp_path):
    values, _ = figures("startup.sp", startup_sources(ramp((0, 0), (10, 0.4))), tmp_path)
    assert values["settle_us"] == 20


def test_startup_without_the_current(tmp_path):
    values, output = figures("startup.sp", startup_sources([], drop=["vota_ua"]), tmp_path)
    assert values["settle_us"] == 20
    assert "ibias_ua" not in values
    assert "no such vector" in output
