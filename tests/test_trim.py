# ----------------------------------------------------------------------------
# test_trim.py  trim search deck and its figures
# ----------------------------------------------------------------------------

import re

import pytest

import trim
from measure import MeasureError
from post import LNA_TARGET

# decisions for code 21 = 010101: bits 5, 3 and 1 found the current too large
LOG = """\
Doing analysis at TEMP = 27.000000
dec5                =  1.799900e+00
vpre                =  4.400000e-01 from=  2.900000e-07 to=  4.000000e-07
dec4                =  2.000000e-06
dec3                =  1.799900e+00
dec2                =  1.000000e-06
dec1                =  1.799900e+00
dec0                =  3.000000e-06
decf                =  1.799000e+00
vfinal              =  5.050000e-01 from=  2.900000e-07 to=  4.000000e-07
ilna                =  {ilna} from=  2.900000e-07 to=  4.000000e-07
iout1               =  2.010000e-05 from=  2.900000e-07 to=  4.000000e-07
iout2               =  1.960000e-05 from=  2.900000e-07 to=  4.000000e-07
iout3               =  2.030000e-05 from=  2.900000e-07 to=  4.000000e-07
iout4               =  2.000000e-05 from=  2.900000e-07 to=  4.000000e-07
"""

WITHOUT_VPRE = "".join(line for line in LOG.splitlines(keepends=True) if not line.startswith("vpre"))


def test_search_runs_msb_first_then_half():
    script = trim.control(1.8)
    raised = re.findall(r"alter vb(\d) dc = \$supply", script)
    assert raised == ["4", "3", "2", "1", "0"]
    assert script.index("alter vbh dc = $supply") > script.index("alter vb0 dc = $supply")
    assert "reset" not in script and "alterparam" not in script
    assert script.count("tran 2n") == 7
    assert script.index("meas tran dec5") < script.index("meas tran dec4") < script.index("meas tran dec0")
    assert script.index("meas tran vpre") < script.index("alter vb4 dc = $supply")


def test_figures_of_a_known_log():
    values = trim.read_log(LOG.format(ilna=LNA_TARGET * 0.9))
    found = trim.figures(values, 1.8)
    assert found["code"] == 21
    assert found["sat"] == 0
    assert found["pretrim_error_pct"] == pytest.approx(-12.0)
    assert found["error_pct"] == pytest.approx(1.0)
    assert found["lna_error_pct"] == pytest.approx(-10.0)
    assert found["iout_error_pct"] == pytest.approx(-2.0)
    assert found["lna_off_4pct"] == 1
    assert found["lna_off_10pct"] == 0


OUTPUTS = {f"iout{index}": 20e-6 for index in range(1, 5)}


@pytest.mark.parametrize("outputs, worst", [((20.5e-6, 19.7e-6), 2.5), ((19.5e-6, 20.3e-6), -2.5)])
def test_worst_output_in_both_orders(outputs, worst):
    values = {**decisions(21), "decf": 0.0, "vpre": 0.5, "vfinal": 0.5, "ilna": LNA_TARGET, **OUTPUTS}
    values["iout1"], values["iout4"] = outputs
    assert trim.figures(values, 1.8)["iout_error_pct"] == pytest.approx(worst)
    values["iout1"], values["iout4"] = outputs[::-1]
    assert trim.figures(values, 1.8)["iout_error_pct"] == pytest.approx(worst)


@pytest.mark.parametrize("error, off4, off10", [(3.9, 0, 0), (-4.1, 1, 0), (10.5, 1, 1), (-10.5, 1, 1)])
def test_lna_fractions(error, off4, off10):
    values = {**decisions(21), "decf": 0.0, "vpre": 0.5, "vfinal": 0.5, "ilna": LNA_TARGET * (1 + error / 100), **OUTPUTS}
    found = trim.figures(values, 1.8)
    assert (found["lna_off_4pct"], found["lna_off_10pct"]) == (off4, off10)


def decisions(code):
    return {f"dec{bit}": 0.0 if code >> bit & 1 else 1.8 for bit in range(6)}


@pytest.mark.parametrize("code", [0, 1, 21, 32, 62, 63])
def test_search_code(code):
    assert trim.search_code(decisions(code), 1.8) == code


@pytest.mark.parametrize("code, decision, sat", [(63, 0.0, 1), (63, 1.8, 0), (0, 1.8, 1), (0, 0.0, 0), (21, 0.0, 0)])
def test_saturation(code, decision, sat):
    values = {**decisions(code), "decf": decision, "vpre": 0.5, "vfinal": 0.5, "ilna": LNA_TARGET, **OUTPUTS}
    assert trim.figures(values, 1.8)["sat"] == sat


@pytest.mark.parametrize("text", [
    "",
    LOG.format(ilna="nan"),
    LOG.format(ilna="failed"),
    WITHOUT_VPRE.format(ilna=1e-3),
    LOG.format(ilna=1e-3) + "dec3 = 1.8\n",
])
def test_garbled_logs_fail(text):
    with pytest.raises(MeasureError):
        trim.read_log(text)


def test_missing_decision_fails():
    values = {**decisions(21), "decf": 0.0, "vpre": 0.5, "vfinal": 0.5, "ilna": LNA_TARGET, **OUTPUTS}
    del values["dec2"]
    with pytest.raises(KeyError):
        trim.figures(values, 1.8)


# ----------------------------------------------------------------------------
# Thresholds between codes
# ----------------------------------------------------------------------------

def test_threshold_between_levels():
    assert trim.threshold(0.40, 0.41, 0.3) == pytest.approx(0.403)
    assert trim.threshold(0.40, 0.41, 0.7) == pytest.approx(0.407)


@pytest.mark.parametrize("output, residual", [(0.405, 0.2), (0.401, -0.2)])
def test_residual_sign(output, residual):
    assert trim.residual_lsb(0.40, 0.41, output, 0.403) == pytest.approx(residual)


def test_levels_script_sets_every_bit():
    script = trim.levels([3, 60])
    assert script.count("alter vb0 dc = $supply") == 1
    assert script.count("alter vb5 dc = $supply") == 1
    assert script.count("alter vb5 dc = 0") == 1
    assert script.count("tran 2n") == 2
    assert script.index("level3") < script.index("level60")
