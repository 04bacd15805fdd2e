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
    assert not np.any(draws["sat"])
    assert np.allclose(draws["ical_pct"], 0.5 / 80 * 100)
    assert model.yields_pct(draws)["yield_pct"] == 100.0


def test_saturated_search_in_the_window_does_not_yield():
    # I_R such that code 63 with HALF is 1 % low: the outputs are in the
    # window, but the final check still finds the current low and sets SAT
    ir = 0.99 * 20e-6 * 80 / 111.5
    draws = model.draw(parameters(ir_a=ir, lna_ratio=16.0 * 0.99 ** -1), 500, seed=4)
    assert np.all(draws["code"] == 63)
    assert np.all(draws["sat"])
    assert np.allclose(draws["ical_pct"], -1.0)
    yields = model.yields_pct(draws)
    assert yields["yield_pct"] == 0.0
    assert yields["lna_yield_4pct"] == 100.0


def flat_draws(count, **columns):
    draws = {"sat": np.zeros(count, dtype=bool), "ical_pct": np.zeros(count),
             "iout_pct": np.zeros((model.OUTPUTS, count)), "lna_pct": np.zeros(count)}
    draws.update(columns)
    return draws


def test_yield_counts_sat_and_every_output():
    iout = np.zeros((model.OUTPUTS, 8))
    iout[2, 5] = -4.5
    draws = flat_draws(8, sat=np.array([False, True, False, False, False, False, False, False]),
                       ical_pct=np.array([0.0, 0.0, 3.9, 4.1, -3.9, 0.0, 0.0, -4.2]), iout_pct=iout)
    assert model.yields_pct(draws)["yield_pct"] == pytest.approx(100 * 4 / 8)
    reversed_draws = {name: value[..., ::-1] for name, value in draws.items()}
    assert model.yields_pct(reversed_draws)["yield_pct"] == pytest.approx(100 * 4 / 8)


def test_sat_high_lowers_the_yield_of_draws_in_the_window():
    clean = model.yields_pct(flat_draws(4))
    flagged = model.yields_pct(flat_draws(4, sat=np.array([False, True, False, True])))
    assert clean["yield_pct"] == 100.0
    assert flagged["yield_pct"] == 50.0
    assert flagged["lna_yield_4pct"] == clean["lna_yield_4pct"] == 100.0


def test_lna_shares_within_4_and_10_percent():
    draws = flat_draws(5, lna_pct=np.array([3.0, -5.0, 9.0, -11.0, 0.0]))
    yields = model.yields_pct(draws)
    assert yields["lna_yield_4pct"] == pytest.approx(40.0)
    assert yields["lna_yield_10pct"] == pytest.approx(80.0)
    assert yields["yield_pct"] == 100.0


def test_lna_counted_apart():
    draws = model.draw(parameters(lna_sigma=0.2), 20_000, seed=1)
    yields = model.yields_pct(draws)
    assert yields["yield_pct"] == 100.0
    # |N(0, 20 %)| within about 4 % and 10 %: erf(4.3 / (20 sqrt 2)) near 17 %,
    # erf(10 / (20 sqrt 2)) near 38 %
    assert 12.0 < yields["lna_yield_4pct"] < 22.0
    assert 33.0 < yields["lna_yield_10pct"] < 44.0


@pytest.mark.parametrize("changes", [
    {"sat": np.zeros(4)}, {"lna_pct": np.array([0.0, 1.0, math.nan, 0.0])}, {"ical_pct": np.zeros(3)},
    {"iout_pct": np.zeros((3, 4))}, {"ical_pct": np.array(["a", "b", "c", "d"])},
])
def test_garbled_draws_fail(changes):
    with pytest.raises(model.ModelError):
        model.yields_pct(flat_draws(4, **changes))


def test_draws_without_sat_fail():
    draws = flat_draws(4)
    del draws["sat"]
    with pytest.raises(model.ModelError, match="sat"):
        model.yields_pct(draws)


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
    assert control.count("\ntran ") == len(bench.OFFSET_STEPS_MV)
    assert "reset" not in control.split()


def test_spread_search_starts_at_its_centre_with_fine_steps():
    text = bench.comparator_deck("header.spice", "cells.spice", 3, 1.62, 5e-6, bench.SPREAD_STEPS_MV, -0.086)
    assert "VIN2 vin2 0 0.414\n" in text
    control = text[text.index(".control"):]
    assert "let x0 = -0.086\n" in control
    assert control.count("\ntran ") == len(bench.SPREAD_STEPS_MV)
    first = control.index("meas tran d2 find v(cmp2)")
    assert control[first:first + 200].splitlines()[2] == f"let x2 = x2 - {bench.SPREAD_STEPS_MV[0] * 1e-3:g}"
    assert bench.SPREAD_STEPS_MV[0] == 8


def test_spread_centre_rounds_to_a_whole_millivolt_in_both_signs():
    assert bench.spread_centre(0.25e-3) == 0.0
    assert bench.spread_centre(-85.75e-3) == pytest.approx(-86e-3)
    assert bench.spread_centre(85.25e-3) == pytest.approx(85e-3)
    assert bench.spread_centre(-1.75e-3) == pytest.approx(-2e-3)
    for bad in [math.nan, 0.3, -0.256]:
        with pytest.raises(MeasureError):
            bench.spread_centre(bad)


def last_inputs(trip_mv, steps, centre_mv):
    """Input of each trial of an ideal comparator search, as the deck runs it."""
    x = centre_mv
    inputs = []
    for step in steps:
        inputs.append(x)
        x = x - step if x > trip_mv else x + step
    return inputs, x


def test_spread_search_ends_where_the_wide_search_ends():
    for trip in [0.1, -0.6, 1.3, -2.9, 7.45, -85.8, 84.2]:
        _, wide = last_inputs(trip, bench.OFFSET_STEPS_MV, 0.0)
        nominal = wide + (0.4 if trip > 0 else -0.7)
        inputs, narrow = last_inputs(trip, bench.SPREAD_STEPS_MV, bench.spread_centre(nominal * 1e-3) * 1e3)
        assert narrow == pytest.approx(wide)
        assert abs(narrow - trip) <= bench.SPREAD_STEPS_MV[-1]
        assert inputs[-1] == pytest.approx(last_inputs(trip, bench.OFFSET_STEPS_MV, 0.0)[0][-1])


def test_offset_steps_halve_down_to_the_resolution():
    for steps, span in [(bench.OFFSET_STEPS_MV, bench.OFFSET_RANGE_MV), (bench.SPREAD_STEPS_MV, bench.SPREAD_RANGE_MV)]:
        assert all(later == earlier / 2 for earlier, later in zip(steps, steps[1:]))
        assert span == pytest.approx(2 * steps[0] - steps[-1])
    assert bench.SPREAD_STEPS_MV[-1] == bench.OFFSET_STEPS_MV[-1]
