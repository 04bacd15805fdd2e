# ----------------------------------------------------------------------------
# test_density.py  noise fit and minimum finder of the density bench
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "density.py"
spec = importlib.util.spec_from_file_location("density", SOURCE)
density = importlib.util.module_from_spec(spec)
spec.loader.exec_module(density)


# ----------------------------------------------------------------------------
# Noise parameter fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fmin, rn, yopt", [
    (1.26, 48.0, complex(8e-3, -12e-3)),
    (1.0105, 6300.0, complex(0.82e-6, -13.8e-6)),
    (1.8, 20.0, complex(15e-3, 4e-3)),
])
def test_fit_returns_known_parameters(fmin, rn, yopt):
    scale = abs(yopt)
    admittances = np.array([scale * complex(g, b)
                            for g in (0.1, 0.4, 1.0)
                            for b in (-1.6, -1.0, -0.4, 0.3)])
    factors = [density.noise_factor(y, fmin, rn, yopt) for y in admittances]
    got_fmin, got_rn, got_yopt = density.fit_noise_parameters(admittances, factors)
    assert got_fmin == pytest.approx(fmin, rel=1e-2)
    assert got_fmin - 1 == pytest.approx(fmin - 1, rel=1e-2)
    assert got_rn == pytest.approx(rn, rel=1e-2)
    assert got_yopt.real == pytest.approx(yopt.real, rel=1e-2)
    assert got_yopt.imag == pytest.approx(yopt.imag, rel=1e-2)


def test_fit_of_six_sources_in_reverse_order():
    fmin, rn, yopt = 1.4, 35.0, complex(6e-3, -9e-3)
    admittances = np.array([complex(2e-3, -3e-3), complex(5e-3, -12e-3),
                            complex(10e-3, 0), complex(15e-3, -6e-3),
                            complex(4e-3, -8e-3), complex(20e-3, -15e-3)])[::-1]
    factors = [density.noise_factor(y, fmin, rn, yopt) for y in admittances]
    got_fmin, got_rn, got_yopt = density.fit_noise_parameters(admittances, factors)
    assert (got_fmin, got_rn) == (pytest.approx(fmin, rel=1e-2), pytest.approx(rn, rel=1e-2))
    assert got_yopt.imag < 0
    assert abs(got_yopt - yopt) < 1e-2 * abs(yopt)


def test_fit_rejects_too_few_or_bad_sources():
    with pytest.raises(ValueError):
        density.fit_noise_parameters([1e-3 + 0j, 2e-3 + 0j, 3e-3 - 1e-3j], [1.5, 1.3, 1.4])
    with pytest.raises(ValueError):
        density.fit_noise_parameters([1e-3, 2e-3, 3e-3, 4e-3], [1.5, 1.3, math.nan, 1.4])
    with pytest.raises(ValueError):
        density.fit_noise_parameters([-1e-3, 2e-3, 3e-3, 4e-3 - 1e-3j], [1.5, 1.3, 1.2, 1.4])


# ----------------------------------------------------------------------------
# Noise factor from ngspice's input noise
# ----------------------------------------------------------------------------

def test_factor_of_resistor_noise_alone_is_one():
    temperature = 300.15
    resistance = 12e3
    noise = math.sqrt(4 * density.BOLTZMANN * temperature * resistance)
    assert density.factor_from_input_noise(noise, resistance, temperature) == pytest.approx(1)


def test_factor_refers_excess_noise_to_290_kelvin():
    temperature = 233.15
    resistance = 1e3
    source = 4 * density.BOLTZMANN * temperature * resistance
    excess = 4 * density.BOLTZMANN * 290.0 * resistance * 0.5
    factor = density.factor_from_input_noise(math.sqrt(source + excess), resistance,
                                             temperature)
    assert factor == pytest.approx(1.5, rel=1e-9)


# ----------------------------------------------------------------------------
# Minimum finder
# ----------------------------------------------------------------------------

def curve(densities, j_opt, floor):
    return floor + 0.02 * np.log(np.asarray(densities) / j_opt) ** 2


def test_minimum_between_points_in_both_orders():
    densities = np.geomspace(10, 300, 13)
    values = curve(densities, 85.8, 0.045)
    for order in (slice(None), slice(None, None, -1)):
        j_opt, floor = density.find_minimum(densities[order], values[order])
        assert j_opt == pytest.approx(85.8, rel=1e-6)
        assert floor == pytest.approx(0.045, rel=1e-6)


def test_minimum_with_shuffled_points():
    densities = np.array([40.0, 250.0, 12.0, 90.0, 160.0, 25.0, 60.0])
    values = curve(densities, 130.0, 0.3)
    j_opt, _ = density.find_minimum(densities, values)
    assert j_opt == pytest.approx(130.0, rel=1e-6)


def test_minimum_at_the_end_raises():
    densities = np.geomspace(10, 300, 8)
    with pytest.raises(ValueError):
        density.find_minimum(densities, curve(densities, 5.0, 0.1))
    with pytest.raises(ValueError):
        density.find_minimum(densities[::-1], curve(densities[::-1], 600.0, 0.1))


def test_minimum_rejects_nan():
    densities = np.geomspace(10, 300, 8)
    values = curve(densities, 80.0, 0.1)
    values[3] = math.nan
    with pytest.raises(ValueError):
        density.find_minimum(densities, values)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

GOOD_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
drain_0 = 6.004512e-05
noise_0_0 = 2.150753e-08
"""


def test_read_values_of_a_good_log():
    values = density.read_values(GOOD_LOG, ["drain_0", "noise_0_0"])
    assert values == {"drain_0": 6.004512e-05, "noise_0_0": 2.150753e-08}


def test_read_values_missing_noise_raises():
    with pytest.raises(ValueError):
        density.read_values(GOOD_LOG, ["drain_0", "noise_0_1"])


def test_read_values_nan_raises():
    with pytest.raises(ValueError):
        density.read_values(GOOD_LOG.replace("2.150753e-08", "nan"), ["noise_0_0"])


def test_read_values_empty_or_garbled_raises():
    with pytest.raises(ValueError):
        density.read_values("", ["noise_0_0"])
    with pytest.raises(ValueError):
        density.read_values("noise_0_0 = 2.15x-08\n", ["noise_0_0"])


def test_read_table_rejects_empty_and_garbled_files():
    assert density.read_table(" 0.8 1e-5 0.8 7e-16\n", 4).shape == (1, 4)
    with pytest.raises(ValueError):
        density.read_table("", 4)
    with pytest.raises(ValueError):
        density.read_table(" 0.8 1e-5 0.8\n", 4)
    with pytest.raises(ValueError):
        density.read_table(" 0.8 1e-5 0.8 nan\n", 4)


# ----------------------------------------------------------------------------
# Gate resistance
# ----------------------------------------------------------------------------

def test_gate_resistance_of_the_unit_finger():
    one = density.gate_resistance(0.79, 0.15, 48.2, 145.28, heads=1)
    two = density.gate_resistance(0.79, 0.15, 48.2, 145.28, heads=2)
    assert one == pytest.approx(48.2 * 0.79 / 0.45 + 145.28, rel=1e-9)
    assert one == pytest.approx(229.898, abs=1e-3)
    assert two == pytest.approx(48.2 * 0.79 / 1.8 + 72.64, rel=1e-9)
    assert two == pytest.approx(93.794, abs=1e-3)


def test_gate_resistance_one_and_two_heads_differ_by_four_and_two():
    distributed_one = density.gate_resistance(2.0, 0.5, 10.0, 0.0, heads=1)
    distributed_two = density.gate_resistance(2.0, 0.5, 10.0, 0.0, heads=2)
    assert distributed_one == pytest.approx(10.0 * 2.0 / 1.5, rel=1e-12)
    assert distributed_one / distributed_two == pytest.approx(4.0, rel=1e-12)
    contact_one = density.gate_resistance(1e-9, 0.5, 1e-9, 150.0, heads=1)
    contact_two = density.gate_resistance(1e-9, 0.5, 1e-9, 150.0, heads=2)
    assert contact_one / contact_two == pytest.approx(2.0, rel=1e-6)


def test_gate_resistance_grows_with_width_not_length():
    wide = density.gate_resistance(1.0, 0.15, 48.2, 0.0)
    narrow = density.gate_resistance(0.5, 0.15, 48.2, 0.0)
    long = density.gate_resistance(1.0, 0.30, 48.2, 0.0)
    assert wide == pytest.approx(2 * narrow, rel=1e-12)
    assert long == pytest.approx(wide / 2, rel=1e-12)


def test_gate_resistance_contacts_in_a_head_share_the_current():
    single = density.gate_resistance(0.79, 0.15, 48.2, 145.28, contacts=1)
    double = density.gate_resistance(0.79, 0.15, 48.2, 145.28, contacts=2)
    assert single - double == pytest.approx(145.28 / 2, rel=1e-9)


def test_bench_gate_resistance_uses_one_head_and_the_kit_values():
    assert density.GATE_HEADS == 1
    assert density.finger_gate_resistance(0.79) == pytest.approx(229.898, abs=1e-3)


@pytest.mark.parametrize("arguments", [
    (None, 0.15, 48.2, 145.28),
    ("0.79um", 0.15, 48.2, 145.28),
    (0.79, math.nan, 48.2, 145.28),
    (0.79, 0.15, math.inf, 145.28),
    (0.79, 0.0, 48.2, 145.28),
    (-0.79, 0.15, 48.2, 145.28),
    (0.79, 0.15, 0.0, 145.28),
    (0.79, 0.15, 48.2, -1.0),
])
def test_gate_resistance_rejects_missing_or_garbled_numbers(arguments):
    with pytest.raises(ValueError):
        density.gate_resistance(*arguments)


@pytest.mark.parametrize("heads, contacts", [(0, 1), (3, 1), (None, 1), (1, 0), (1, 1.5), (1, None)])
def test_gate_resistance_rejects_bad_heads_or_contacts(heads, contacts):
    with pytest.raises(ValueError):
        density.gate_resistance(0.79, 0.15, 48.2, 145.28, heads=heads, contacts=contacts)


# ----------------------------------------------------------------------------
# Decks with the gate resistor
# ----------------------------------------------------------------------------

def test_noise_deck_puts_the_resistor_in_series_with_the_gate():
    sources = [[(1e4, 1e-6)]]
    bare = density.noise_deck("models.spice", 0.79, [0.9], sources)
    series = density.noise_deck("models.spice", 0.79, [0.9], sources, 229.9)
    assert "RG " not in bare
    assert "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.79" in bare
    assert "RG g gi 2.299000e+02" in series
    assert "XM1 d gi 0 0 sky130_fd_pr__nfet_01v8 w=0.79" in series


def test_sanity_deck_drives_the_noiseless_device_behind_the_resistor():
    deck = density.sanity_deck("models.spice", 1e-3, 1e-15, [(1e4, 1e-6)], 1e4)
    assert "RG g gi 1.000000e+04" in deck
    assert "GM d 0 gi 0 1.000000e-03" in deck
    assert "CG gi 0 1.000000e-15" in deck


@pytest.mark.parametrize("resistance", [0.0, -5.0, math.nan])
def test_gate_elements_reject_a_bad_resistance(resistance):
    with pytest.raises(ValueError):
        density.gate_elements(resistance)


# ----------------------------------------------------------------------------
# Optimum and fit residual
# ----------------------------------------------------------------------------

def sweep_points(residuals):
    densities = np.geomspace(10, 300, len(residuals))
    values = curve(densities, 120.0, 0.16)
    return [{"density": j, "nfmin_db": v, "residual": r}
            for j, v, r in zip(densities, values, residuals)]


def test_optimum_reports_the_worst_residual_in_both_orders():
    residuals = [1e-6] * 7
    residuals[2] = 4e-4
    for points in (sweep_points(residuals), sweep_points(residuals)[::-1]):
        j_opt, nfmin, residual = density.optimum(points)
        assert j_opt == pytest.approx(120.0, rel=1e-6)
        assert nfmin == pytest.approx(0.16, rel=1e-6)
        assert residual == 4e-4


def test_optimum_rejects_a_poor_fit_in_both_orders():
    residuals = [1e-6] * 7
    residuals[5] = 2e-3
    for points in (sweep_points(residuals), sweep_points(residuals)[::-1]):
        with pytest.raises(RuntimeError):
            density.optimum(points)


# ----------------------------------------------------------------------------
# Self-consistent finger width
# ----------------------------------------------------------------------------

def power_law(widths):
    return 80.0 * (np.asarray(widths) / 0.79) ** 0.3


def test_self_consistent_width_of_a_power_law_in_both_orders():
    widths = np.array([0.42, 0.5, 0.6, 0.79, 1.0])
    expected = (60.0 / 80.0 * 0.79 ** 0.3) ** (1 / 1.3)
    for order in (slice(None), slice(None, None, -1)):
        width = density.self_consistent_width(widths[order], power_law(widths)[order], 60.0)
        assert width == pytest.approx(expected, rel=1e-9)
    shuffled = widths[[3, 0, 4, 2, 1]]
    assert density.self_consistent_width(shuffled, power_law(shuffled), 60.0) == \
        pytest.approx(expected, rel=1e-9)


def test_self_consistent_width_on_a_grid_point():
    assert density.self_consistent_width([0.5, 0.6, 0.8], [150.0, 100.0, 60.0], 60.0) == \
        pytest.approx(0.6, rel=1e-12)


def test_self_consistent_width_without_or_with_two_crossings_raises():
    widths = [0.5, 0.6, 0.79, 1.0]
    with pytest.raises(ValueError):
        density.self_consistent_width(widths, [300.0, 300.0, 300.0, 300.0], 60.0)
    with pytest.raises(ValueError):
        density.self_consistent_width(widths, [10.0, 10.0, 10.0, 10.0], 60.0)
    with pytest.raises(ValueError):
        density.self_consistent_width(widths, [100.0, 120.0, 60.0, 80.0], 60.0)


def test_self_consistent_width_rejects_garbled_input():
    with pytest.raises(ValueError):
        density.self_consistent_width([0.5, 0.6], [120.0, math.nan], 60.0)
    with pytest.raises(ValueError):
        density.self_consistent_width([0.5, 0.6, 0.8], [120.0, 100.0], 60.0)
    with pytest.raises(ValueError):
        density.self_consistent_width([0.5], [120.0], 60.0)
    with pytest.raises(ValueError):
        density.self_consistent_width([0.5, 0.5], [130.0, 110.0], 60.0)
    with pytest.raises(ValueError):
        density.self_consistent_width([0.5, 0.6], [130.0, 90.0], -60.0)


# ----------------------------------------------------------------------------
# LNA current spread and its noise cost
# ----------------------------------------------------------------------------

def test_relative_sigma_known_answer_in_both_orders():
    assert density.relative_sigma([1.9e-3, 2.1e-3]) == pytest.approx(math.sqrt(0.02) / 2, rel=1e-9)
    assert density.relative_sigma([2.1e-3, 1.9e-3]) == pytest.approx(math.sqrt(0.02) / 2, rel=1e-9)
    assert density.relative_sigma([1.0, 1.0, 1.0]) == 0.0


@pytest.mark.parametrize("currents", [[2e-3], [], [2e-3, math.nan], [2e-3, 0.0], [2e-3, -1.9e-3]])
def test_relative_sigma_rejects_too_few_or_bad_currents(currents):
    with pytest.raises(ValueError):
        density.relative_sigma(currents)


def test_scaled_densities_of_three_sigma():
    low, high = density.scaled_densities(132.0, 0.11)
    assert low == pytest.approx(132.0 * 0.67)
    assert high == pytest.approx(132.0 * 1.33)


@pytest.mark.parametrize("j_opt, sigma", [(132.0, 0.34), (0.0, 0.1), (132.0, math.nan), (-132.0, 0.1),
                                          (132.0, 0.0)])
def test_scaled_densities_reject_bad_input(j_opt, sigma):
    with pytest.raises(ValueError):
        density.scaled_densities(j_opt, sigma)


def test_noise_cost_takes_the_larger_rise_on_either_side():
    assert density.noise_cost(0.1230, 0.1262, 0.1251) == pytest.approx(0.0032)
    assert density.noise_cost(0.1230, 0.1251, 0.1262) == pytest.approx(0.0032)
    assert density.noise_cost(0.1230, 0.1230, 0.1230) == 0.0


def test_noise_cost_rejects_a_density_below_the_minimum_or_nan():
    with pytest.raises(ValueError):
        density.noise_cost(0.1230, 0.1225, 0.1262)
    with pytest.raises(ValueError):
        density.noise_cost(0.1230, 0.1262, 0.1229)
    with pytest.raises(ValueError):
        density.noise_cost(0.1230, math.nan, 0.1262)


def test_spread_deck_holds_every_chain_with_held_feeds():
    text, names = density.spread_deck("mismatch.spice", "cells.spice", 1.8, 3)
    assert names == ["lna_0", "lna_1", "lna_2"]
    assert '.include "mismatch.spice"' in text
    assert "IR2   vdda   rep2 1.200000e-04" in text
    assert "IB2   ibo2 0      5.000000e-06" in text
    assert "XOTA2 vdda 0 pd ibo2 rep2 rep2 vds2 vg2 seabias_ota" in text
    assert "let lna_2 = i(vl2)" in text
    assert text.count("bench_lna\n") == 3


def fake_points(densities):
    return lambda *arguments, **keywords: [
        {"density": density_value, "nfmin_db": 0.12 + 0.001 * index, "residual": 1e-6}
        for index, density_value in enumerate(densities)]


def sweep_table():
    gate = np.linspace(0.3, 1.5, 200)
    drain = 1e-6 * np.exp(5 * gate)
    return gate, drain, np.full_like(gate, 1e-15)


def test_scaled_points_return_nfmin_in_the_order_asked(monkeypatch):
    asked = [90.0, 132.0, 175.0]
    monkeypatch.setattr(density, "noise_points", fake_points(asked))
    nfmin = density.scaled_points("h", None, 300.0, sweep_table(), 190.0, asked)
    assert nfmin == pytest.approx([0.120, 0.121, 0.122])


def test_scaled_points_reject_a_density_that_misses_its_target(monkeypatch):
    asked = [90.0, 132.0, 175.0]
    monkeypatch.setattr(density, "noise_points", fake_points([90.0, 132.0 * 1.01, 175.0]))
    with pytest.raises(RuntimeError):
        density.scaled_points("h", None, 300.0, sweep_table(), 190.0, asked)
