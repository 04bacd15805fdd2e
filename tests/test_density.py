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
