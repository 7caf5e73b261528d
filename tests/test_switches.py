import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import switches  # noqa: E402

NETLIST = """.subckt cell a b g vssa
xs3x a g b vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 $ w=9u in a comment
xs3x_dummy b g b vssa sg13_hv_nmos l=0.45u w=0.3u ng=1
xbroken a g b vssa sg13_hv_nmos l=0.45u ng=1
.ends cell
"""


def test_sizes_read_in_either_order():
    assert switches.instance_sizes(NETLIST, "xs3x") == (0.6, 0.45)
    assert switches.instance_sizes(NETLIST, "xs3x_dummy") == (0.3, 0.45)


def test_missing_instance_fails():
    with pytest.raises(switches.SizingError):
        switches.instance_sizes(NETLIST, "xs2x")


def test_missing_width_fails():
    with pytest.raises(switches.SizingError):
        switches.instance_sizes(NETLIST, "xbroken")


def test_missing_netlist_fails():
    with pytest.raises(switches.SizingError):
        switches.device_sizes("no_such_cell", "xs3x")


def test_resistance_and_charge_scale_with_width():
    # a switch twice as wide has half the resistance and twice the charge
    folder = switches.spice_folder()
    narrow = (0.6, 0.45)
    wide = (1.2, 0.45)
    span = (0.5, 0.7)
    ratio = switches.resistance(folder, narrow, None, span) / switches.resistance(folder, wide, None, span)
    assert ratio == pytest.approx(2.0, rel=0.15)
    narrow_charge = switches.charge(folder, narrow, None, 0.6)
    wide_charge = switches.charge(folder, wide, None, 0.6)
    assert narrow_charge > 0
    assert wide_charge / narrow_charge == pytest.approx(2.0, rel=0.15)


def test_transmission_gate_is_its_two_devices_in_parallel():
    # at 1.0 V both devices conduct at ss_cold; the pmos well on vref leaves it without body effect
    folder = switches.spice_folder()
    nmos, pmos = (1.0, 0.45), (2.0, 0.4)
    level = (1.0, 1.0)
    alone_n = switches.resistance(folder, nmos, None, level)
    alone_p = switches.resistance(folder, None, pmos, level)
    gate = switches.resistance(folder, nmos, pmos, level)
    assert alone_p < 3 * alone_n
    assert gate == pytest.approx(alone_n * alone_p / (alone_n + alone_p), rel=0.02)


def test_floating_share_lies_between_none_and_all():
    # a slow gate edge drains more of the channel to the driven side than a fast one
    folder = switches.spice_folder()
    device = (1.0, 0.45)
    total = switches.charge(folder, device, None, 0.0, switches.TYPICAL, 0.3)
    fast = -switches.floating_charge(folder, device, None, 0.0, switches.TYPICAL, 0.3)
    slow = -switches.floating_charge(folder, device, None, 0.0, switches.TYPICAL, 3.0)
    assert 0 < slow < fast < total
    assert 0.2 < fast / total < 0.6
