# ----------------------------------------------------------------------------
# test_calibrate_pd.py  PD pulse bench, deck and comparison
# ----------------------------------------------------------------------------

import pytest

import boot
import calibrate_pd


@pytest.mark.parametrize("clean, pulsed, delta", [(32, 33, 1), (33, 32, 1), (19, 19, 0), (45, 40, 5)])
def test_code_delta_both_orders(clean, pulsed, delta):
    assert calibrate_pd.compare({"code": clean}, {"code": pulsed}) == delta


def test_pulse_lies_inside_the_msb_trial():
    assert 12.5e-6 < calibrate_pd.PULSE_START
    assert calibrate_pd.PULSE_START + calibrate_pd.PULSE_WIDTH < 15.5e-6


@pytest.mark.parametrize("on", [0, 1])
def test_deck_switches_the_pulse(on):
    text = boot.deck("case", calibrate_pd.pulse(on), "header.spice", "cells.spice", "logic.sp", 50e-6)
    assert f"pdon={on}" in text
    assert "wrdata case.txt" in text
    assert text.index('"header.spice"') < text.index('"cells.spice"') < text.index('"logic.sp"')
    assert text.index("top_rig.sp") < text.index(".param pdstart")
