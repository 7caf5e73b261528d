"""Transitions, INL and DNL of a conversion from a sweep of its input."""

from pathlib import Path

import numpy as np

# 20 points an LSB find each transition within 0.025 LSB; the points sit halfway between
# the ideal transitions, so the rounding of an input that lands on one cannot bias the fit
POINTS_PER_LSB = 20
# the sweep starts and ends beyond the ideal range, so offset transitions are still seen
MARGIN_LSB = 2
MARGIN_SHARE = 0.01


class TransferError(Exception):
    pass


def lsb(cycles, vref=1.0):
    return vref / (cycles - 1)


def sweep(cycles, vref=1.0):
    """Start, step and number of points of the input sweep for a conversion of the given length."""
    step = lsb(cycles, vref) / POINTS_PER_LSB
    margin = max(MARGIN_LSB, int(np.ceil(MARGIN_SHARE * (cycles - 1))))
    start = -margin * lsb(cycles, vref) + step / 2
    points = (cycles - 1 + 2 * margin) * POINTS_PER_LSB + 1
    return start, step, points


def ideal_code(vin, cycles, vref=1.0):
    """m = ceil((N - 1) vin / Vr), held to 0 to N - 1."""
    return np.clip(np.ceil((cycles - 1) * np.asarray(vin) / vref), 0, cycles - 1).astype(int)


def transitions(vin, codes, cycles):
    """Input where the code first reaches k, for k = 1 to N - 1, halfway between the sweep points around it.

    Transition 1 is NaN when the sweep starts above it; every other transition must lie inside the sweep.
    """
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    if vin.ndim != 1 or vin.shape != codes.shape or len(vin) < 2:
        raise TransferError("inputs and codes do not pair up")
    order = np.argsort(vin, kind="stable")
    vin, codes = vin[order], codes[order]
    if np.any(np.diff(vin) <= 0):
        raise TransferError("the sweep repeats an input")
    if codes.min() < 0 or codes.max() > cycles - 1:
        raise TransferError(f"a code lies outside 0 to {cycles - 1}")
    reached = np.maximum.accumulate(codes)
    first = np.searchsorted(reached, np.arange(1, cycles), side="left")
    if first[1] == 0:
        raise TransferError("the sweep starts above the second transition")
    if first[-1] >= len(vin):
        raise TransferError(f"the sweep never reaches code {cycles - 1}")
    edges = (vin[first] + vin[np.maximum(first - 1, 0)]) / 2
    if first[0] == 0:
        edges[0] = np.nan
    return edges


def linearity(vin, codes, cycles):
    """INL and DNL against the line through transitions 2 and N - 1, in LSB.

    inl[k - 1] belongs to transition k, and dnl[k - 1] to code k. Transition 1 lies on the threshold
    that reset stores, where vin = 0 reads 0 or 1, and moves with the state that the release of reset
    leaves rather than with the conversion, so it and code 1 are left out of the fit and of the worst
    INL and DNL. A code from 1 to N - 2 that the sweep never gives is missing.
    """
    edges = transitions(vin, codes, cycles)
    width = (edges[-1] - edges[1]) / (cycles - 3)
    if not width > 0:
        raise TransferError("the second and last transitions do not rise")
    fit = edges[1] + width * (np.arange(cycles - 1) - 1)
    inl = (edges - fit) / width
    dnl = np.diff(edges) / width - 1
    seen = set(np.asarray(codes).tolist())
    missing = sum(1 for code in range(1, cycles - 1) if code not in seen)
    return {
        "transitions": edges,
        "inl": inl,
        "dnl": dnl,
        "inl_lsb": float(np.abs(inl[1:]).max()),
        "dnl_lsb": float(np.abs(dnl[1:]).max()),
        "missing_codes": missing,
    }


def write_transfer(path, result):
    lines = ["code,transition_v,dnl_lsb,inl_lsb"]
    def number(value, digits):
        return "" if not np.isfinite(value) else f"{value:.{digits}f}"

    dnl = list(result["dnl"]) + [np.nan]
    for index, (edge, inl) in enumerate(zip(result["transitions"], result["inl"])):
        lines.append(f"{index + 1},{number(edge, 9)},{number(dnl[index], 4)},{number(inl, 4)}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_codes(path, vin, codes, vref=1.0):
    """The codes of a sweep over 0 to Vr."""
    inside = (np.asarray(vin) >= -1e-12) & (np.asarray(vin) <= vref + 1e-12)
    lines = ["vin_v,code"] + [f"{v:.6f},{c}" for v, c in zip(np.asarray(vin)[inside], np.asarray(codes)[inside])]
    Path(path).write_text("\n".join(lines) + "\n")
