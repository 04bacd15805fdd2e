# ----------------------------------------------------------------------------
# post.py  figures of the transient benches from their records
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from measure import (MeasureError, code_of, count_cycles, crossings, deck_params, error_pct, first_crossing,
                     overshoot_pct, read_point, read_printed, read_wrdata, settle_time, step_errors_lsb, window_mean,
                     worst_error_pct, worst_signed)

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

RCAL_OHM = 25e3
ICAL_TARGET = 0.5 / RCAL_OHM
IOUT_TARGET = 20e-6

# The LNA runs at the density of minimum NFmin: N fingers of W_f at J_opt.
# The bench LNA holds W_f and N, and J_opt comes from the density bench at tt
# (schematic).
LNA = deck_params(Path(__file__).with_name("lna.sp"), ["wf", "nlna"])
J_OPT_UA_PER_UM = 132.47
LNA_TARGET = LNA["nlna"] * LNA["wf"] * J_OPT_UA_PER_UM * 1e-6

OUTPUTS = ["i(vio1)", "i(vio2)", "i(vio3)", "i(vio4)"]
BITS = ["v(xdut.b0)", "v(xdut.b1)", "v(xdut.b2)", "v(xdut.b3)", "v(xdut.b4)", "v(xdut.b5)"]
SETTLED_SPAN = 2e-6


def show(name, value):
    print(f"{name} = {value:.6g}")


def bias_values(time, record, start, stop):
    values = {name: window_mean(time, record[name], start, stop) for name in OUTPUTS}
    values["i(viln)"] = window_mean(time, record["i(viln)"], start, stop)
    return values


def bias_targets():
    return {**{name: IOUT_TARGET for name in OUTPUTS}, "i(viln)": LNA_TARGET}


def code_at(time, record, moment, vdd):
    return code_of([float(record[name][time.searchsorted(moment)]) for name in BITS], vdd)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

CALIBRATION_NAMES = ["v(clk)", "v(rst_n)", "v(done)", "v(sat)", "v(ical)", *OUTPUTS, "i(viln)", *BITS]


def calibration(path, vdd):
    """Figures of one cold boot: cycles to DONE, the code, and the settled outputs."""
    time, record = read_wrdata(path, CALIBRATION_NAMES)
    cycles = count_cycles(time, record["v(clk)"], record["v(rst_n)"], record["v(done)"], vdd)
    done = first_crossing(time, record["v(done)"], vdd / 2)
    start, stop = time[-1] - SETTLED_SPAN, time[-1]
    if start < done:
        raise MeasureError(f"DONE rose at {done * 1e6:.2f} us, too late for a settled window before the end")
    ical = window_mean(time, record["v(ical)"], start, stop) / RCAL_OHM
    values = bias_values(time, record, start, stop)
    worst, name = worst_error_pct(values, bias_targets())
    found = {
        "cycles": cycles,
        "code": code_at(time, record, stop, vdd),
        "sat": int(record["v(sat)"][-1] > vdd / 2),
        "error_pct": error_pct(ical, ICAL_TARGET),
        "bias_error_pct": worst,
        "lna_error_pct": error_pct(values["i(viln)"], LNA_TARGET),
    }
    found |= {f"iout{index}_ua": values[output] * 1e6 for index, output in enumerate(OUTPUTS, 1)}
    found["ilna_ma"] = values["i(viln)"] * 1e3
    return found, name


def calibrate(folder, vdd):
    found, name = calibration(folder / "calibrate.txt", vdd)
    for key, value in found.items():
        show(key, value)
    print(f"worst bias output: {name}")


# ICAL's pin and VDDA are read over 2 us that end 0.1 us before ICALEN rises
# and before the second reset. ICAL's pin must have decayed for 3.5 us after DONE
# and settled for 1.5 us after ICALEN, against its 250 ns board pole.
RECAL_NAMES = ["v(clk)", "v(rst_n)", "v(done)", "v(sat)", "v(ical)", "v(icalen)", "i(vdda)", *BITS]
RECAL_WINDOW = 2e-6
RECAL_GUARD = 0.1e-6
RECAL_OFF_SETTLE = 3.5e-6
RECAL_ON_SETTLE = 1.5e-6


def recalibrate(folder, vdd):
    """ICALEN low through the first search, ICAL off after DONE, then ICALEN high and a search restarted by RST_N."""
    time, record = read_wrdata(folder / "recalibrate.txt", RECAL_NAMES)
    half = vdd / 2
    release = first_crossing(time, record["v(rst_n)"], half)
    first_done = first_crossing(time, record["v(done)"], half, after=release)
    restart = first_crossing(time, record["v(rst_n)"], half, rising=False, after=first_done)
    second_release = first_crossing(time, record["v(rst_n)"], half, after=restart)
    first_clear = first_crossing(time, record["v(done)"], half, rising=False, after=first_done)
    if not restart <= first_clear < second_release + 1e-6:
        raise MeasureError(f"DONE fell at {first_clear * 1e6:.2f} us, not with the reset at {restart * 1e6:.2f} us")
    second_done = first_crossing(time, record["v(done)"], half, after=second_release)
    icalen_high = first_crossing(time, record["v(icalen)"], half, after=first_done)
    off = (icalen_high - RECAL_GUARD - RECAL_WINDOW, icalen_high - RECAL_GUARD)
    on = (restart - RECAL_GUARD - RECAL_WINDOW, restart - RECAL_GUARD)
    if off[0] < first_done + RECAL_OFF_SETTLE or on[0] < icalen_high + RECAL_ON_SETTLE:
        raise MeasureError("ICALEN or the second reset comes too soon for a settled window")
    if time[-1] < second_done + 0.5e-6:
        raise MeasureError("the record ends before the second search's code settles")
    before = restart - RECAL_GUARD
    check = (first_done - RECAL_GUARD - 1e-6, first_done - RECAL_GUARD)
    show("ical_search_ua", window_mean(time, record["v(ical)"], *check) / RCAL_OHM * 1e6)
    code_low, code_high = code_at(time, record, before, vdd), code_at(time, record, time[-1], vdd)
    show("code_low", code_low)
    show("code_high", code_high)
    show("code_delta_lsb", abs(code_high - code_low))
    sat_low = int(record["v(sat)"][time.searchsorted(before)] > half)
    sat_high = int(record["v(sat)"][-1] > half)
    show("sat_delta", abs(sat_high - sat_low))
    show("ical_off_na", window_mean(time, record["v(ical)"], *off) / RCAL_OHM * 1e9)
    supplied_off = -window_mean(time, record["i(vdda)"], *off)
    supplied_on = -window_mean(time, record["i(vdda)"], *on)
    show("icalen_saving_ua", (supplied_on - supplied_off) * 1e6)


def mirror(folder, vdd):
    record = read_printed(folder / "mirror.txt", [*OUTPUTS, "v(ical)"])
    outputs = [record[name] for name in OUTPUTS]
    ical = record["v(ical)"] / RCAL_OHM
    first, last = outputs[0], outputs[-1]
    show("delta_pct", 200.0 * (first - last) / (first + last))
    show("ical_delta_pct", error_pct(ical, sum(outputs) / len(outputs)))
    show("iout1_ua", first * 1e6)
    show("iout4_ua", last * 1e6)
    show("ical_ua", ical * 1e6)


ACTIVE_WINDOW = (8e-6, 11e-6)
DONE_WINDOW = (12.5e-6, 13.9e-6)
POWERDOWN_WINDOW = (30e-6, 40e-6)


def supply(folder, vdd):
    names = ["i(vdda)", *OUTPUTS, "v(ical)"]
    time, record = read_wrdata(folder / "supply.txt", names)
    supplied = {window: -window_mean(time, record["i(vdda)"], *window)
                for window in (ACTIVE_WINDOW, DONE_WINDOW, POWERDOWN_WINDOW)}

    def delivered(window):
        outputs = sum(window_mean(time, record[name], *window) for name in OUTPUTS)
        return outputs + window_mean(time, record["v(ical)"], *window) / RCAL_OHM

    active = supplied[ACTIVE_WINDOW] - delivered(ACTIVE_WINDOW)
    calibrated = supplied[DONE_WINDOW] - delivered(DONE_WINDOW)
    show("active_ua", active * 1e6)
    show("active_done_ua", calibrated * 1e6)
    show("comparator_saving_ua", (active - calibrated) * 1e6)
    show("delivered_ua", delivered(ACTIVE_WINDOW) * 1e6)
    show("pd_na", supplied[POWERDOWN_WINDOW] * 1e9)


# Power-down settles for 2 us before it is judged.
PD_SETTLE = 2e-6


def powerdown(folder, vdd):
    names = ["v(pd)", "v(vg)", "i(viln)", "v(xcore.xcmp.ck)"]
    time, record = read_wrdata(folder / "powerdown.txt", names)
    sleep = first_crossing(time, record["v(pd)"], vdd / 2)
    wake_up = first_crossing(time, record["v(pd)"], vdd / 2, rising=False, after=sleep)
    asleep = (time > sleep + PD_SETTLE) & (time < wake_up)
    if np.count_nonzero(asleep) < 2:
        raise MeasureError("power-down is too short to judge")
    edges = crossings(time, record["v(xcore.xcmp.ck)"], vdd / 2)
    show("vg_pd_mv", np.max(np.abs(record["v(vg)"][asleep])) * 1e3)
    show("ilna_pd_ua", window_mean(time, record["i(viln)"], sleep + PD_SETTLE, wake_up - 0.1e-6) * 1e6)
    show("decisions_active", np.count_nonzero(edges < sleep))
    show("decisions_pd", np.count_nonzero((edges > sleep) & (edges < wake_up)))


WAKE_TOLERANCE = 0.01
WAKE_NAMES = ["v(pd)", "v(ical)", "v(vdsense)", *OUTPUTS, "i(viln)"]


def wake_signals(record):
    signals = {"ical": record["v(ical)"] / RCAL_OHM, "ilna": record["i(viln)"]}
    return signals | {f"iout{index}": record[name] for index, name in enumerate(OUTPUTS, 1)}


def wake_figures(time, signals, settled, wake_up):
    """Settle time and largest overshoot of every output, then the worst of each."""
    times = {name: settle_time(time, signals[name], settled[name], WAKE_TOLERANCE, wake_up) for name in signals}
    overshoots = {name: overshoot_pct(time, signals[name], settled[name], wake_up) for name in signals}
    slowest = max(times, key=times.get)
    outputs = [name for name in times if name.startswith("iout")]
    show("settle_us", times[slowest] * 1e6)
    show("settle_iout_us", max(times[name] for name in outputs) * 1e6)
    show("overshoot_pct", max(overshoots.values()))
    show("overshoot_iout_pct", max(overshoots[name] for name in outputs))
    for name in signals:
        show(f"settle_{name}_us", times[name] * 1e6)
    for name in signals:
        show(f"overshoot_{name}_pct", overshoots[name])
    print(f"slowest output: {slowest}")


def wake_from_sleep(folder, stem, vdd):
    """One transient from the operating point with PD high and its settled point."""
    time, record = read_wrdata(folder / f"{stem}.txt", WAKE_NAMES)
    point = read_point(folder / f"{stem}_settled.txt", ["v(ical)", *OUTPUTS, "i(viln)"])
    if record["v(pd)"][0] < vdd / 2:
        raise MeasureError(f"{stem}: the transient does not start with PD high")
    wake_up = first_crossing(time, record["v(pd)"], vdd / 2, rising=False)
    return time, wake_signals(record), wake_signals(point), wake_up


def wake(folder, vdd):
    """Wake-up from the operating point with PD high, against the settled point at the same code."""
    time, signals, settled, wake_up = wake_from_sleep(folder, "wake", vdd)
    wake_figures(time, signals, settled, wake_up)

    # the same wake-up with ICAL's unit off, as ICALEN low leaves it
    time, signals, settled, wake_up = wake_from_sleep(folder, "wake_icalen_low", vdd)
    others = [name for name in signals if name != "ical"]
    times = [settle_time(time, signals[name], settled[name], WAKE_TOLERANCE, wake_up) for name in others]
    show("settle_icalen_low_us", max(times) * 1e6)


def wake_short(folder, vdd):
    """Wake-up after 40 us of power-down, against the outputs before it."""
    time, record = read_wrdata(folder / "wake_short.txt", [*WAKE_NAMES, *BITS])
    sleep = first_crossing(time, record["v(pd)"], vdd / 2)
    wake_up = first_crossing(time, record["v(pd)"], vdd / 2, rising=False, after=sleep)
    signals = wake_signals(record)
    # The settled values end 100 ns before PD rises, clear of its edge.
    settled = {name: window_mean(time, signal, sleep - 0.1e-6 - SETTLED_SPAN, sleep - 0.1e-6) for name, signal in signals.items()}
    wake_figures(time, signals, settled, wake_up)
    before, after = code_at(time, record, sleep - 1e-6, vdd), code_at(time, record, time[-1], vdd)
    show("code_before", before)
    show("code_after", after)
    show("code_change", after - before)
    show("lna_drain_pd_v", float(record["v(vdsense)"][time.searchsorted(wake_up) - 1]))


# PD pulses of the wake_pulse bench, by record name, and how far the pulse
# seen on the PD pin may stray from its width
PULSE_WIDTHS = {"20n": 20e-9, "100n": 0.1e-6, "300n": 0.3e-6, "1u": 1e-6}
PULSE_SLACK = 5e-9


def wake_pulse(folder, vdd):
    """Wake-up after PD pulses of each width from the operating point with PD low, against that point."""
    settled = wake_signals(read_point(folder / "wake_pulse_settled.txt", ["v(ical)", *OUTPUTS, "i(viln)"]))
    worst = {}
    for tag, width in PULSE_WIDTHS.items():
        time, record = read_wrdata(folder / f"wake_pulse_{tag}.txt", WAKE_NAMES)
        if record["v(pd)"][0] > vdd / 2:
            raise MeasureError(f"wake_pulse_{tag}: the transient does not start with PD low")
        sleep = first_crossing(time, record["v(pd)"], vdd / 2)
        wake_up = first_crossing(time, record["v(pd)"], vdd / 2, rising=False, after=sleep)
        if abs(wake_up - sleep - width) > PULSE_SLACK:
            raise MeasureError(f"wake_pulse_{tag}: PD is high for {(wake_up - sleep) * 1e9:.0f} ns, "
                               f"not {width * 1e9:.0f} ns")
        signals = wake_signals(record)
        times = {name: settle_time(time, signals[name], settled[name], WAKE_TOLERANCE, wake_up) for name in signals}
        slowest = max(times, key=times.get)
        show(f"settle_{tag}_us", times[slowest] * 1e6)
        show(f"settle_iout_{tag}_us", max(times[name] for name in times if name.startswith("iout")) * 1e6)
        print(f"slowest output after {tag}: {slowest}")
        worst[tag] = times[slowest]
    show("settle_us", max(worst.values()) * 1e6)


CODES = 64


def dac(folder, vdd):
    codes, record = read_wrdata(folder / "dac.txt", ["it_ua"])
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError(f"the sweep holds codes {codes[0]:g} to {codes[-1]:g} in {len(codes)} steps, not 0 to 63")
    levels = record["it_ua"]
    worst, step = worst_signed(step_errors_lsb(levels))
    show("step_error_lsb", worst)
    show("step_error_code", step)
    show("window", levels[-1] / levels[0])
    show("it_code0_ua", levels[0])
    show("it_midscale_ua", levels[CODES // 2])
    show("it_code63_ua", levels[-1])


BENCHES = {"calibrate": calibrate, "recalibrate": recalibrate, "dac": dac, "powerdown": powerdown, "mirror": mirror, "supply": supply, "wake": wake,
           "wake_short": wake_short, "wake_pulse": wake_pulse}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        BENCHES[argv[1]](folder, vdd)
    except (KeyError, ValueError, MeasureError) as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
