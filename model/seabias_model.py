#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# seabias_model.py  trim, mismatch, drift and yield model
# ----------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import dataclass, fields

import numpy as np

BITS = 6
CODES = 1 << BITS
MIDSCALE = CODES >> 1
OUTPUTS = 4
REPLICA_UNITS = 6           # mirror units in I_REP
TOLERANCE_PCT = 4.0         # the specification's window on every trimmed current
LNA_WIDE_PCT = 10.0         # second window, reported for the LNA current only
RESISTOR_TOLERANCE = 1e-3   # the off-chip 25 kohm, 0.1 %


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, each from a block run of the model bench."""

    ir_a: float                 # reference current into the DAC
    gain: float                 # g, midscale gain of the DAC
    base: float                 # B, base units, fitted over the 64 codes
    diode: float                # D, input diode units
    half_weight: float          # HALF in units, 0.5 by design
    ical_ratio: float           # ICAL / I_T
    iout_ratio: float           # IOUTk / I_T, mean of the four
    rep_ratio: float            # I_REP / I_T
    lna_ratio: float            # LNA current / I_REP
    r_cal_ohm: float
    v_ref_v: float
    offset_v: float             # comparator input offset, INP above INN
    offset_sigma_v: float
    unit_sigma: float           # relative sigma of one DAC unit's current
    mirror_sigma: float         # relative sigma of one mirror unit's current
    lna_sigma: float            # relative sigma of the LNA current against I_REP
    ical_target_a: float
    iout_target_a: float
    lna_target_a: float

    @classmethod
    def from_mapping(cls, mapping):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in mapping]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        unknown = sorted(set(mapping) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        values = {}
        for name in names:
            value = mapping[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{name} = {value!r} is no number")
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
            values[name] = float(value)
        positive = ["ir_a", "gain", "base", "diode", "half_weight", "ical_ratio", "iout_ratio", "rep_ratio",
                    "lna_ratio", "r_cal_ohm", "v_ref_v", "ical_target_a", "iout_target_a", "lna_target_a"]
        for name in positive:
            if values[name] <= 0:
                raise ModelError(f"{name} must be positive, not {values[name]:g}")
        for name in ["offset_sigma_v", "unit_sigma", "mirror_sigma", "lna_sigma"]:
            if values[name] < 0:
                raise ModelError(f"{name} must not be negative, not {values[name]:g}")
        return cls(**values)


@dataclass(frozen=True)
class TemperatureSweep:
    """Block figures against temperature, for the drift after calibration."""

    celsius: np.ndarray
    ir_a: np.ndarray
    gain: np.ndarray
    base: np.ndarray
    ical_ratio: np.ndarray

    @classmethod
    def from_mapping(cls, mapping):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in mapping]
        if missing:
            raise ModelError(f"missing temperature columns: {', '.join(missing)}")
        columns = {}
        for name in names:
            try:
                column = np.asarray(mapping[name], dtype=float)
            except (TypeError, ValueError):
                raise ModelError(f"temperature column {name} is not numeric") from None
            if column.ndim != 1 or column.size < 2:
                raise ModelError(f"temperature column {name} needs two or more points")
            if not np.all(np.isfinite(column)):
                raise ModelError(f"temperature column {name} is not finite")
            columns[name] = column
        if len({column.size for column in columns.values()}) != 1:
            raise ModelError("temperature columns differ in length")
        if np.any(np.diff(columns["celsius"]) <= 0):
            raise ModelError("temperatures must rise")
        for name in ["ir_a", "gain", "base", "ical_ratio"]:
            if np.any(columns[name] <= 0):
                raise ModelError(f"temperature column {name} must be positive")
        return cls(**columns)

    def at(self, celsius):
        if not self.celsius[0] <= celsius <= self.celsius[-1]:
            raise ModelError(f"{celsius} C lies outside the sweep")
        return {name: float(np.interp(celsius, self.celsius, getattr(self, name)))
                for name in ["ir_a", "gain", "base", "ical_ratio"]}


# ----------------------------------------------------------------------------
# Trimmed current
# ----------------------------------------------------------------------------

def trimmed_current(ir, gain, base, diode, code, half, half_weight=0.5):
    """I_T = g I_R (B + code + HALF/2) / D."""
    return gain * ir * (base + code + half * half_weight) / diode


def calibration_voltage(p, code, half=0):
    return p.ical_ratio * trimmed_current(p.ir_a, p.gain, p.base, p.diode, code, half, p.half_weight) * p.r_cal_ohm


# ----------------------------------------------------------------------------
# Search as the logic runs it
# ----------------------------------------------------------------------------

def sar_search(comparator_high):
    """Code left by the search, MSB first: a high comparator clears the bit under trial.

    comparator_high(code) returns an array of decisions, one for each draw.
    """
    trial = MIDSCALE
    code = MIDSCALE
    while trial:
        high = np.asarray(comparator_high(code), dtype=bool)
        code = np.where(high, code & ~trial, code)
        trial >>= 1
        code = code | trial
    return code


def saturated(code, check_high):
    """SAT: the final check with HALF on still finds the target outside the range."""
    return ((code == CODES - 1) & ~check_high) | ((code == 0) & check_high)


def calibrated_code(p):
    """The code that the search reaches with no mismatch, at the comparator's own offset."""
    threshold = p.v_ref_v + p.offset_v
    code = sar_search(lambda trial: np.asarray(calibration_voltage(p, trial) > threshold))
    return int(code)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def drift_pct(p, sweep, calibration_celsius=27.0):
    """Trimmed ICAL against temperature, with the code found at the calibration temperature.

    Returns the worst signed drift in percent and the drift at every swept
    temperature.
    """
    at_calibration = sweep.at(calibration_celsius)
    calibrated = Parameters.from_mapping({**p.__dict__, **at_calibration})
    code = calibrated_code(calibrated)
    ical = sweep.ical_ratio * trimmed_current(sweep.ir_a, sweep.gain, sweep.base, p.diode, code, 1, p.half_weight)
    reference = at_calibration["ical_ratio"] * trimmed_current(
        at_calibration["ir_a"], at_calibration["gain"], at_calibration["base"], p.diode, code, 1, p.half_weight)
    drift = (ical / reference - 1) * 100
    return worst_signed(drift), drift


def worst_signed(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


# ----------------------------------------------------------------------------
# Mismatch draws
# ----------------------------------------------------------------------------

def group_errors(rng, count, units, unit_sigma):
    """Relative error of a group of equal units; its sigma falls as the root of the count."""
    return rng.normal(0.0, unit_sigma / math.sqrt(units), count)


def draw(p, count, seed):
    """Trimmed currents of count mismatch draws, each through its own search.

    Returns the codes, SAT, and the errors in percent of ICAL, IOUT1 to IOUT4
    (an array of four rows) and the LNA current.
    """
    if count < 1:
        raise ModelError("the draw count must be positive")
    rng = np.random.default_rng(seed)

    # DAC groups: base, bits 0 to 5, half (two units in series) and the input diode
    base = p.base * (1 + group_errors(rng, count, p.base, p.unit_sigma))
    bits = [(1 << bit) * (1 + group_errors(rng, count, 1 << bit, p.unit_sigma)) for bit in range(BITS)]
    half = p.half_weight * (1 + group_errors(rng, count, 2, p.unit_sigma))
    diode = p.diode * (1 + group_errors(rng, count, p.diode, p.unit_sigma))

    # mirror outputs, comparator and precision resistor
    ical_ratio = p.ical_ratio * (1 + rng.normal(0.0, p.mirror_sigma, count))
    iout_ratio = p.iout_ratio * (1 + rng.normal(0.0, p.mirror_sigma, (OUTPUTS, count)))
    rep_ratio = p.rep_ratio * (1 + group_errors(rng, count, REPLICA_UNITS, p.mirror_sigma))
    lna_ratio = p.lna_ratio * (1 + rng.normal(0.0, p.lna_sigma, count))
    offset = rng.normal(p.offset_v, p.offset_sigma_v, count)
    resistor = p.r_cal_ohm * (1 + rng.uniform(-RESISTOR_TOLERANCE, RESISTOR_TOLERANCE, count))

    def current(code, with_half):
        units = base + sum(((code >> bit) & 1) * bits[bit] for bit in range(BITS)) + with_half * half
        return p.gain * p.ir_a * units / diode

    def comparator_high(code, with_half=0):
        return ical_ratio * current(code, with_half) * resistor > p.v_ref_v + offset

    code = sar_search(comparator_high)
    sat = saturated(code, comparator_high(code, 1))
    trimmed = current(code, 1)
    ical = ical_ratio * trimmed
    iout = iout_ratio * trimmed
    lna = lna_ratio * rep_ratio * trimmed
    return {
        "code": code,
        "sat": sat,
        "ical_pct": (ical / p.ical_target_a - 1) * 100,
        "iout_pct": (iout / p.iout_target_a - 1) * 100,
        "lna_pct": (lna / p.lna_target_a - 1) * 100,
    }


def within(errors_pct, tolerance_pct=TOLERANCE_PCT):
    return np.abs(errors_pct) <= tolerance_pct


def draw_columns(draws):
    """SAT, ICAL, IOUT1 to IOUT4 and the LNA error of a draw set, checked for shape and value."""
    try:
        sat = np.asarray(draws["sat"])
        columns = [np.asarray(draws[name], dtype=float) for name in ["ical_pct", "iout_pct", "lna_pct"]]
    except KeyError as missing:
        raise ModelError(f"the draws hold no {missing.args[0]}") from None
    except (TypeError, ValueError):
        raise ModelError("the draws hold an error that is no number") from None
    ical, iout, lna = columns
    if sat.dtype != bool:
        raise ModelError("SAT of the draws must be true or false")
    count = sat.shape
    if len(count) != 1 or count[0] < 1 or ical.shape != count or lna.shape != count:
        raise ModelError("SAT, ICAL and the LNA current need one value for each draw")
    if iout.shape != (OUTPUTS, count[0]):
        raise ModelError(f"IOUT needs {OUTPUTS} rows of one value for each draw")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ModelError("the draws hold an error that is not finite")
    return sat, ical, iout, lna


def yields_pct(draws):
    """The calibration's yield, and the LNA current's shares within 4 % and 10 %.

    A draw yields when ICAL and IOUT1 to IOUT4 are within the window and SAT
    is low. The LNA current is held to the replica's own mismatch, which the
    trim cannot remove, so it is reported apart.
    """
    sat, ical, iout, lna = draw_columns(draws)
    outputs = within(ical) & np.all(within(iout), axis=0) & ~sat
    return {
        "yield_pct": 100 * float(np.mean(outputs)),
        "lna_yield_4pct": 100 * float(np.mean(within(lna))),
        "lna_yield_10pct": 100 * float(np.mean(within(lna, LNA_WIDE_PCT))),
    }


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def figures(p, sweep, count=100_000, seed=1):
    draws = draw(p, count, seed)
    worst_drift, _ = drift_pct(p, sweep)
    return {
        "model_code": calibrated_code(p),
        "drift_pct": worst_drift,
        **yields_pct(draws),
        "sat_draws_pct": 100 * float(np.mean(draws["sat"])),
        "ical_sigma_pct": float(np.std(draws["ical_pct"])),
        "iout_sigma_pct": float(np.std(draws["iout_pct"])),
        "lna_sigma_pct": float(np.std(draws["lna_pct"])),
    }, draws


def load(path):
    try:
        with open(path) as file:
            data = json.load(file)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(data, dict) or set(data) != {"parameters", "temperature"}:
        raise ModelError(f"{path}: needs exactly the keys parameters and temperature")
    return Parameters.from_mapping(data["parameters"]), TemperatureSweep.from_mapping(data["temperature"])


def main(argv):
    if len(argv) != 2:
        raise ModelError("usage: seabias_model.py PARAMETERS.json")
    parameters, sweep = load(argv[1])
    results, _ = figures(parameters, sweep)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ModelError as error:
        print(f"seabias_model.py: {error}", file=sys.stderr)
        sys.exit(1)
