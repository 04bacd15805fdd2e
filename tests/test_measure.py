# ----------------------------------------------------------------------------
# test_measure.py  known answers for the waveform measures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def clock_record(vdd=1.8, release=2.25e-6, done_edge=30):
    time = np.arange(0, 80e-6, 2e-9)
    phase = np.mod(time - 0.5e-6, 1e-6)
    clock = np.where((time >= 0.5e-6) & (phase < 0.5e-6), vdd, 0.0)
    reset_n = np.where(time > release, vdd, 0.0)
    first_edge = 0.5e-6 + math.ceil((release - 0.5e-6) / 1e-6) * 1e-6
    done_time = first_edge + (done_edge - 1) * 1e-6 + 5e-9
    done = np.where(time > done_time, vdd, 0.0)
    return time, clock, reset_n, done


# ----------------------------------------------------------------------------
# Crossings and cycles
# ----------------------------------------------------------------------------

def test_crossing_of_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    ramp = time * 1e6
    assert measure.first_crossing(time, ramp, 0.25) == pytest.approx(0.25e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, ramp, 0.25, rising=False)


def test_thirty_cycles_counted():
    assert measure.count_cycles(*clock_record(done_edge=30), 1.8) == 30
    assert measure.count_cycles(*clock_record(done_edge=61), 1.8) == 61


def test_cycles_need_done():
    time, clock, reset_n, done = clock_record()
    with pytest.raises(MeasureError):
        measure.count_cycles(time, clock, reset_n, np.zeros_like(done), 1.8)


# ----------------------------------------------------------------------------
# Averages and settling
# ----------------------------------------------------------------------------

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.window_mean(time, time * 1e6, 2e-6, 4e-6) == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 9e-6, 11e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential(sign):
    tau, start = 100e-9, 1e-6
    time = np.linspace(0, 3e-6, 30001)
    final = 20e-6
    signal = np.where(time < start, final * (1 - sign), final * (1 - sign * np.exp(-(time - start) / tau)))
    settle = measure.settle_time(time, signal, final, 0.01, start)
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)


def test_unsettled_signal_takes_the_whole_record():
    time = np.linspace(0, 3e-6, 301)
    assert measure.settle_time(time, np.zeros_like(time), 1.0, 0.01, 1e-6) == pytest.approx(2e-6)


def test_settling_needs_a_final_value():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 0.0, 0.01, 1e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, math.nan, 0.01, 1e-6)


# ----------------------------------------------------------------------------
# Errors and codes
# ----------------------------------------------------------------------------

def test_error_sign():
    assert measure.error_pct(21e-6, 20e-6) == pytest.approx(5.0)
    assert measure.error_pct(19e-6, 20e-6) == pytest.approx(-5.0)


@pytest.mark.parametrize("order", [["iout1", "ilna"], ["ilna", "iout1"]])
def test_worst_error_in_both_orders(order):
    values = {"iout1": 20.5e-6, "ilna": 1.8e-3}
    targets = {"iout1": 20e-6, "ilna": 2.0e-3}
    worst, name = measure.worst_error_pct({key: values[key] for key in order}, {key: targets[key] for key in order})
    assert name == "ilna"
    assert worst == pytest.approx(10.0)


def test_worst_error_needs_targets():
    with pytest.raises(MeasureError):
        measure.worst_error_pct({"iout1": 1.0}, {"iout2": 1.0})


# ----------------------------------------------------------------------------
# DAC steps
# ----------------------------------------------------------------------------

def test_step_errors_of_a_missing_unit():
    levels = np.arange(8, dtype=float)
    levels[4:] -= 0.7
    errors = measure.step_errors_lsb(levels)
    lsb = 6.3 / 7
    assert errors[3] == pytest.approx(0.3 / lsb - 1)
    assert errors[0] == pytest.approx(1 / lsb - 1)


def test_step_errors_of_falling_levels_fail():
    with pytest.raises(MeasureError):
        measure.step_errors_lsb([3.0, 2.0, 1.0])


@pytest.mark.parametrize("values, worst, index", [([0.1, -0.4, 0.3], -0.4, 1), ([-0.1, 0.4, -0.3], 0.4, 1)])
def test_worst_signed_in_both_orders(values, worst, index):
    assert measure.worst_signed(values) == (pytest.approx(worst), index)
    assert measure.worst_signed(values[::-1]) == (pytest.approx(worst), len(values) - 1 - index)


def test_worst_signed_needs_values():
    with pytest.raises(MeasureError):
        measure.worst_signed([])


def test_code_from_bits():
    assert measure.code_of([1.8, 0, 1.8, 0, 1.8, 0], 1.8) == 21
    assert measure.code_of([0, 0, 0, 0, 0, 1.8], 1.8) == 32
    with pytest.raises(MeasureError):
        measure.code_of([0.9, 0, 0, 0, 0, 0], 1.8)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_record_read(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) i(vb)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 2 3\n")
    time, columns = measure.read_wrdata(path, ["v(a)", "i(vb)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(columns["i(vb)"]) == [2, 2.5, 3]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9 nan\n 2e-9 1\n",
    " time v(a)\n 0 1\n 1e-9 x\n 2e-9 1\n",
    " time v(a)\n 0 1 3\n 1e-9 1 3\n 2e-9 1 3\n",
    " time v(b)\n 0 1\n 1e-9 1\n 2e-9 1\n",
    " time v(a)\n 2e-9 1\n 1e-9 1\n 3e-9 1\n",
])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# ----------------------------------------------------------------------------
# Deck parameters
# ----------------------------------------------------------------------------

def test_deck_params(tmp_path):
    path = tmp_path / "lna.sp"
    path.write_text("* bench\n.param wf=0.79 nlna=32 vcas=1.25\nR1 a b 1k\n")
    assert measure.deck_params(path, ["nlna", "wf"]) == {"nlna": 32.0, "wf": 0.79}


@pytest.mark.parametrize("text", [
    ".param wf=0.79\n",
    ".param wf=0.79 nlna={2*16}\n",
    ".param wf=0.79 nlna=32\n.param nlna=64\n",
])
def test_deck_params_garbled(tmp_path, text):
    path = tmp_path / "lna.sp"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.deck_params(path, ["wf", "nlna"])


def test_deck_params_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.deck_params(tmp_path / "absent.sp", ["wf"])


# ----------------------------------------------------------------------------
# Operating points and overshoot
# ----------------------------------------------------------------------------

def test_point_is_read_by_name(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" v(a)  v(a)  i(v1)\n 1.0  1.0  -2.5e-3\n")
    assert measure.read_point(path, ["i(v1)", "v(a)"]) == {"i(v1)": -2.5e-3, "v(a)": 1.0}


@pytest.mark.parametrize("text", ["", "v(a) i(v1)\n", "v(a) i(v1)\n1 2\n3 4\n", "v(a) i(v1)\n1 x\n",
                                  "v(a) i(v1)\n1\n", "v(a) i(v1)\n1 nan\n"])
def test_garbled_point_fails(tmp_path, text):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_point(path, ["v(a)", "i(v1)"])


def test_point_missing_name_or_file_fails(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("v(a) i(v1)\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_point(path, ["v(b)"])
    with pytest.raises(measure.MeasureError):
        measure.read_point(tmp_path / "none.txt", ["v(a)"])


def test_overshoot_of_a_rising_current():
    time = np.linspace(0, 2e-6, 2001)
    signal = np.where(time < 0.5e-6, 0.0, 2.0 * (1 + 0.25 * np.exp(-((time - 1e-6) / 0.1e-6) ** 2)))
    assert measure.overshoot_pct(time, signal, 2.0, 0.4e-6) == pytest.approx(25.0, rel=1e-3)


def test_overshoot_of_a_falling_signal_is_below_its_final():
    time = np.linspace(0, 2e-6, 2001)
    signal = np.where(time < 1e-6, 3.0, 0.9)
    assert measure.overshoot_pct(time, signal, 1.0, 0.0) == pytest.approx(10.0, rel=1e-6)
    assert measure.overshoot_pct(time, 2 - signal, 1.0, 0.0) == pytest.approx(10.0, rel=1e-6)


def test_no_overshoot_reads_zero():
    time = np.linspace(0, 2e-6, 2001)
    assert measure.overshoot_pct(time, 1 - np.exp(-time / 1e-7), 1.0, 0.0) == 0.0


def test_overshoot_needs_a_final_and_a_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, time, 0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, time, 1.0, 2e-6)
