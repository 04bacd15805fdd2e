# ----------------------------------------------------------------------------
# test_model.py  trim model and the model bench's readers
# ----------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import seabias_model as model  # noqa: E402
import model as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

KELVIN = 273.15

# An ideal chain: I_T = 20 uA (48 + code) / 80, ICAL = I_T, 25 kohm against
# 0.5 V, so code 32 puts ICAL exactly on the threshold.
IDEAL = {
    "ir_a": 20e-6, "gain": 1.0, "base": 48.0, "diode": 80.0, "half_weight": 0.5,
    "ical_ratio": 1.0, "iout_ratio": 1.0, "rep_ratio": 6.0, "lna_ratio": 16.0,
    "r_cal_ohm": 25e3, "v_ref_v": 0.5, "offset_v": 0.0, "offset_sigma_v": 0.0,
    "unit_sigma": 0.0, "mirror_sigma": 0.0, "lna_sigma": 0.0,
    "ical_target_a": 20e-6, "iout_target_a": 20e-6, "lna_target_a": 1.92e-3,
}
LSB_VOLTS = 0.5 / 80


def parameters(**changes):
    return model.Parameters.from_mapping({**IDEAL, **changes})


def flat_sweep(ir, celsius):
    ones = np.ones_like(celsius)
    return model.TemperatureSweep.from_mapping({"celsius": celsius, "ir_a": ir, "gain": ones,
                                                "base": 48 * ones, "ical_ratio": ones})


# ----------------------------------------------------------------------------
# Calibrated code
# ----------------------------------------------------------------------------

def test_current_on_the_threshold_keeps_its_code():
    assert model.calibrated_code(parameters()) == 32


def test_current_just_above_the_threshold_drops_a_code():
    assert model.calibrated_code(parameters(v_ref_v=0.5 - 1e-6)) == 31


def test_reference_current_sets_the_code():
    # 16 uA (48 + c) / 80 at 25 kohm meets 0.5 V at c = 52; twice the current
    # would end at code 0
    assert model.calibrated_code(parameters(ir_a=16e-6)) == 52
    assert model.calibrated_code(parameters(ir_a=40e-6)) == 0


def test_offset_sign_raises_the_trip_point():
    assert model.calibrated_code(parameters(offset_v=2.5 * LSB_VOLTS)) == 34
    assert model.calibrated_code(parameters(offset_v=-2.5 * LSB_VOLTS)) == 29


def test_search_keeps_the_largest_code_not_above_each_threshold():
    thresholds = np.array([-0.5, 0.0, 0.25, 17.0, 17.75, 62.9, 63.0, 70.0])
    codes = model.sar_search(lambda code: code > thresholds)
    assert list(codes) == [0, 0, 0, 17, 17, 62, 63, 63]


def test_saturation_at_both_ends_only():
    codes = np.array([0, 0, 63, 63, 31])
    high = np.array([True, False, False, True, True])
    assert list(model.saturated(codes, high)) == [True, False, True, False, False]


def test_trimmed_current_equation():
    assert model.trimmed_current(20e-6, 1.0, 48, 80, 32, 1) == pytest.approx(20e-6 * 80.5 / 80)
    assert model.trimmed_current(20e-6, 1.1, 48, 80, 0, 0) == pytest.approx(1.1 * 20e-6 * 48 / 80)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def test_drift_of_a_pure_ptat_current():
    celsius = np.arange(0.0, 86.0, 5.0)
    worst, drift = model.drift_pct(parameters(), flat_sweep(20e-6 * (celsius + KELVIN) / (27 + KELVIN), celsius))
    assert worst == pytest.approx(((85 + KELVIN) / (27 + KELVIN) - 1) * 100, rel=1e-3)
    assert drift[0] == pytest.approx((KELVIN / (27 + KELVIN) - 1) * 100, rel=1e-3)


def test_drift_of_a_falling_current_is_negative():
    celsius = np.arange(0.0, 86.0, 5.0)
    worst, _ = model.drift_pct(parameters(), flat_sweep(20e-6 * (27 + KELVIN) / (celsius + KELVIN), celsius))
    assert worst == pytest.approx(((27 + KELVIN) / (85 + KELVIN) - 1) * 100, rel=1e-3)


def test_worst_signed_in_both_orders():
    assert model.worst_signed([-3.0, 5.0]) == 5.0
    assert model.worst_signed([5.0, -3.0]) == 5.0
    assert model.worst_signed([-5.0, 3.0]) == -5.0
    assert model.worst_signed([3.0, -5.0]) == -5.0


# ----------------------------------------------------------------------------
# Mismatch draws and yield
# ----------------------------------------------------------------------------

def test_draws_without_mismatch_all_reach_the_calibrated_code():
    draws = model.draw(parameters(v_ref_v=0.5 + 0.3 * LSB_VOLTS), 200, seed=3)
    assert np.all(draws["code"] == 32)
    assert np.allclose(draws["ical_pct"], 0.5 / 80 * 100)
    assert model.yields_pct(draws)["yield_pct"] == 100.0


def test_lna_counted_apart():
    draws = model.draw(parameters(lna_sigma=0.2), 20_000, seed=1)
    yields = model.yields_pct(draws)
    assert yields["yield_outputs_pct"] == 100.0
    # |N(0, 20 %)| within about 4 %: erf(4.3 / (20 sqrt 2)) near 17 %
    assert 12.0 < yields["yield_lna_pct"] < 22.0
    assert yields["yield_pct"] == yields["yield_lna_pct"]


def test_offset_sigma_widens_the_trimmed_error():
    narrow = model.draw(parameters(offset_sigma_v=0.5e-3), 20_000, seed=2)
    wide = model.draw(parameters(offset_sigma_v=20e-3), 20_000, seed=2)
    assert np.std(wide["ical_pct"]) > 2 * np.std(narrow["ical_pct"])


def test_draws_repeat_with_the_seed():
    first = model.draw(parameters(unit_sigma=0.02, mirror_sigma=0.005), 1000, seed=7)
    second = model.draw(parameters(unit_sigma=0.02, mirror_sigma=0.005), 1000, seed=7)
    assert np.array_equal(first["iout_pct"], second["iout_pct"])


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"ir_a": "20u"}, {"gain": math.nan}, {"diode": 0.0}, {"unit_sigma": -0.01}, {"offset_v": None},
    {"mirror_sigma": True},
])
def test_garbled_parameter_fails(changes):
    with pytest.raises(model.ModelError):
        parameters(**changes)


def test_missing_and_unknown_parameters_fail():
    with pytest.raises(model.ModelError, match="missing"):
        model.Parameters.from_mapping({name: value for name, value in IDEAL.items() if name != "base"})
    with pytest.raises(model.ModelError, match="unknown"):
        model.Parameters.from_mapping({**IDEAL, "bias": 1.0})


def test_bad_temperature_sweep_fails():
    celsius = np.arange(0.0, 86.0, 5.0)
    with pytest.raises(model.ModelError):
        flat_sweep(20e-6 * np.ones_like(celsius), celsius[::-1])
    with pytest.raises(model.ModelError):
        flat_sweep(20e-6 * np.ones(3), celsius)
    with pytest.raises(model.ModelError):
        flat_sweep(20e-6 * np.ones_like(celsius), celsius).at(100.0)


def test_parameter_file(tmp_path):
    celsius = list(np.arange(0.0, 86.0, 5.0))
    ones = [1.0] * len(celsius)
    good = {"parameters": IDEAL, "temperature": {"celsius": celsius, "ir_a": [20e-6] * len(celsius),
                                                 "gain": ones, "base": [48.0] * len(celsius), "ical_ratio": ones}}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(good))
    p, sweep = model.load(path)
    assert model.calibrated_code(p) == 32
    path.write_text(json.dumps({"parameters": IDEAL}))
    with pytest.raises(model.ModelError):
        model.load(path)
    path.write_text("{ not json")
    with pytest.raises(model.ModelError):
        model.load(path)
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")


# ----------------------------------------------------------------------------
# Model bench readers
# ----------------------------------------------------------------------------

def test_printed_values_known_and_bad():
    text = "it_c0_h0 = 1.196814e-05\nx3 = -2.5e-04\ni(vc0) = 2.0e-05\nnoise line\n"
    assert bench.trim.read_log(text, ["it_c0_h0", "x3", "i(vc0)"]) == {
        "it_c0_h0": 1.196814e-05, "x3": -2.5e-4, "i(vc0)": 2.0e-05}
    with pytest.raises(MeasureError):
        bench.trim.read_log(text, ["x4"])
    with pytest.raises(MeasureError):
        bench.trim.read_log(text + "x3 = 1e-4\n", ["x3"])
    with pytest.raises(MeasureError):
        bench.trim.read_log("x3 = 1.2e-4V\n", ["x3"])
    with pytest.raises(MeasureError):
        bench.trim.read_log("ivc0 = 2.0e-05\n", ["i(vc0)"])


def test_mismatch_header_turns_the_switch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    assert ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0" in bench.mismatch_header(header)
    header.write_text("* tt\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(MeasureError):
        bench.mismatch_header(header)
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=0\n")
    with pytest.raises(MeasureError):
        bench.mismatch_header(header)


def test_line_fit_known_answer():
    codes = [0, 8, 16, 32, 63]
    lsb, base, residual = bench.line_fit(codes, [0.25e-6 * (48 + code) for code in codes])
    assert lsb == pytest.approx(0.25e-6)
    assert base == pytest.approx(48.0)
    assert residual == pytest.approx(0.0, abs=1e-9)
    lsb, base, residual = bench.line_fit(codes[::-1], [0.25e-6 * (48 + code) for code in codes[::-1]])
    assert (lsb, base) == (pytest.approx(0.25e-6), pytest.approx(48.0))
    with pytest.raises(MeasureError):
        bench.line_fit(codes, [0.25e-6 * (48 - code) for code in codes])


def test_chain_ratios_known_and_dead_output():
    values = {"i(vc0)": 20e-6, "i(vo1_0)": 20.2e-6, "i(vo2_0)": 19.8e-6, "i(vo3_0)": 20e-6, "i(vo4_0)": 20e-6,
              "i(vr0)": 120e-6, "i(vl0)": 1.92e-3}
    ratios = bench.chain_ratios(values, 0, 20e-6)
    assert ratios["ical"] == pytest.approx(1.0)
    assert ratios["iout"][0] == pytest.approx(1.01)
    assert ratios["rep"] == pytest.approx(6.0)
    assert ratios["lna"] == pytest.approx(16.0)
    with pytest.raises(MeasureError):
        bench.chain_ratios({**values, "i(vl0)": 0.0}, 0, 20e-6)


def test_histogram_counts_every_draw_in_range():
    draws = {"ical_pct": np.array([0.1, -0.3, 0.6]), "iout_pct": np.array([[0.1, 0.2], [1.1, -1.2]]),
             "lna_pct": np.array([12.0, -12.0, 50.0])}
    rows = bench.histogram(draws).splitlines()
    assert rows[0] == "error_pct,ical,iout,lna"
    counts = np.array([[float(field) for field in row.split(",")] for row in rows[1:]])
    assert counts[:, 1].sum() == 3
    assert counts[:, 2].sum() == 4
    assert counts[:, 3].sum() == 2
    assert counts[np.argmin(np.abs(counts[:, 0] - 0.25)), 1] == 1


def test_offset_search_lowers_the_input_after_a_high_decision():
    text = bench.comparator_deck("header.spice", "cells.spice", 2, 1.8, 5e-6)
    control = text[text.index(".control"):]
    first = control.index("meas tran d1 find v(cmp1)")
    branch = control[first:first + 200].splitlines()
    assert branch[1] == "if d1 gt 0.9"
    assert branch[2] == "let x1 = x1 - 0.128"
    assert branch[4] == "let x1 = x1 + 0.128"
    assert control.count("tran 2n") == len(bench.OFFSET_STEPS_MV)
    assert "reset" not in control.split()


def test_offset_steps_halve_down_to_the_resolution():
    steps = bench.OFFSET_STEPS_MV
    assert all(later == earlier / 2 for earlier, later in zip(steps, steps[1:]))
    assert bench.OFFSET_RANGE_MV == pytest.approx(2 * steps[0] - steps[-1])
