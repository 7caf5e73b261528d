"""The measurements of benches/stability.sp on linear loops with known margins."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def figures(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", "-n", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=120, env=os.environ | {"ROOT": str(ROOT)})
    values = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE):
        values[name] = float(value)
    return values, done.stdout + done.stderr


LINEAR_CHANNEL = """.subckt stability_channel vdda vssa vin vref a b x z vcm_x reference
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b autozero autozero_b
rreference reference 0 1
gfirst 0 pole vcm_x x {gm}
rpole pole 0 1k
cpole pole 0 {cpole}
lnotch pole notch_top {lnotch}
cnotch notch_top notch_bottom {cnotch}
rnotch notch_bottom 0 {rnotch}
gsecond 0 a pole 0 1m
rout a 0 {rout}
cload a 0 {cload}
cfeedback b x {cfeedback}
cinput x 0 {cinput}
rinput x 0 1e12
ileak 0 x {leak}
bpreamp 0 z i=v(autozero)/v(vdda)*({gpreamp}*v(b) - v(z)/{rpreamp})
xbias vcm_y linear_follower
.ends stability_channel
.subckt linear_follower vcm_y
rtap tap 0 1k
gfollow_first 0 follower_pole tap vcm_y 1m
rfollow_pole follower_pole 0 1k
cfollow_pole follower_pole 0 {cfollow_pole}
gfollow_second 0 vcm_y follower_pole 0 {gfollow}
rfollow_out vcm_y 0 {rfollow}
cfollow_out vcm_y 0 {cfollow}
.ends linear_follower
.subckt operating_point vdda vssa out x
.ends operating_point
"""
# the notch branch is open (1 fF, 1 Gohm) unless a case sets it
LINEAR = {"gm": 250e-6, "cpole": 2e-12, "rout": 1e8, "cload": 4e-12, "cfeedback": 4e-12, "cinput": 1.1e-12,
          "gpreamp": 20e-6, "rpreamp": 5e6, "lnotch": 1e-9, "cnotch": 1e-15, "rnotch": 1e9, "leak": 0,
          "gfollow": 50e-6, "rfollow": 1e8, "cfollow": 8e-12, "cfollow_pole": 20e-12}
FREQUENCY = np.logspace(3, 9, 200001)


def stability_deck(values):
    text = (ROOT / "benches" / "stability.sp").read_text()
    for name in ("stability_channel", "operating_point"):
        text, count = re.subn(rf"^\.subckt {name}\b.*?^\.ends {name}$\n", "", text, flags=re.MULTILINE | re.DOTALL)
        assert count == 1, f"stability.sp has no subcircuit {name}"
    parameters = " ".join(f"{name}={value:g}" for name, value in values.items())
    title, rest = text.split("\n", 1)
    return f"{title}\n.param vdd=3.3 {parameters}\n{LINEAR_CHANNEL}{rest}"


def pole_impedance(values, s):
    notch = values["rnotch"] + s * values["lnotch"] + 1 / (s * values["cnotch"])
    return 1 / (1e-3 + s * values["cpole"] + 1 / notch)


def ota_loop(values, s):
    """Return ratio of the ota in the integrate phase."""
    series = values["cfeedback"] * values["cinput"] / (values["cfeedback"] + values["cinput"])
    beta = values["cfeedback"] / (values["cfeedback"] + values["cinput"])
    load = 1 / (1 / values["rout"] + s * (values["cload"] + series))
    return values["gm"] * pole_impedance(values, s) * 1e-3 * load * beta


def follower_loop(values, s):
    """Return ratio of the vcm_y follower, a unity-gain loop."""
    pole = 1 / (1e-3 + s * values["cfollow_pole"])
    return 1e-3 * pole * values["gfollow"] / (1 / values["rfollow"] + s * values["cfollow"])


def preamp_loop(values, s):
    """Return ratio of the preamp in reset: a test current into x, the ota loop through c2 closed."""
    loop = np.empty_like(s)
    for index, frequency in enumerate(s):
        feedback = frequency * values["cfeedback"]
        matrix = np.array([
            [1 / pole_impedance(values, frequency), 0, values["gm"]],
            [-1e-3, 1 / values["rout"] + frequency * values["cload"] + feedback, -feedback],
            [0, -feedback, feedback + frequency * values["cinput"] + 1e-12 + 1 / values["rpreamp"]],
        ])
        pole, out, x = np.linalg.solve(matrix, [0, 0, 1])
        loop[index] = -values["gpreamp"] * out
    return loop


def crossings(frequency, loop):
    """Frequency and margin at every falling unity crossing, on the phase unwrapped from the first point."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    return [(frequency[index], 180 + phase[index]) for index in falling]


@pytest.mark.parametrize("pole_cap", [2e-12, 0.5e-12])
def test_loop_margins_of_a_two_pole_model(tmp_path, pole_cap):
    values = LINEAR | {"cpole": pole_cap}
    figures_found, output = figures(stability_deck(values), tmp_path)
    [(crossing, margin)] = crossings(FREQUENCY, ota_loop(values, 2j * np.pi * FREQUENCY))
    assert figures_found["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01), output[-2000:]
    assert figures_found["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures_found["p2_closed_loop_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures_found["p1_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    gain = values["gm"] * values["rout"]
    assert figures_found["gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.2)

    frequency = np.logspace(3, 9, 6001)
    [(reset_crossing, reset_margin)] = crossings(frequency, preamp_loop(values, 2j * np.pi * frequency))
    assert figures_found["reset_ugf_khz"] == pytest.approx(reset_crossing / 1e3, rel=0.01)
    assert figures_found["reset_phase_margin_deg"] == pytest.approx(reset_margin, abs=0.5)


def test_margin_is_read_at_the_last_crossing(tmp_path):
    # a trap at 2 MHz pulls the loop under unity and back, so the first crossing has the worse margin
    frequency, reactance = 2e6, 2e3
    values = LINEAR | {"lnotch": reactance / (2 * np.pi * frequency), "cnotch": 1 / (2 * np.pi * frequency * reactance),
                       "rnotch": 50}
    found = crossings(FREQUENCY, ota_loop(values, 2j * np.pi * FREQUENCY))
    assert len(found) == 2 and found[0][1] < found[1][1] - 30
    crossing, margin = found[-1]
    figures_found, output = figures(stability_deck(values), tmp_path)
    assert figures_found["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01), output[-2000:]
    assert figures_found["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures_found["p2_closed_loop_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures_found["p1_phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_without_a_crossing_fails(tmp_path):
    figures_found, output = figures(stability_deck(LINEAR | {"gm": 1e-9}), tmp_path)
    assert "meas ac crossing when loop_mag=1 fall=last failed" in output
    assert "phase_margin_deg" not in figures_found


def test_unsettled_operating_point_prints_no_figures(tmp_path):
    # 0.1 pA into x through 1 Tohm leaves the input pair 100 mV apart
    figures_found, output = figures(stability_deck(LINEAR | {"leak": 1e-13}), tmp_path)
    assert "the operating point did not settle" in output
    assert figures_found == {}


@pytest.mark.parametrize("pole_cap", [20e-12, 80e-12])
def test_follower_margin_of_a_two_pole_model(tmp_path, pole_cap):
    values = LINEAR | {"cfollow_pole": pole_cap}
    figures_found, output = figures(stability_deck(values), tmp_path)
    [(crossing, margin)] = crossings(FREQUENCY, follower_loop(values, 2j * np.pi * FREQUENCY))
    assert figures_found["vcm_y_ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01), output[-2000:]
    assert figures_found["vcm_y_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures_found["vcm_y_p1_phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_follower_without_a_crossing_fails(tmp_path):
    figures_found, output = figures(stability_deck(LINEAR | {"gfollow": 1e-12}), tmp_path)
    assert "meas ac follower_crossing when follower_mag=1 fall=last failed" in output
    assert "vcm_y_phase_margin_deg" not in figures_found
