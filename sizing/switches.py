#!/usr/bin/env python3
"""On-resistance and channel charge of the integrator's switches, at the sizes in spice/."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

SLOW = ("mos_ss", -40, 2.2)
FAST = ("mos_ff", 105, 3.6)
TYPICAL = ("mos_tt", 27, 3.3)
FLOATING_PF = 0.1
GATE_EDGE_NS = 0.3
VREF = 1.0
VCM_X = 0.6
PROBE = 0.01
SWEEP_WIDTHS = [0.3, 0.45, 0.6, 0.8, 1.0, 1.5, 2.0]

# name, cell file, devices (nmos, pmos), signal range in V, capacitor it charges in pF
SWITCHES = [
    ("s1i", "integrator_core", ("xs1i_n", "xs1i_p"), (0.0, VREF), 1.0),
    ("s1r", "integrator_core", ("xs1r_n", "xs1r_p"), (VREF, VREF), 1.0),
    ("s1g", "integrator_core", ("xs1g", None), (0.0, 0.0), 1.0),
    ("s2x", "integrating_cap", ("xs2x", None), (VCM_X - 0.1, VCM_X + 0.1), 1.1),
    ("s3x", "integrator_core", ("xs3x", None), (VCM_X - 0.1, VCM_X + 0.1), 1.1),
    ("s3c", "integrator_core", ("xs3c", None), (VCM_X - 0.1, VCM_X + 0.1), 4.0),
]
DUMMIES = {"s2x": ("integrating_cap", "xs2x_dummy"), "s3x": ("integrator_core", "xs3x_dummy"),
           "s3c": ("integrator_core", "xs3c_dummy"), "s1g": ("integrator_core", "xs1g_dummy"),
           "s1i": ("integrator_core", "xs1i_n_dummy", "xs1i_p_dummy"),
           "s1r": ("integrator_core", "xs1r_n_dummy", "xs1r_p_dummy")}

# c1's bottom plate floats for a step after each of these opens, while x has no feedback
BOTTOM_PLATE = [("s1g", 0.0), ("s1i", 0.0), ("s1i", VREF), ("s1r", VREF)]


class SizingError(Exception):
    pass


def instance_sizes(text, name, source="netlist"):
    """Width and length in um of one instance line of a netlist."""
    match = re.search(rf"^{re.escape(name)}\s.*$", text, re.MULTILINE)
    if not match:
        raise SizingError(f"{source}: no instance {name}")
    line = match.group(0).split("$")[0]
    sizes = {}
    for key in ("w", "l"):
        found = re.search(rf"\b{key}=([0-9.]+)u\b", line)
        if not found:
            raise SizingError(f"{source}: {name} has no {key}= in um")
        sizes[key] = float(found.group(1))
    return sizes["w"], sizes["l"]


def device_sizes(cell, name):
    path = ROOT / "spice" / f"{cell}.spice"
    if not path.is_file():
        raise SizingError(f"spice/{cell}.spice: no such netlist")
    return instance_sizes(path.read_text(), name, f"spice/{cell}.spice")


def spice_folder():
    """A scratch folder whose start-up file loads the kit's compiled models."""
    folder = tempfile.mkdtemp(prefix="switches_")
    (Path(folder) / ".spiceinit").write_text("".join(
        f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
    return folder


def run(folder, lines):
    deck = Path(folder) / "switch.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": folder}, timeout=600)
    if done.returncode != 0 or "rror" in done.stdout:
        raise SizingError(f"ngspice failed:\n{done.stdout[-2000:]}")


def header(corner):
    library, temp, vdd = corner
    return [f".lib {MODELS}/models/cornerMOShv.lib {library}", f".temp {temp}",
            ".option method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-18"]


def devices(nmos, pmos, gate_n, gate_p, left, right):
    lines = []
    if nmos:
        lines.append(f"xn {left} {gate_n} {right} 0 sg13_hv_nmos w={nmos[0]}u l={nmos[1]}u ng=1")
    if pmos:
        lines.append(f"xp {left} {gate_p} {right} well sg13_hv_pmos w={pmos[0]}u l={pmos[1]}u ng=1")
    return lines


def resistance(folder, nmos, pmos, span):
    """Worst on-resistance in ohm over the signal span at the slow corner."""
    vdd = SLOW[2]
    levels = np.linspace(span[0], span[1], 11) if span[1] > span[0] else np.array([span[0]])
    lines = ["switch resistance", *header(SLOW),
             f"vgn gn 0 {vdd}", "vgp gp 0 0", f"vwell well 0 {VREF}",
             "vleft left 0 0", f"vright right left {PROBE}",
             *devices(nmos, pmos, "gn", "gp", "left", "right"), ".control"]
    for index, level in enumerate(levels):
        lines += [f"alter vleft dc={level - PROBE / 2:.6f}", "op",
                  f"let r = {PROBE}/abs(i(vright))", f"print r > {folder}/r{index}.txt"]
    lines += [".endc", ".end"]
    run(folder, lines)
    values = []
    for index in range(len(levels)):
        text = (Path(folder) / f"r{index}.txt").read_text()
        found = re.search(r"r\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise SizingError(f"no resistance at {levels[index]:.2f} V")
        values.append(float(found.group(1)))
    return max(values)


def charge(folder, nmos, pmos, level, corner=FAST, edge=1.0):
    """Charge in fC leaving both terminals while the switch opens, at the fast corner."""
    vdd = corner[2]
    lines = ["switch charge", *header(corner),
             f"vgn gn 0 pwl(0 {vdd} 10n {vdd} {10 + edge}n 0)", f"vgp gp 0 pwl(0 0 10n 0 {10 + edge}n {vdd})",
             f"vwell well 0 {VREF}", f"vleft left 0 {level}", f"vright right 0 {level}",
             *devices(nmos, pmos, "gn", "gp", "left", "right"), ".control",
             "tran 10p 40n",
             "let total = -(i(vleft) + i(vright))",
             "let injected = integ(total)",
             f"wrdata {folder}/q.txt injected", ".endc", ".end"]
    run(folder, lines)
    path = Path(folder) / "q.txt"
    if not path.is_file():
        raise SizingError("ngspice wrote no charge table")
    table = np.atleast_2d(np.loadtxt(path))
    time, injected = table[:, 0], table[:, 1]
    before = injected[np.searchsorted(time, 9.5e-9)]
    return (injected[-1] - before) * 1e15


def floating_charge(folder, nmos, pmos, level, corner=TYPICAL, edge=1.0):
    """Charge in fC that the opening switch leaves on a floating FLOATING_PF node."""
    vdd = corner[2]
    lines = ["switch charge into a floating node", *header(corner),
             f"vgn gn 0 pwl(0 {vdd} 10n {vdd} {10 + edge}n 0)", f"vgp gp 0 pwl(0 0 10n 0 {10 + edge}n {vdd})",
             f"vwell well 0 {VREF}", f"vleft left 0 {level}", f"cfloat right 0 {FLOATING_PF}p",
             *devices(nmos, pmos, "gn", "gp", "left", "right"), ".control",
             "tran 10p 40n", f"wrdata {folder}/v.txt v(right)", ".endc", ".end"]
    run(folder, lines)
    path = Path(folder) / "v.txt"
    if not path.is_file():
        raise SizingError("ngspice wrote no voltage table")
    table = np.atleast_2d(np.loadtxt(path))
    time, voltage = table[:, 0], table[:, 1]
    step = voltage[-1] - voltage[np.searchsorted(time, 9.5e-9)]
    return step * FLOATING_PF * 1e3


def main():
    folder = spice_folder()
    rows = []
    for name, cell, (nmos_name, pmos_name), span, load in SWITCHES:
        nmos = device_sizes(cell, nmos_name)
        pmos = device_sizes(cell, pmos_name) if pmos_name else None
        worst = resistance(folder, nmos, pmos, span)
        middle = (span[0] + span[1]) / 2
        injected = charge(folder, nmos, pmos, middle)
        dummy = ""
        if name in DUMMIES:
            cell, *dummies = DUMMIES[name]
            parts = [device_sizes(cell, device) for device in dummies]
            dummy = " p ".join(f"{width:g}/{length:g}" for width, length in parts)
        size = f"{nmos[0]:g}/{nmos[1]:g}" + (f" p {pmos[0]:g}/{pmos[1]:g}" if pmos else "")
        rows.append((name, size, dummy, span, worst, worst * load * 1e-12 * 1e9, injected))

    split_rows = []
    for name, level in BOTTOM_PLATE:
        cell, (nmos_name, pmos_name) = next((cell, devices) for switch, cell, devices, *_ in SWITCHES
                                            if switch == name)
        nmos = device_sizes(cell, nmos_name)
        pmos = device_sizes(cell, pmos_name) if pmos_name else None
        total = charge(folder, nmos, pmos, level, TYPICAL, GATE_EDGE_NS)
        left = -floating_charge(folder, nmos, pmos, level, TYPICAL, GATE_EDGE_NS)
        split_rows.append((name, level, total, left))

    width_rows = []
    length = device_sizes("integrator_core", "xs3x")[1]
    for width in SWEEP_WIDTHS:
        worst = resistance(folder, (width, length), None, (VCM_X - 0.1, VCM_X + 0.1))
        injected = charge(folder, (width, length), None, VCM_X)
        width_rows.append((width, length, worst, injected))

    text = ["# generated by sizing/switches.py: integrator switches, on-resistance at ss_cold "
            f"(mos_ss, -40 C, VDDA {SLOW[2]} V, worst over the signal range), tau with the capacitor "
            "it charges (c1 1 pF, x 1.1 pF, c3 4 pF), and the electron charge released into both "
            f"terminals as the gate falls in 1 ns at ff_hot (mos_ff, 105 C, VDDA {FAST[2]} V, mid-range); "
            f"pMOS wells at vref = {VREF} V",
            f"# {'switch':>6} {'size_um':>16} {'dummy_um':>18} {'range_v':>10} {'ron_kohm':>9} {'tau_ns':>7} {'q_fc':>7}"]
    for name, size, dummy, span, worst, tau, injected in rows:
        text.append(f"  {name:>6} {size:>16} {dummy or '-':>18} {span[0]:4.2f}-{span[1]:4.2f} "
                    f"{worst / 1e3:9.2f} {tau:7.2f} {injected:7.2f}")
    text += ["", f"# bottom-plate switches opening at tt (mos_tt, 27 C, VDDA {TYPICAL[2]} V, {GATE_EDGE_NS:g} ns gate edge) "
             f"with c1_bottom floating on {FLOATING_PF * 1e3:g} fF: the share of the channel charge left "
             "on the floating side is the dummy's width as a fraction of the switch",
             f"# {'switch':>6} {'level_v':>7} {'q_fc':>7} {'q_float_fc':>10} {'share':>6}"]
    for name, level, total, left in split_rows:
        share = left / total if total else float("nan")
        text.append(f"  {name:>6} {level:7.2f} {total:7.2f} {left:10.2f} {share:6.2f}")
    text += ["", f"# x-level nMOS switch at vcm_x = {VCM_X} +- 0.1 V, width sweep",
             f"# {'w_um':>6} {'l_um':>6} {'ron_kohm':>9} {'q_fc':>7}"]
    for width, length, worst, injected in width_rows:
        text.append(f"  {width:6.2f} {length:6.2f} {worst / 1e3:9.2f} {injected:7.2f}")
    out = ROOT / "sizing" / "tables" / "switches.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except SizingError as error:
        sys.exit(f"switches.py: {error}")
