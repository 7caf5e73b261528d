"""Charge a cycle of the real channel, and the model parameters taken from it."""

import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from figures import FigureError, read_table  # noqa: E402

# rational inputs, so each has an exact period of decisions
LEVELS = [Fraction(0), Fraction(1, 5), Fraction(1, 4), Fraction(1, 3), Fraction(1, 2), Fraction(2, 3),
          Fraction(3, 4), Fraction(4, 5), Fraction(1)]
INPUTS = [float(level) for level in LEVELS]
VREF = 1.0
# output step of one packet C1*Vr onto C2, with C1 = 1 pF and C2 = 4 pF
UNIT_V = 0.25
RAMP = 2e-6
FIRST_EDGE = 0.5e-6
PERIOD = 1e-6
# two reset cycles in the supply ramp, a pause without edges while vcm_x settles (time constant
# up to 1.1 us, at ss_cold), then two more, as in the residual deck
RAMP_CYCLES = 2
QUIET = 15e-6
RESET_CYCLES = 4
# the reference sample phase is 1 us longer and the stretched one 3 us, so a slow tail of the
# output that ends within 1 us drops out of their difference
SETTLE = 1e-6
STRETCH = 2e-6
EDGE = 1e-9
SETTING_DELAY = 200e-9
LEAD = 5e-9
# breakpoints around every clock edge, and a pulse period of four 5 ns corners over the ramp
GRID_STEP = 2e-9
GRID_LEAD = 10e-9
GRID_SPAN = 60e-9
FINE_STEP = 0.5e-9
FINE_SPAN = 3e-9
RAMP_PERIOD = 20e-9
COLUMNS = ["clock", "reset", "out"]
CHANNEL = Path(__file__).resolve().parent / "channel.spice"


class Cycle:
    def __init__(self, vin, decision, role="table"):
        self.vin = vin
        self.decision = decision
        self.role = role

    def step(self):
        return self.vin / VREF - self.decision


def pattern(level):
    """Decisions of one period of a conversion at a rational input, starting on the threshold.

    Over the period the ones number exactly level times its length, so the ideal state returns to
    where it started. The ends of the range take two cycles, for a longer average.
    """
    if level == 0:
        return [0, 0]
    if level == 1:
        return [1, 1]
    state = Fraction(0)
    decisions = []
    for _ in range(level.denominator):
        decision = 1 if state > 0 else 0
        state += level - decision
        decisions.append(decision)
    return decisions


# every input in one channel run, since each further run repeats the ramp, the pause, reset and
# the opening
RUNS = [LEVELS]


def opening(release, levels):
    """The first cycle after reset at vin = 0 with D = 0, the periods at vin = 0, then two leads at vref/2.

    The table at vin = 0 is the reference of every other error. Right after the release, its
    cycles take no step in the sample phase and move no packet, as in the residual bench, so
    only the tail of the release is left in them.
    """
    zero = [level for level in levels if level == 0]
    return [Cycle(0.0, 0, "release" if release else "lead")] + periods(zero) + \
        [Cycle(0.5 * VREF, 0, "lead"), Cycle(0.5 * VREF, 1, "lead")]


def periods(levels):
    """Each input's period twice.

    The first period at each input lets the history of what came before die out, so the second
    one, the table, carries exactly the history that a conversion at that input gives it.
    """
    cycles = []
    for level in levels:
        decisions = pattern(level)
        cycles += [Cycle(float(level) * VREF, decision, "settle") for decision in decisions]
        cycles += [Cycle(float(level) * VREF, decision, "table") for decision in decisions]
    return cycles


def stretch():
    """The reference and stretched cycles, each after the same lead, so both sample the same step."""
    cycles = []
    for role in ("reference", "stretched"):
        cycles += [Cycle(0.5 * VREF, 1, "lead"), Cycle(0.5 * VREF, 0, role)]
    return cycles


def schedule():
    """Cycles after reset of every input in one run: the opening, the periods and the stretch."""
    return runs([LEVELS])[0]


def runs(groups=RUNS):
    """Cycles after reset of each channel run. Several runs are simulated side by side.

    Only the first run's opening counts as the release, and only the last one holds the stretch.
    """
    return [opening(index == 0, levels) + periods([level for level in levels if level != 0])
            + (stretch() if index == len(groups) - 1 else [])
            for index, levels in enumerate(groups)]


def levels_for(vin):
    """The table inputs that a conversion at vin reads: the two around it and vin = 0.

    The model interpolates between the inputs on either side of vin, and vin = 0 gives the
    feedthrough and the release charge. An end of the range also keeps its neighbour, whose
    error stands in for the decision that the end never takes.
    """
    ratio = Fraction(vin / VREF).limit_denominator(1_000_000)
    if not 0 <= ratio <= 1:
        raise ValueError(f"vin = {vin} V lies outside the table")
    below = max(level for level in LEVELS if level <= ratio)
    above = min(level for level in LEVELS if level >= ratio)
    chosen = {LEVELS[0], below, above}
    if below == above == LEVELS[0]:
        chosen.add(LEVELS[1])
    if below == above == LEVELS[-1]:
        chosen.add(LEVELS[-2])
    return sorted(chosen)


def timing(cycles):
    """Rising and falling clock edges from the start, and the index of the edge that ends reset.

    rising[release + k] starts the sample phase of cycle k + 1 and ends the integrate phase of cycle k.
    """
    rising, falling = [], []
    time = FIRST_EDGE
    for index in range(RESET_CYCLES):
        if index == RAMP_CYCLES:
            time += QUIET
        rising.append(time)
        falling.append(time + PERIOD / 2)
        time += PERIOD
    release = len(rising)
    for cycle in cycles:
        rising.append(time)
        high = PERIOD / 2 + {"reference": SETTLE, "stretched": SETTLE + STRETCH}.get(cycle.role, 0.0)
        falling.append(time + high)
        time += high + PERIOD / 2
    rising.append(time)
    if falling[release - 1] < RAMP:
        raise ValueError("reset ends before the supply ramp")
    return np.array(rising), np.array(falling), release


def pwl(points):
    return "\n+ ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def steps(initial, changes):
    """PWL points of a signal that starts at initial and takes each (time, value) with a 1 ns edge."""
    points = [(0.0, initial)]
    value = initial
    for time, new in changes:
        points += [(time, value), (time + EDGE, new)]
        value = new
    return points


def grid(edges):
    """PWL corners every GRID_STEP from GRID_LEAD before each edge to GRID_SPAN after it, and every
    FINE_STEP over the first FINE_SPAN of the edge, where the level shifter's input stage switches."""
    times = set()
    for edge in edges:
        times.update(round(edge - GRID_LEAD + k * GRID_STEP, 13)
                     for k in range(round((GRID_LEAD + GRID_SPAN) / GRID_STEP) + 1))
        times.update(round(edge + k * FINE_STEP, 13) for k in range(round(FINE_SPAN / FINE_STEP) + 1))
    return [(time, k % 2) for k, time in enumerate(sorted(times))]


def deck(template, header, netlist, cycles, max_step="20n"):
    rising, falling, release = timing(cycles)
    clock = [(0.0, 0.0)]
    for up, down in zip(rising, falling):
        clock += [(up, 0.0), (up + EDGE, "{vddd}"), (down, "{vddd}"), (down + EDGE, 0.0)]
    clock.append((rising[-1], 0.0))
    clock_text = "\n+ ".join(f"{time:.6e} {value}" for time, value in clock)
    released = falling[release - 1] + 50e-9
    reset_text = "\n+ ".join(f"{time:.6e} {value}" for time, value in
                             [(0.0, 0.0), (RAMP, "{vddd}"), (released, "{vddd}"), (released + EDGE, 0.0)])

    # each cycle's input and decision go in during the integrate phase before its sample phase
    when = [falling[release - 1 + k] + SETTING_DELAY for k in range(len(cycles))]
    inputs = steps(0.0, [(time, cycle.vin) for time, cycle in zip(when, cycles)])
    ties = steps(0, [(time, cycle.decision) for time, cycle in zip(when, cycles)])
    tie_text = "\n+ ".join(f"{time:.6e} {'{vdd}' if value else 0}" for time, value in ties)
    stop = rising[-1] + 20e-9
    replace = {
        "@HEADER@": str(header),
        "@NETLIST@": str(netlist),
        "@CHANNEL@": str(CHANNEL),
        "@RAMP@": f"{RAMP:.6e}",
        "@INPUT@": pwl(inputs),
        "@CLOCK@": clock_text,
        "@RESET@": reset_text,
        "@TIE@": tie_text,
        "@RAMP_CORNERS@": str(math.ceil(RAMP / RAMP_PERIOD) + 1),
        "@GRID@": pwl(grid(np.concatenate([rising, falling]))),
        "@STOP@": f"{stop:.6e}",
        "@MAXSTEP@": max_step,
    }
    for key, value in replace.items():
        if key not in template:
            raise ValueError(f"template has no {key}")
        template = template.replace(key, value)
    return template


def sample(table, instants):
    time = table["time"]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise FigureError("the table ends before the last cycle")
    return np.interp(instants, time, table["out"])


def measure(table, cycles):
    """Charge of every cycle in C1*Vr and the output at the end of each phase.

    The charge of cycle k is the output step between the ends of the integrate phases of cycles
    k - 1 and k, over the step of one packet. The end of reset counts as the end of cycle 0.
    """
    rising, falling, release = timing(cycles)
    released = np.nonzero(np.diff((table["reset"] > 0.5).astype(int)) == -1)[0]
    if len(released) != 1:
        raise FigureError("reset does not fall exactly once")
    if abs(table["time"][released[0]] - falling[release - 1]) > 0.2e-6:
        raise FigureError("reset falls away from its scheduled edge")
    p2_ends = sample(table, rising[release:] - LEAD)
    p1_ends = sample(table, falling[release:] - LEAD)
    charge = np.diff(p2_ends) / UNIT_V

    # the sample phase moves C1's bottom plate from the last reference, vssa in reset, to vin
    previous = [0] + [cycle.decision for cycle in cycles[:-1]]
    return [
        {"cycle": k + 1, "vin_v": cycle.vin, "decision": cycle.decision, "role": cycle.role,
         "sample_step": cycle.vin / VREF - previous[k],
         "charge": float(charge[k]), "out_p1_v": float(p1_ends[k]), "out_p2_v": float(p2_ends[k + 1])}
        for k, cycle in enumerate(cycles)
    ]


def find(rows, vin, decision, role):
    matches = [row for row in rows if row["vin_v"] == vin and row["decision"] == decision and row["role"] == role]
    if len(matches) != 1:
        raise FigureError(f"{len(matches)} {role} cycles at vin = {vin} V with D = {decision}")
    return matches[0]


def parameters(rows, inputs=INPUTS):
    """Model parameters from the measured cycles at the given table inputs, all charges in C1*Vr.

    The gain is the slope of every cycle's charge against its packet. A period's charges add up to
    the charge error of a conversion at that input, because the packets of a period cancel and the
    output's settling tail at the two ends of the period is the same. The leakage is the extra
    charge of the stretched sample phase scaled to one clock period, and the feedthrough is the rest
    of the error at vin = 0. Each decision's error is the mean over that decision's cycles of the
    period. Only their weighted sum is free of the tail, and the model uses them in that sum.
    The table cycles at vin = 0 carry the same packet, so their spread is what is left of the start.
    """
    counted = [row for row in rows if row["role"] in ("settle", "table")]
    packets = np.array([row["vin_v"] / VREF - row["decision"] for row in counted])
    charges = np.array([row["charge"] for row in counted])
    if np.ptp(packets) < 0.5:
        raise FigureError("the cycles span too few packets for a gain")
    gain, _ = np.polyfit(packets, charges, 1)
    if not 0.5 < gain < 1.5:
        raise FigureError(f"residual gain {gain:.4g} is not near 1")

    leakage = (find(rows, 0.5 * VREF, 0, "stretched")["charge"] - find(rows, 0.5 * VREF, 0, "reference")["charge"]) \
        * PERIOD / STRETCH

    inputs = [float(level) for level in inputs]
    if inputs[0] != 0:
        raise FigureError("the table has no period at vin = 0 for the feedthrough")

    # the cycles at vin = 0 move no packet, so its table cycles differ only by what is left of the past
    zero = [row for row in rows if row["vin_v"] == 0 and row["role"] in ("settle", "table")]
    table_zero = [row for row in zero if row["role"] == "table"]
    if len(table_zero) < 2:
        raise FigureError("fewer than two table cycles at vin = 0 to compare")
    zero_spread = float(np.ptp([row["charge"] for row in table_zero]))
    average = {}
    split = {}
    for vin in inputs:
        period = [row for row in rows if row["role"] == "table" and row["vin_v"] == vin * VREF]
        if not period:
            raise FigureError(f"no table period at vin = {vin} V")
        for row in period:
            row["excess"] = row["charge"] - gain * (row["vin_v"] / VREF - row["decision"])
        if abs(sum(row["vin_v"] / VREF - row["decision"] for row in period)) > 1e-9:
            raise FigureError(f"the period at vin = {vin} V does not balance")
        average[vin] = float(np.mean([row["excess"] for row in period]))
        split[vin] = {decision: [row["excess"] for row in period if row["decision"] == decision]
                      for decision in (0, 1)}
    feedthrough = average[inputs[0]] - leakage

    # an end of the range has one decision only, so the other takes its neighbour's error
    errors = {0: [], 1: []}
    for decision in (0, 1):
        for index, vin in enumerate(inputs):
            values = split[vin][decision] or split[inputs[1 if index == 0 else -2]][decision]
            errors[decision].append(float(np.mean(values)) - feedthrough - leakage)
    for row in rows:
        if row["role"] == "table":
            row["error_ppm"] = (row["excess"] - feedthrough - leakage) * 1e6
    release = find(rows, 0.0, 0, "release")["charge"] - average[inputs[0]]
    values = {"gain": float(gain), "feedthrough": feedthrough, "leakage": leakage, "release_charge": release,
              "inputs": list(inputs), "errors": errors,
              "zero_charges": {row["cycle"]: row["charge"] for row in zero}, "zero_spread": zero_spread,
              "period_errors": [average[vin] - feedthrough - leakage for vin in inputs]}
    return values


def write_parameters(path, values, source):
    lines = [f"# {source}",
             f"gain {values['gain']:.9g}",
             f"feedthrough {values['feedthrough']:.9g}",
             f"leakage {values['leakage']:.9g}",
             f"release_charge {values['release_charge']:.9g}",
             f"points {len(values['inputs'])}"]
    for index, vin in enumerate(values["inputs"]):
        lines += [f"input_{index} {vin:.9g}",
                  f"error0_{index} {values['errors'][0][index]:.9g}",
                  f"error1_{index} {values['errors'][1][index]:.9g}"]
    Path(path).write_text("\n".join(lines) + "\n")


def write_charge_table(path, rows):
    lines = ["vin_v,decision,sample_step,charge,error_ppm,out_p1_v,out_p2_v"]
    for row in rows:
        if row["role"] != "table":
            continue
        lines.append(f"{row['vin_v']:.6g},{row['decision']},{row['sample_step']:.6g},{row['charge']:.9f},"
                     f"{row['error_ppm']:.2f},{row['out_p1_v']:.6f},{row['out_p2_v']:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_channel(path):
    return read_table(path, COLUMNS)
