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
