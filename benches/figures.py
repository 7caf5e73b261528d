#!/usr/bin/env python3
"""Figures of the conversion, residual, alternating and charge benches, from the tables their decks write."""

import os
import sys
from pathlib import Path

import numpy as np

LOGIC_THRESHOLD = 0.5
CODE_BITS = [f"b{bit}" for bit in range(11, -1, -1)]
CONVERSION_COLUMNS = ["clock", "charge", "out", "reset_v", "valid_v", *CODE_BITS]
# the conversion decks ramp both supplies from 0 over 10 us
SUPPLY_RAMP = 10e-6
RESIDUAL_COLUMNS = ["clock", "reset", "out_zero", "out_full", "vcm_x", "n2_zero", "n2_full", "y_zero", "y_full"]


class FigureError(Exception):
    pass


def read_table(path, columns):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines:
        raise FigureError(f"{path}: empty table")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise FigureError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise FigureError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(names):
        raise FigureError(f"{path}: rows do not match the {len(names)} columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FigureError(f"{path}: time does not increase")
    return {name: data[:, names.index(name)] for name in columns} | {"time": data[:, 0]}


def edges(signal, rising=True):
    """Indices of the first samples past each crossing of the logic threshold."""
    high = signal > LOGIC_THRESHOLD
    step = np.diff(high.astype(int))
    return np.nonzero(step == (1 if rising else -1))[0] + 1


def phase_ends(table, begin, end, lead):
    """Instants just before every clock edge between two instants, past the gap after the last edge."""
    time = table["time"]
    clock = np.concatenate([edges(table["clock"]), edges(table["clock"], rising=False)])
    instants = np.sort(time[clock]) - lead
    instants = instants[(instants > begin) & (instants <= end)]
    if len(instants) < 2:
        raise FigureError("fewer than two clock edges to sample the output at")
    return instants


def extremes(table, names, instants=None):
    """Lowest and highest value of some columns, over the whole table or at the given instants."""
    values = [table[name] if instants is None else sample(table, name, instants) for name in names]
    return float(min(value.min() for value in values)), float(max(value.max() for value in values))


def conversion(table, lead=5e-9):
    """Code, average supply current and output extremes of the first complete conversion.

    The output is also read just before each clock edge, at the end of each phase, which leaves
    out the spikes of the non-overlap gaps that the plain extremes include.
    """
    time = table["time"]
    valid = edges(table["valid_v"])
    if len(valid) == 0:
        raise FigureError("valid never rose")
    done = valid[0]
    starts = edges(table["reset_v"], rising=False)
    starts = starts[starts < done]
    if len(starts) == 0:
        raise FigureError("reset never fell before valid")
    start = starts[-1]

    # bits change with valid, so read them once the bridges have settled
    settle = np.searchsorted(time, time[done] + 20e-9)
    if settle >= len(time):
        raise FigureError("table ends before the code settles")
    code = 0
    for name in CODE_BITS:
        code = 2 * code + int(table[name][settle] > LOGIC_THRESHOLD)

    span = time[done] - time[start]
    supply = (table["charge"][done] - table["charge"][start]) / span
    window = table["out"][start:done]
    phase_min, phase_max = extremes(table, ["out"], phase_ends(table, time[start], time[done], lead))
    return {
        "code": code,
        "supply_ua": supply * 1e6,
        "out_max_v": float(window.max()),
        "out_min_v": float(window.min()),
        "out_phase_min_v": phase_min,
        "out_phase_max_v": phase_max,
    }


def ramp_minimum(table, ramp=SUPPLY_RAMP):
    """Lowest output over the supply ramp, while the bias and the phase generator wake up."""
    time = table["time"]
    if time[0] > 0 or time[-1] < ramp:
        raise FigureError("the table does not cover the supply ramp")
    return float(table["out"][time <= ramp].min())


def conversion_from_power_up(table):
    """The first conversion's figures and the lowest output over the supply ramp before it."""
    return conversion(table) | {"out_ramp_min_v": ramp_minimum(table)}


def sample(table, name, instants):
    """Values of a column at the given instants."""
    time = table["time"]
    if len(instants) == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise FigureError("sample instants fall outside the table")
    return np.interp(instants, time, table[name])


def slope(values, cycles):
    """Least-squares drift a cycle of values taken at the given cycle numbers."""
    return float(np.polyfit(np.asarray(cycles, dtype=float), values, 1)[0])


def cycle_ends(table, lead):
    """Instants just before the end of P2 of cycles 0 to N after reset, with N even."""
    time = table["time"]
    released = edges(table["reset"], rising=False)
    if len(released) == 0:
        raise FigureError("reset never fell")
    rising = edges(table["clock"])
    rising = rising[time[rising] > time[released[0]]]
    cycles = (len(rising) - 1) // 2 * 2
    if cycles < 8:
        raise FigureError("fewer than eight cycles after reset")
    return time[rising[:cycles + 1]] - lead, cycles


# The residual figures resolve 4 ppm, so drifts that still differ by more than that over the
# cycles that a figure is fitted on belong to the start, not to the steady charge.
RESOLUTION_PPM = 4.0
FITTED_DRIFTS = 3


class Unsettled(FigureError):
    """Figures read before the start died out, kept so that the drifts can still be printed."""

    def __init__(self, message, results):
        super().__init__(message)
        self.results = results


def drifts(values, step):
    """Output change over each cycle, in ppm of the step."""
    return np.diff(values) / step * 1e6


def spread(name, values, cycles, resolution=RESOLUTION_PPM):
    """A complaint if the drifts of the given cycles differ by more than the resolution, else None."""
    if len(values) < 2 or len(values) != len(cycles):
        raise FigureError(f"{name}: fewer than two drifts to compare")
    width = float(np.ptp(values))
    if width <= resolution:
        return None
    return (f"{name} changes by {width:.3g} ppm over cycles {cycles[0]} to {cycles[-1]}, more than "
            f"the {resolution:g} ppm resolution, so the start has not died out")


def settled(results, complaints):
    """The figures, unless a complaint says that the start had not died out."""
    complaints = [text for text in complaints if text]
    if complaints:
        raise Unsettled("; ".join(complaints), results)
    return results


def residual(table, lead=5e-9):
    """Drift per cycle with the decision tied, over the measured one-cycle step, in ppm.

    P2 of cycle k ends at the k-th rising clock edge after the one that ends reset. Cycle 1 of
    the full case runs with D = 0 and gives the step. The drift is fitted over the last cycles,
    once the release of reset and that first step have died out.
    """
    instants, cycles = cycle_ends(table, lead)
    zero = sample(table, "out_zero", instants)
    full = sample(table, "out_full", instants)
    step = abs(full[1] - full[0])
    if not step > 0:
        raise FigureError("no step in the full case")
    fitted = np.arange(cycles - FITTED_DRIFTS, cycles + 1)
    zero_drifts = drifts(zero, step)
    full_drifts = drifts(full, step)
    time = table["time"]
    ripple = table["vcm_x"][(time >= instants[fitted[0]]) & (time <= instants[-1])]

    # both channels from the release of reset on, gaps included for the floating nodes
    ends = phase_ends(table, instants[0], instants[-1] + lead, lead)
    phase_min, phase_max = extremes(table, ["out_zero", "out_full"], ends)
    running = {name: table[name][time >= instants[0]] for name in ("n2_zero", "n2_full", "y_zero", "y_full")}
    n2_min, n2_max = extremes(running, ["n2_zero", "n2_full"])
    y_min, y_max = extremes(running, ["y_zero", "y_full"])
    results = {
        "zero_ppm": abs(slope(zero[fitted], fitted)) / step * 1e6,
        "full_ppm": abs(slope(full[fitted], fitted)) / step * 1e6,
        "step_mv": step * 1e3,
        "vcm_x_ripple_uv": float(np.ptp(ripple)) * 1e6,
        "out_phase_min_v": phase_min,
        "out_phase_max_v": phase_max,
        "n2_min_v": n2_min,
        "n2_max_v": n2_max,
        "y_min_v": y_min,
        "y_max_v": y_max,
    }

    # the first cycle of the full case is the step
    results |= {f"zero_drift_{k}_ppm": float(zero_drifts[k - 1]) for k in range(1, cycles + 1)}
    results |= {f"full_drift_{k}_ppm": float(full_drifts[k - 1]) for k in range(2, cycles + 1)}
    return settled(results, [spread("zero drift", zero_drifts[fitted[1:] - 1], fitted[1:]),
                             spread("full drift", full_drifts[fitted[1:] - 1], fitted[1:])])


def alternating(table, lead=5e-9):
    """Drift per cycle pair at vref/2 with the decision alternating, over the step, in ppm.

    The decision is 0 in odd cycles and 1 in even ones, so the output returns every second cycle.
    """
    instants, cycles = cycle_ends(table, lead)
    values = sample(table, "out_alternating", instants)
    step = 2.0 * abs(values[1] - values[0])
    if not step > 0:
        raise FigureError("no step in the alternating case")
    fitted = np.arange(cycles - 4, cycles + 1)
    even = fitted[fitted % 2 == 0]

    # drift a cycle over each pair, the pairs ending at cycles 2, 4 and on
    pairs = drifts(values[::2], 2 * step)
    results = {
        "alternating_ppm": abs(slope(values[even], even)) / step * 1e6,
        "step_mv": step * 1e3,
    } | {f"pair_drift_{2 * k}_ppm": float(pairs[k - 1]) for k in range(1, len(pairs) + 1)}
    return settled(results, [spread("pair drift", pairs[even[1:] // 2 - 1], even[1:])])


# decisions of a conversion at 0.1 vref from reset, one period of ten cycles
LOW_INPUT = 0.1
LOW_INPUT_DECISIONS = [0, 1, 0, 0, 0, 0, 0, 0, 0, 0]


def low_input(table, lead=5e-9):
    """Charge error a cycle over the second period of a conversion at 0.1 vref, in ppm of C1*Vr.

    The packets of a period add up to zero, and the output's settling tail is the same at both of
    its ends, so the output's change over the period is its charge error. The first period lets the
    release of reset die out. The step of the period's D = 1 cycle, 0.9 of a packet, gives the
    packet.
    """
    period = len(LOW_INPUT_DECISIONS)
    if abs(sum(LOW_INPUT - decision for decision in LOW_INPUT_DECISIONS)) > 1e-9:
        raise FigureError("the decisions do not balance at the input")
    instants, cycles = cycle_ends(table, lead)
    if cycles < 2 * period:
        raise FigureError(f"{cycles} cycles after reset, where two periods need {2 * period}")
    ends = sample(table, "out", instants[:2 * period + 1])
    falling = np.diff(ends[period:]) < 0
    if list(falling) != [decision == 1 for decision in LOW_INPUT_DECISIONS]:
        raise FigureError("the output does not fall in exactly the D = 1 cycles of the period")
    one = period + LOW_INPUT_DECISIONS.index(1) + 1
    step = abs(ends[one] - ends[one - 1]) / (1 - LOW_INPUT)
    if not step > 0:
        raise FigureError("no step in the D = 1 cycle")

    # error a cycle over the ten cycles that end at each cycle of the second period
    last = np.arange(period, 2 * period + 1)
    windows = (ends[last] - ends[last - period]) / (period * step) * 1e6
    fitted = last >= period + period // 2
    results = {
        "low_input_ppm": abs(ends[2 * period] - ends[period]) / (period * step) * 1e6,
        "release_period_ppm": abs(ends[period] - ends[0]) / (period * step) * 1e6,
        "step_mv": step * 1e3,
    } | {f"period_drift_{k}_ppm": float(value) for k, value in zip(last, windows)}
    return settled(results, [spread("period drift", windows[fitted], last[fitted])])


def two_conversions(table, lead=5e-9):
    """Figures of the first two conversions, each read as conversion() reads the first."""
    valid = edges(table["valid_v"])
    if len(valid) < 2:
        raise FigureError("fewer than two conversions finished")

    # from the first valid on, the table holds the second reset and conversion alone
    rest = {name: column[valid[0]:] for name, column in table.items()}
    first = conversion(table, lead)
    second = conversion(rest, lead)
    return {f"first_{name}": value for name, value in first.items()} | \
        {f"second_{name}": value for name, value in second.items()}


def main(argv):
    modes = ("conversion", "residual", "alternating", "charge", "overrange")
    if len(argv) != 2 or argv[1] not in modes:
        sys.exit("usage: figures.py " + "|".join(modes))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "conversion":
            table = read_table(folder / "conversion.txt", CONVERSION_COLUMNS)
            results = conversion_from_power_up(table)
        elif argv[1] == "residual":
            table = read_table(folder / "residual.txt", RESIDUAL_COLUMNS)
            results = residual(table)
        elif argv[1] == "alternating":
            table = read_table(folder / "alternating.txt", ["clock", "reset", "out_alternating"])
            results = alternating(table)
        elif argv[1] == "charge":
            table = read_table(folder / "charge.txt", ["clock", "reset", "out"])
            results = low_input(table)
        else:
            table = read_table(folder / "overrange.txt", CONVERSION_COLUMNS)
            results = two_conversions(table)
    except Unsettled as error:
        report(error.results)
        sys.exit(f"figures: {error}")
    except FigureError as error:
        sys.exit(f"figures: {error}")
    report(results)


def report(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
