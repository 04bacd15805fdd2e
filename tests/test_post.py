# ----------------------------------------------------------------------------
# test_post.py  bench figures from synthetic records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import post
from measure import MeasureError

VDD = 1.8


def write(path, time, columns):
    names = " ".join(["time", *columns])
    rows = np.column_stack([time, *columns.values()])
    path.write_text(names + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def bits(code, length):
    return {f"v(xdut.b{bit})": np.full(length, VDD * (code >> bit & 1)) for bit in range(6)}


# ----------------------------------------------------------------------------
# Mirror and supply
# ----------------------------------------------------------------------------

def write_point(path, values):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


def mirror_point(first=20e-6, last=20e-6, ical=0.5):
    values = {name: 20e-6 for name in post.OUTPUTS}
    values["i(vio1)"], values["i(vio4)"], values["v(ical)"] = first, last, ical
    return values


@pytest.mark.parametrize("first, last, delta", [(20.2e-6, 19.8e-6, 2.0), (19.8e-6, 20.2e-6, -2.0)])
def test_mirror_delta(tmp_path, capsys, first, last, delta):
    write_point(tmp_path / "mirror.txt", mirror_point(first, last))
    post.mirror(tmp_path, VDD)
    assert figures(capsys)["delta_pct"] == pytest.approx(delta)


@pytest.mark.parametrize("ical, delta", [(0.505, 1.0), (0.495, -1.0)])
def test_mirror_ical_against_outputs(tmp_path, capsys, ical, delta):
    write_point(tmp_path / "mirror.txt", mirror_point(ical=ical))
    post.mirror(tmp_path, VDD)
    found = figures(capsys)
    assert found["ical_delta_pct"] == pytest.approx(delta)
    assert found["ical_ua"] == pytest.approx(ical / 25e3 * 1e6)


def test_mirror_reads_ngspice_print(tmp_path, capsys):
    (tmp_path / "mirror.txt").write_text(
        "i(vio1) = 2.006254013625e-05\n"
        "i(vio2) = 2.006254013640e-05\n"
        "i(vio3) = 2.006254013631e-05\n"
        "i(vio4) = 2.016254013627e-05\n"
        "v(ical) = 5.017027091401e-01\n")
    post.mirror(tmp_path, VDD)
    found = figures(capsys)
    assert found["iout4_ua"] == pytest.approx(20.1625, rel=1e-5)
    assert found["delta_pct"] == pytest.approx(200 * -0.1 / (20.06254 + 20.16254), rel=1e-4)


@pytest.mark.parametrize("text", [
    "",
    "i(vio1) = 2e-05\ni(vio2) = 2e-05\ni(vio3) = 2e-05\nv(ical) = 0.5\n",
    "i(vio1) = 2e-05\ni(vio2) = 2e-05\ni(vio3) = 2e-05\ni(vio4) = nan\nv(ical) = 0.5\n",
    "i(vio1) = 2e-05\ni(vio2) = 2e-05\ni(vio3) = 2e-05\ni(vio4) = 2e-05\nv(ical) = 0.5 V\n",
    "i(vio1) = 2e-05\ni(vio1) = 3e-05\ni(vio2) = 2e-05\ni(vio3) = 2e-05\ni(vio4) = 2e-05\nv(ical) = 0.5\n",
    "Error: no such vector i(vio4)\n",
])
def test_mirror_refuses_a_garbled_record(tmp_path, text):
    (tmp_path / "mirror.txt").write_text(text)
    with pytest.raises(MeasureError):
        post.mirror(tmp_path, VDD)


def test_mirror_needs_its_record(tmp_path):
    with pytest.raises(MeasureError):
        post.mirror(tmp_path, VDD)


def test_dac_step_and_window(tmp_path, capsys):
    codes = np.arange(64, dtype=float)
    levels = 12.0 + 0.25 * codes
    levels[32:] -= 0.1
    write(tmp_path / "dac.txt", codes, {"it_ua": levels})
    post.dac(tmp_path, VDD)
    found = figures(capsys)
    lsb = (levels[-1] - levels[0]) / 63
    assert found["step_error_lsb"] == pytest.approx(0.15 / lsb - 1, rel=1e-5)
    assert found["step_error_code"] == 31
    assert found["window"] == pytest.approx(levels[-1] / 12.0, rel=1e-5)


def test_dac_needs_every_code(tmp_path):
    codes = np.arange(32, dtype=float)
    write(tmp_path / "dac.txt", codes, {"it_ua": 12.0 + codes})
    with pytest.raises(MeasureError):
        post.dac(tmp_path, VDD)


def supply_record(searching, calibrated):
    time = np.linspace(0, 40e-6, 4001)
    active = time < 14e-6
    outputs = {name: np.where(active, 20e-6, 0.0) for name in post.OUTPUTS}
    ical = np.where(active, 0.5, 0.0)
    own = np.where(time < 11.5e-6, searching, calibrated)
    supplied = np.where(active, own + 4 * 20e-6 + 20e-6, 40e-9)
    return time, {"i(vdda)": -supplied, **outputs, "v(ical)": ical}


def test_supply_excludes_delivered_current(tmp_path, capsys):
    time, record = supply_record(180e-6, 155e-6)
    write(tmp_path / "supply.txt", time, record)
    post.supply(tmp_path, VDD)
    found = figures(capsys)
    assert found["active_ua"] == pytest.approx(180.0)
    assert found["active_done_ua"] == pytest.approx(155.0)
    assert found["comparator_saving_ua"] == pytest.approx(25.0)
    assert found["pd_na"] == pytest.approx(40.0)


def test_supply_saving_keeps_its_sign(tmp_path, capsys):
    time, record = supply_record(150e-6, 170e-6)
    write(tmp_path / "supply.txt", time, record)
    post.supply(tmp_path, VDD)
    assert figures(capsys)["comparator_saving_ua"] == pytest.approx(-20.0)


# ----------------------------------------------------------------------------
# Recalibration with ICALEN low
# ----------------------------------------------------------------------------

def recal_record(code_low, code_high, ical_off_v=25e-6, saving=20e-6, second_done=True):
    time = np.arange(0, 77e-6, 10e-9)
    rst_n = np.where((time > 3.2e-6) & ((time < 43.6e-6) | (time > 44.6e-6)), VDD, 0.0)
    first = (time > 33.5e-6) & (time < 43.6e-6)
    second = time > 75.5e-6 if second_done else np.zeros_like(time, dtype=bool)
    icalen = np.where(time > 39.6e-6, VDD, 0.0)
    ical = np.where(first & (time < 39.6e-6), ical_off_v, 0.5)
    supplied = 250e-6 + np.where(first & (time < 39.6e-6), 0.0, saving)
    code = np.where(time < 43.6e-6, code_low, code_high)
    columns = {
        "v(clk)": np.where(np.mod(time - 0.5e-6, 1e-6) < 0.5e-6, VDD, 0.0),
        "v(rst_n)": rst_n,
        "v(done)": np.where(first | second, VDD, 0.0),
        "v(sat)": np.zeros_like(time),
        "v(ical)": ical,
        "v(icalen)": icalen,
        "i(vdda)": -supplied,
        **{f"v(xdut.b{bit})": VDD * (code.astype(int) >> bit & 1) for bit in range(6)},
    }
    return time, columns


@pytest.mark.parametrize("low, high", [(29, 31), (31, 29)])
def test_recalibrate_figures(tmp_path, capsys, low, high):
    time, columns = recal_record(low, high)
    write(tmp_path / "recalibrate.txt", time, columns)
    post.recalibrate(tmp_path, VDD)
    found = figures(capsys)
    assert found["code_low"] == low and found["code_high"] == high
    assert found["code_delta_lsb"] == 2
    assert found["sat_delta"] == 0
    assert found["ical_off_na"] == pytest.approx(1.0, rel=1e-3)
    assert found["icalen_saving_ua"] == pytest.approx(20.0, rel=1e-3)
    assert found["ical_search_ua"] == pytest.approx(20.0, rel=1e-3)


def test_recalibrate_saving_keeps_its_sign(tmp_path, capsys):
    time, columns = recal_record(30, 30, saving=-5e-6)
    write(tmp_path / "recalibrate.txt", time, columns)
    post.recalibrate(tmp_path, VDD)
    assert figures(capsys)["icalen_saving_ua"] == pytest.approx(-5.0, rel=1e-3)


def test_recalibrate_needs_the_second_search(tmp_path):
    time, columns = recal_record(30, 30, second_done=False)
    write(tmp_path / "recalibrate.txt", time, columns)
    with pytest.raises(MeasureError):
        post.recalibrate(tmp_path, VDD)


def test_recalibrate_needs_its_record(tmp_path):
    with pytest.raises(MeasureError):
        post.recalibrate(tmp_path, VDD)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def calibration_record(lna_scale=1.0, iout_scale=1.0, done_at=32.505e-6):
    time = np.arange(0, 38e-6, 5e-9)
    phase = np.mod(time - 0.5e-6, 1e-6)
    columns = {
        "v(clk)": np.where((time >= 0.5e-6) & (phase < 0.5e-6), VDD, 0.0),
        "v(rst_n)": np.where(time > 3.2e-6, VDD, 0.0),
        "v(done)": np.where(time > done_at, VDD, 0.0),
        "v(sat)": np.zeros_like(time),
        "v(ical)": np.full_like(time, 0.505),
    }
    columns |= {name: np.full_like(time, 20e-6 * iout_scale) for name in post.OUTPUTS}
    columns["i(viln)"] = np.full_like(time, post.LNA_TARGET * lna_scale)
    columns |= bits(21, len(time))
    return time, columns


def test_calibration_figures(tmp_path, capsys):
    write(tmp_path / "calibrate.txt", *calibration_record(lna_scale=0.97, iout_scale=1.01))
    post.calibrate(tmp_path, VDD)
    found = figures(capsys)
    assert found["cycles"] == 30
    assert found["code"] == 21
    assert found["error_pct"] == pytest.approx(1.0)
    assert found["bias_error_pct"] == pytest.approx(3.0)


def test_calibration_picks_the_worst_output(tmp_path, capsys):
    write(tmp_path / "calibrate.txt", *calibration_record(lna_scale=1.01, iout_scale=0.95))
    post.calibrate(tmp_path, VDD)
    assert figures(capsys)["bias_error_pct"] == pytest.approx(5.0)


def test_calibration_needs_done(tmp_path):
    write(tmp_path / "calibrate.txt", *calibration_record(done_at=1.0))
    with pytest.raises(MeasureError):
        post.calibrate(tmp_path, VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.calibrate(tmp_path, VDD)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def wake_record(tau=200e-9, lna_final=1.0, slow="i(viln)"):
    time = np.arange(0, 84e-6, 5e-9)
    asleep = (time > 38e-6) & (time < 78e-6)
    rising = 1 - np.exp(-np.clip(time - 78e-6, 0, None) / tau)
    fast = 1 - np.exp(-np.clip(time - 78e-6, 0, None) / 20e-9)
    columns = {"v(pd)": np.where(asleep, VDD, 0.0), "v(vdsense)": np.where(asleep, 1.0, 0.6)}
    finals = {"v(ical)": 0.5, **{name: 20e-6 for name in post.OUTPUTS}, "i(viln)": post.LNA_TARGET}
    for name, final in finals.items():
        shape = rising if name == slow else fast
        after = lna_final if name == "i(viln)" else 1.0
        columns[name] = np.where(time < 38e-6, final, np.where(asleep, 0.0, final * after * shape))
    columns |= bits(21, len(time))
    return time, columns


@pytest.mark.parametrize("slow", ["i(viln)", "i(vio3)"])
def test_wake_short_settling_of_the_slowest_output(tmp_path, capsys, slow):
    write(tmp_path / "wake_short.txt", *wake_record(slow=slow))
    post.wake_short(tmp_path, VDD)
    found = figures(capsys)
    assert found["settle_us"] == pytest.approx(0.2 * math.log(100), abs=0.01)
    assert found["code_before"] == 21
    assert found["code_after"] == 21


def test_wake_short_to_a_wrong_level_never_settles(tmp_path, capsys):
    write(tmp_path / "wake_short.txt", *wake_record(lna_final=0.95))
    post.wake_short(tmp_path, VDD)
    assert figures(capsys)["settle_us"] > 5.0


@pytest.mark.parametrize("after, change", [(22, 1), (20, -1)])
def test_wake_short_code_change_sign(tmp_path, capsys, after, change):
    time, columns = wake_record()
    late = bits(after, len(time))
    for name in late:
        columns[name] = np.where(time > 60e-6, late[name], columns[name])
    write(tmp_path / "wake_short.txt", time, columns)
    post.wake_short(tmp_path, VDD)
    assert figures(capsys)["code_change"] == change


SLEEP_FINALS = {"v(ical)": 0.5, **{name: 20e-6 for name in post.OUTPUTS}, "i(viln)": 1.9e-3}


def sleep_record(slow="v(ical)", tau=300e-9, ring=None):
    """PD high from the start, falling at 0.2 us; ring gives one output a damped overshoot."""
    time = np.arange(0, 4.2e-6, 2e-9)
    since = np.clip(time - 0.2e-6, 0, None)
    columns = {"v(pd)": np.where(time < 0.2e-6, VDD, 0.0), "v(vdsense)": np.full(len(time), 0.6)}
    for name, final in SLEEP_FINALS.items():
        shape = 1 - np.exp(-since / (tau if name == slow else 20e-9))
        if name == ring:
            shape = 1 - np.exp(-since / 100e-9) * np.cos(2 * np.pi * since / 400e-9)
        columns[name] = final * shape
    return time, columns


def write_settled(path, finals=SLEEP_FINALS):
    names = list(finals)
    header = " ".join(["v(ical)", *names])
    row = " ".join(f"{finals[name]:.8e}" for name in ["v(ical)", *names])
    path.write_text(f"{header}\n{row}\n")


def wake_from_sleep(tmp_path, capsys, record, finals=SLEEP_FINALS, icalen_low=None):
    write(tmp_path / "wake.txt", *record)
    write_settled(tmp_path / "wake_settled.txt", finals)
    write(tmp_path / "wake_icalen_low.txt", *(icalen_low or record))
    write_settled(tmp_path / "wake_icalen_low_settled.txt", finals)
    post.wake(tmp_path, VDD)
    return figures(capsys)


def test_wake_with_icalen_low_leaves_ical_out(tmp_path, capsys):
    found = wake_from_sleep(tmp_path, capsys, sleep_record(), icalen_low=sleep_record(slow="v(ical)"))
    assert found["settle_icalen_low_us"] == pytest.approx(0.02 * math.log(100), abs=0.01)


def test_wake_with_icalen_low_times_the_slowest_other_output(tmp_path, capsys):
    found = wake_from_sleep(tmp_path, capsys, sleep_record(), icalen_low=sleep_record(slow="i(viln)"))
    assert found["settle_icalen_low_us"] == pytest.approx(0.3 * math.log(100), abs=0.01)


def test_wake_needs_its_icalen_low_record(tmp_path):
    write(tmp_path / "wake.txt", *sleep_record())
    write_settled(tmp_path / "wake_settled.txt")
    with pytest.raises(MeasureError):
        post.wake(tmp_path, VDD)


@pytest.mark.parametrize("slow", ["v(ical)", "i(vio2)"])
def test_wake_from_sleep_settling(tmp_path, capsys, slow):
    found = wake_from_sleep(tmp_path, capsys, sleep_record(slow=slow))
    assert found["settle_us"] == pytest.approx(0.3 * math.log(100), abs=0.01)
    expected_iout = 0.3 * math.log(100) if slow == "i(vio2)" else 0.02 * math.log(100)
    assert found["settle_iout_us"] == pytest.approx(expected_iout, abs=0.01)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ring", ["i(vio4)", "i(viln)"])
def test_wake_from_sleep_overshoot(tmp_path, capsys, ring):
    found = wake_from_sleep(tmp_path, capsys, sleep_record(ring=ring))
    # first peak of 1 - exp(-t / tau) cos(w t), where tan(w t) = -1 / (w tau), w tau = pi / 2
    phase = math.pi - math.atan(2 / math.pi)
    peak = 100 * math.exp(-phase / (math.pi / 2)) * math.cos(math.atan(2 / math.pi))
    assert found["overshoot_pct"] == pytest.approx(peak, rel=0.01)
    name = "iout4" if ring == "i(vio4)" else "ilna"
    assert found[f"overshoot_{name}_pct"] == pytest.approx(peak, rel=0.01)


def test_wake_from_sleep_needs_its_settled_point(tmp_path):
    write(tmp_path / "wake.txt", *sleep_record())
    with pytest.raises(MeasureError):
        post.wake(tmp_path, VDD)


def test_wake_from_sleep_must_start_asleep(tmp_path):
    time, columns = sleep_record()
    columns["v(pd)"] = np.zeros(len(time))
    write(tmp_path / "wake.txt", time, columns)
    write_settled(tmp_path / "wake_settled.txt")
    with pytest.raises(MeasureError):
        post.wake(tmp_path, VDD)


def test_wake_from_sleep_to_a_wrong_level_never_settles(tmp_path, capsys):
    found = wake_from_sleep(tmp_path, capsys, sleep_record(), {**SLEEP_FINALS, "i(viln)": 1.9e-3 * 1.05})
    assert found["settle_us"] > 3.9


def pulse_record(width, slow="v(ical)", tau=300e-9):
    """PD low from the start, high from 0.2 us for width; the outputs fall in PD and rise after it."""
    time = np.arange(0, 5.2e-6 + width, 2e-9)
    asleep = (time > 0.2e-6) & (time < 0.2e-6 + width)
    since = np.clip(time - 0.2e-6 - width, 0, None)
    columns = {"v(pd)": np.where(asleep, VDD, 0.0), "v(vdsense)": np.full(len(time), 0.6)}
    for name, final in SLEEP_FINALS.items():
        shape = 1 - np.exp(-since / (tau if name == slow else 20e-9))
        columns[name] = np.where(time < 0.2e-6, final, np.where(asleep, 0.0, final * shape))
    return time, columns


def wake_after_pulses(tmp_path, capsys, records):
    write_settled(tmp_path / "wake_pulse_settled.txt")
    for tag, record in records.items():
        write(tmp_path / f"wake_pulse_{tag}.txt", *record)
    post.wake_pulse(tmp_path, VDD)
    return figures(capsys)


def pulse_records(**slow):
    return {tag: pulse_record(width, **slow.get(tag, {})) for tag, width in post.PULSE_WIDTHS.items()}


@pytest.mark.parametrize("late", ["100n", "1u"])
def test_wake_pulse_picks_the_slowest_width(tmp_path, capsys, late):
    found = wake_after_pulses(tmp_path, capsys, pulse_records(**{late: {"slow": "i(vio3)", "tau": 600e-9}}))
    assert found[f"settle_{late}_us"] == pytest.approx(0.6 * math.log(100), abs=0.01)
    assert found["settle_300n_us"] == pytest.approx(0.3 * math.log(100), abs=0.01)
    assert found["settle_us"] == pytest.approx(0.6 * math.log(100), abs=0.01)
    assert found[f"settle_iout_{late}_us"] == pytest.approx(0.6 * math.log(100), abs=0.01)
    assert found["settle_iout_300n_us"] == pytest.approx(0.02 * math.log(100), abs=0.01)


def test_wake_pulse_output_that_never_settles(tmp_path, capsys):
    records = pulse_records()
    time, columns = records["300n"]
    columns["i(viln)"] = columns["i(viln)"] * 0.9
    found = wake_after_pulses(tmp_path, capsys, records)
    assert found["settle_300n_us"] > 4.9
    assert found["settle_us"] == found["settle_300n_us"]


def test_wake_pulse_refuses_a_wrong_width(tmp_path):
    records = pulse_records()
    records["1u"] = records["300n"]
    with pytest.raises(MeasureError):
        wake_after_pulses(tmp_path, None, records)


def test_wake_pulse_must_start_awake(tmp_path):
    records = pulse_records()
    time, columns = records["100n"]
    columns["v(pd)"] = np.where(time < 0.3e-6, VDD, 0.0)
    with pytest.raises(MeasureError):
        wake_after_pulses(tmp_path, None, records)


def test_wake_pulse_needs_every_record(tmp_path):
    records = pulse_records()
    del records["300n"]
    with pytest.raises(MeasureError):
        wake_after_pulses(tmp_path, None, records)


# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------

def powerdown_record(pd_edges=(), vg_pd=0.0):
    time = np.arange(0, 34e-6, 5e-9)
    asleep = (time > 10e-6) & (time < 30e-6)
    strobes = (np.mod(time, 1e-6) > 0.5e-6) & ~asleep
    for edge in pd_edges:
        strobes |= (time > edge) & (time < edge + 0.2e-6)
    columns = {
        "v(pd)": np.where(asleep, VDD, 0.0),
        "v(vg)": np.where(asleep, vg_pd, 0.7),
        "i(viln)": np.where(asleep, 1e-9, 1.9e-3),
        "v(xcore.xcmp.ck)": np.where(strobes, VDD, 0.0),
    }
    return time, columns


def test_powerdown_gated_comparator(tmp_path, capsys):
    write(tmp_path / "powerdown.txt", *powerdown_record(vg_pd=-4e-3))
    post.powerdown(tmp_path, VDD)
    found = figures(capsys)
    assert found["vg_pd_mv"] == pytest.approx(4.0)
    assert found["decisions_pd"] == 0
    assert found["decisions_active"] == 10
    assert found["ilna_pd_ua"] == pytest.approx(1e-3)


def test_powerdown_counts_a_leaking_strobe(tmp_path, capsys):
    write(tmp_path / "powerdown.txt", *powerdown_record(pd_edges=(15.3e-6, 21.3e-6), vg_pd=0.02))
    post.powerdown(tmp_path, VDD)
    found = figures(capsys)
    assert found["decisions_pd"] == 2
    assert found["vg_pd_mv"] == pytest.approx(20.0)


def test_powerdown_needs_its_record(tmp_path):
    with pytest.raises(MeasureError):
        post.powerdown(tmp_path, VDD)
