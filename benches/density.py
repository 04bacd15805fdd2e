#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# density.py  noise-optimum current density of the unit finger
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model as model_bench
from measure import MeasureError, deck_params

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

FREQUENCY_HZ   = 2.4e9
LENGTH_UM      = 0.15
FINGER_WIDTH   = deck_params(Path(__file__).with_name("lna.sp"), ["wf"])["wf"]   # um, from the bench LNA
DRAIN_VOLTAGE  = 0.5           # V, the bench LNA input device's VDS at tt
DENSITY_LOW    = 10.0          # uA/um
DENSITY_HIGH   = 300.0         # uA/um
DENSITY_POINTS = 13
GATE_SWEEP     = (0.2, 1.98, 0.002)   # V: start, stop, step

# Source admittances in units of omega*Cgg, lossless reactance and resistor
SOURCE_CONDUCTANCES = (0.15, 0.4, 1.0)
SOURCE_SUSCEPTANCES = (-0.25, -0.75, -1.25, -1.75)

BOLTZMANN       = 1.380649e-23
KELVIN_OFFSET   = 273.15
REFERENCE_TEMP  = 290.0
BLOCK_CAP       = 1e-6         # F, series DC block, counted in the source
FEED_INDUCTANCE = 1.0          # H, gate bias feed, open at 2.4 GHz
CHECK_RESISTOR  = 10e3         # ohm, gate resistor of the sanity run

DEVICE = "@m.xm1.msky130_fd_pr__nfet_01v8"

# Replica and gate poly
REPLICA_FINGER_UA = 60.0       # uA, I_REP = 120 uA into the replica's two fingers
POLY_SHEET_OHM    = 48.2       # ohm/sq, rp1 of the SKY130 ngspice typical R and C corner
POLY_CONTACT_OHM  = 145.28     # ohm, rcp1 (licon on poly) of the same corner
GATE_HEADS        = 1          # poly contact heads of a finger, one at one end
HEAD_CONTACTS     = 1          # licon in each head

# The card's own gate resistance is off (rgatemod = 0, and its rshg of
# 0.1 ohm/sq would give under 1 ohm), so the finger gets a plain series
# resistor, whose 4kTR noise .noise includes. A copy of the card with
# rgatemod = 1 and rshg = 48.2 gave the same noise as this resistor without
# R_c. The Magic extraction rules of the kit agree on 48.2 ohm/sq and give
# 152 ohm for a poly contact. The poly neck between the diffusion edge and the
# head is not counted.

# Induced gate noise is left out. The card says version = 4.5, so ngspice runs
# it in its BSIM4 4.5 code, whose thermal noise modes (tnoimod 0 and 1) have no
# induced gate noise, and acnqsmod or trnqsmod change the admittances only. No
# textbook term is added, because .noise cannot correlate a new source with
# the device's own drain noise, and the long-channel constants (delta = 4/3,
# c = 0.395j) do not hold at L = 0.15 um.
INDUCED_GATE_NOTE = ("note: no induced gate noise in J_opt or NFmin, because "
                     "nfet_01v8 runs in ngspice's BSIM4 4.5 code, which has none")

# LNA current spread, gate-line chains with the kit's mismatch
CHAIN_INSTANCES   = 40
REPLICA_FEED_UA   = 2 * REPLICA_FINGER_UA   # uA, ideal I_REP
OTA_BIAS_UA       = 5.0        # uA, ideal IBOTA, I_R / 4 at tt
SPREAD_SIGMAS     = 3.0
DENSITY_TOLERANCE = 5e-3       # relative, simulated against asked density

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


# ----------------------------------------------------------------------------
# Gate resistance
# ----------------------------------------------------------------------------

def gate_resistance(width, length, sheet, contact, heads=GATE_HEADS,
                    contacts=HEAD_CONTACTS):
    """Series gate resistance of one finger, distributed poly and contacts.

    A finger fed from one head sees R_sh W / (3 L) + R_c, and one fed from a
    head at each end sees R_sh W / (12 L) + R_c / 2.
    """
    try:
        width, length, sheet, contact = (float(value) for value in
                                         (width, length, sheet, contact))
    except (TypeError, ValueError):
        raise ValueError("gate resistance needs numbers for W, L, R_sh and R_c") from None
    if not all(math.isfinite(value) for value in (width, length, sheet, contact)):
        raise ValueError("non-finite gate resistance parameter")
    if width <= 0 or length <= 0 or sheet <= 0 or contact < 0:
        raise ValueError("W, L and R_sh must be positive and R_c not negative")
    if heads not in (1, 2):
        raise ValueError(f"a finger has one or two contact heads, not {heads!r}")
    if not isinstance(contacts, int) or isinstance(contacts, bool) or contacts < 1:
        raise ValueError(f"a head holds at least one contact, not {contacts!r}")
    distributed = sheet * width / (3 * length) / heads ** 2
    return distributed + contact / contacts / heads


def finger_gate_resistance(width):
    return gate_resistance(width, LENGTH_UM, POLY_SHEET_OHM, POLY_CONTACT_OHM)


def self_consistent_width(widths, densities, current):
    """Finger width at which current / W equals J_opt(W).

    J_opt is interpolated linearly in log W and log J between the widths
    given, and exactly one crossing must lie between them.
    """
    widths = np.asarray(widths, dtype=float)
    densities = np.asarray(densities, dtype=float)
    current = float(current)
    if widths.shape != densities.shape or widths.ndim != 1 or widths.size < 2:
        raise ValueError("need at least two widths with one J_opt each")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(densities))
            and math.isfinite(current)):
        raise ValueError("non-finite width, density or current")
    if np.any(widths <= 0) or np.any(densities <= 0) or current <= 0:
        raise ValueError("widths, densities and current must be positive")
    order = np.argsort(widths)
    widths = widths[order]
    densities = densities[order]
    if np.any(np.diff(widths) == 0):
        raise ValueError("repeated width")

    log_width = np.log(widths)
    excess = np.log(densities * widths / current)
    roots = [float(width) for width, value in zip(widths, excess) if value == 0]
    for i in range(widths.size - 1):
        if excess[i] * excess[i + 1] < 0:
            fraction = excess[i] / (excess[i] - excess[i + 1])
            roots.append(math.exp(log_width[i] + fraction * (log_width[i + 1] - log_width[i])))
    if len(roots) != 1:
        raise ValueError(f"{len(roots)} crossings of current / W and J_opt, need one")
    return roots[0]


# ----------------------------------------------------------------------------
# Noise parameter fit
# ----------------------------------------------------------------------------

def fit_noise_parameters(admittances, factors):
    """Least-squares four noise parameters from F at known source admittances.

    F Gs = Rn |Yopt|^2 + (Fmin - 2 Rn Gopt) Gs + Rn |Ys|^2 - 2 Rn Bopt Bs,
    which is linear in its four coefficients.  Returns (fmin, rn, yopt) with
    F linear, Rn in ohm and Yopt in siemens.
    """
    admittances = np.asarray(admittances, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if admittances.shape != factors.shape or admittances.ndim != 1:
        raise ValueError("admittances and noise factors must be equal 1-D arrays")
    if admittances.size < 4:
        raise ValueError("at least four source admittances are needed")
    if not (np.all(np.isfinite(admittances)) and np.all(np.isfinite(factors))):
        raise ValueError("non-finite source admittance or noise factor")
    conductance = admittances.real
    susceptance = admittances.imag
    if np.any(conductance <= 0):
        raise ValueError("every source must have a positive conductance")

    # Columns are scaled to unit norm to keep the system well conditioned
    columns = np.column_stack([
        np.ones_like(conductance),
        conductance,
        np.abs(admittances) ** 2,
        susceptance,
    ])
    scale = np.linalg.norm(columns, axis=0)
    if np.any(scale == 0):
        raise ValueError("source admittances do not determine all four parameters")
    solution, _, rank, _ = np.linalg.lstsq(columns / scale, factors * conductance,
                                           rcond=None)
    if rank < 4:
        raise ValueError("source admittances do not determine all four parameters")
    a, b, c, d = solution / scale

    rn = c
    if rn <= 0:
        raise ValueError("fit gave a non-positive noise resistance")
    bopt = -d / (2 * rn)
    gopt_squared = a / rn - bopt ** 2
    if gopt_squared <= 0:
        raise ValueError("fit gave no real optimum source conductance")
    gopt = math.sqrt(gopt_squared)
    fmin = b + 2 * rn * gopt
    return fmin, rn, complex(gopt, bopt)


def noise_factor(admittance, fmin, rn, yopt):
    return fmin + rn / admittance.real * abs(admittance - yopt) ** 2


def factor_from_input_noise(input_noise, resistance, temperature):
    """Noise factor at the 290 K reference from the input-referred noise.

    ngspice gives the source resistor the circuit temperature, so the device's
    excess noise is rescaled to a 290 K source.
    """
    excess = input_noise ** 2 - 4 * BOLTZMANN * temperature * resistance
    return 1 + excess / (4 * BOLTZMANN * REFERENCE_TEMP * resistance)


# ----------------------------------------------------------------------------
# Minimum finder
# ----------------------------------------------------------------------------

def find_minimum(densities, values):
    """Density and value of the minimum, from a parabola in log J.

    The parabola goes through the lowest point and its two neighbours.  A
    minimum at either end of the sweep is not bracketed and raises.
    """
    densities = np.asarray(densities, dtype=float)
    values = np.asarray(values, dtype=float)
    if densities.shape != values.shape or densities.ndim != 1 or densities.size < 3:
        raise ValueError("need at least three density points with one value each")
    if not (np.all(np.isfinite(densities)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite density or value")
    if np.any(densities <= 0):
        raise ValueError("densities must be positive")
    order = np.argsort(densities)
    densities = densities[order]
    values = values[order]
    if np.any(np.diff(densities) == 0):
        raise ValueError("repeated density point")

    lowest = int(np.argmin(values))
    if lowest == 0 or lowest == densities.size - 1:
        raise ValueError("minimum at the end of the sweep, not bracketed")
    x = np.log(densities[lowest - 1:lowest + 2])
    y = values[lowest - 1:lowest + 2]
    curvature, slope, offset = np.polyfit(x, y, 2)
    if curvature <= 0:
        raise ValueError("no minimum between the three lowest points")
    x_min = -slope / (2 * curvature)
    return math.exp(x_min), offset - slope ** 2 / (4 * curvature)


# ----------------------------------------------------------------------------
# LNA current spread and its noise cost
# ----------------------------------------------------------------------------

def relative_sigma(currents):
    """Sample sigma over the mean of the LNA currents."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise ValueError("need at least two LNA currents")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("every LNA current must be positive and finite")
    return float(np.std(currents, ddof=1) / np.mean(currents))


def scaled_densities(j_opt, sigma, sigmas=SPREAD_SIGMAS):
    """J_opt scaled by (1 - n sigma) and (1 + n sigma)."""
    j_opt, sigma = float(j_opt), float(sigma)
    if not (math.isfinite(j_opt) and math.isfinite(sigma)) or j_opt <= 0:
        raise ValueError("J_opt must be positive and sigma finite")
    if not 0 < sigmas * sigma < 1:
        raise ValueError(f"{sigmas:g} sigma of {sigma:.3g} leaves no density below J_opt")
    return j_opt * (1 - sigmas * sigma), j_opt * (1 + sigmas * sigma)


def noise_cost(nfmin_opt, nfmin_low, nfmin_high):
    """The larger NFmin rise over J_opt of the two scaled densities, in dB.

    A density that beats J_opt means that J_opt is not the minimum, so it
    raises instead of reporting a smaller cost.
    """
    values = [float(value) for value in (nfmin_opt, nfmin_low, nfmin_high)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("non-finite NFmin")
    rises = [values[1] - values[0], values[2] - values[0]]
    if min(rises) < 0:
        raise ValueError(f"NFmin falls by {-min(rises):.3g} dB away from J_opt")
    return max(rises)


def chain(index):
    """Ideal I_REP and OTA bias, the OTA with its replica, the bench LNA on VG."""
    k = index
    return f"""\
IR{k}   vdda   rep{k} {REPLICA_FEED_UA * 1e-6:.6e}
IB{k}   ibo{k} 0      {OTA_BIAS_UA * 1e-6:.6e}
XOTA{k} vdda 0 pd ibo{k} rep{k} rep{k} vds{k} vg{k} seabias_ota
VL{k}   vddl   ls{k}  0
XLNA{k} vg{k} vds{k} ls{k} 0 bench_lna
"""


def spread_deck(header, netlist, vdd, count):
    body = [f"VDDA vdda 0 {vdd:g}", f"VDDL vddl 0 {vdd:g}", "VPD  pd   0 0"]
    body += [chain(k) for k in range(count)]
    names = [f"lna_{k}" for k in range(count)]
    control = [model_bench.OP_SOLVER, "op", *(f"let lna_{k} = i(vl{k})" for k in range(count)),
               *(f"print {name}" for name in names)]
    text = model_bench.deck("density: LNA current spread", header, netlist, "\n".join(body),
                            "\n".join(control))
    return text, names


def lna_spread(workdir, vdd, header, netlist):
    """Sigma of the LNA current over gate-line chains, each with its own mismatch."""
    mismatch = workdir / "mismatch_header.spice"
    mismatch.write_text(model_bench.mismatch_header(header))
    text, names = spread_deck(mismatch, netlist, vdd, CHAIN_INSTANCES)
    deck = workdir / "density_spread.sp"
    deck.write_text(text)
    values = read_values(run_ngspice(deck, workdir), names)
    return relative_sigma([values[name] for name in names])


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def read_values(text, names):
    """Values printed by ngspice as 'name = number', for every name asked."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(" + NUMBER + r")\s*$",
                             text, re.MULTILINE | re.IGNORECASE):
        found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise ValueError(f"ngspice printed no value for {name}")
        value = float(found[name.lower()])
        if not math.isfinite(value):
            raise ValueError(f"ngspice printed a non-finite value for {name}")
        values[name] = value
    return values


def read_table(text, columns):
    """Rows of a wrdata file, each holding exactly the expected columns."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"wrdata line with {len(fields)} fields: {line!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError("empty wrdata file")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError("non-finite value in wrdata file")
    return table


def run_ngspice(deck, workdir):
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {result.returncode})")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise RuntimeError(f"ngspice reported an error on {deck.name}: {line}")
    return output


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def finger(width, gate="g"):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"XM1 d {gate} 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l={LENGTH_UM:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def gate_elements(resistance):
    """Nothing for a bare gate, or the series gate resistor."""
    if resistance is None:
        return []
    if not (math.isfinite(resistance) and resistance > 0):
        raise ValueError(f"gate resistance {resistance!r} must be positive")
    return [f"RG g gi {resistance:.6e}"]


def sweep_deck(header, width):
    start, stop, step = GATE_SWEEP
    return f"""density gate sweep of the unit finger
.include {header}

{finger(width)}
VD d 0 {DRAIN_VOLTAGE}
VG g 0 0.8

.save VD#branch {DEVICE}[cgg]

.control
set num_threads=1
dc VG {start} {stop} {step}
let drain = -VD#branch
let cgg = {DEVICE}[cgg]
wrdata sweep.txt drain cgg
.endc
.end
"""


def source_elements(admittance):
    """Series R and L (with the DC block counted) for a source admittance."""
    impedance = 1 / admittance
    omega = 2 * math.pi * FREQUENCY_HZ
    inductance = (impedance.imag + 1 / (omega * BLOCK_CAP)) / omega
    if inductance <= 0:
        raise ValueError("source admittance needs a capacitive source")
    return impedance.real, inductance


def fixture():
    """Drain sense, bias tee and source around the device under test."""
    return [
        f"VD dd 0 {DRAIN_VOLTAGE}",
        "VM dd d 0",
        "HOUT out 0 VM 1000",
        "",
        "* bias tee and source",
        "VG bias 0 0.8",
        f"LB bias g {FEED_INDUCTANCE:g}",
        "VS src 0 dc 0 ac 1",
        "RS src a 1k",
        "LS a b 1u",
        f"CS b g {BLOCK_CAP:g}",
        "",
        ".control",
        "set num_threads=1",
    ]


def source_runs(sources, prefix):
    """One .noise run at 2.4 GHz for each source impedance."""
    lines = []
    for index, (resistance, inductance) in enumerate(sources):
        lines += [
            f"alter RS = {resistance:.6e}",
            f"alter LS = {inductance:.6e}",
            f"noise v(out) VS lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let {prefix}{index} = inoise_spectrum",
            f"print {prefix}{index}",
            "destroy all",
        ]
    return lines


def noise_deck(header, width, biases, sources, resistance=None):
    """One op and a .noise run for each source, at every gate bias.

    The drain current is read through a CCVS, so the output is the noiseless
    short-circuit drain current and F is independent of the load.
    """
    node = "g" if resistance is None else "gi"
    lines = ["density noise parameters of the unit finger", f".include {header}", "",
             *gate_elements(resistance), finger(width, node), *fixture()]
    for point, gate in enumerate(biases):
        lines += [
            f"alter VG dc = {gate:.6f}",
            "op",
            f"let drain_{point} = {DEVICE}[id]",
            f"print drain_{point}",
        ]
        lines += source_runs(sources[point], f"noise_{point}_")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sanity_deck(header, gm, cgg, sources, resistance=None):
    """The bench with a noiseless VCCS and capacitor in place of the finger."""
    node = "g" if resistance is None else "gi"
    lines = ["density sanity with a noiseless device", f".include {header}", "",
             *gate_elements(resistance),
             f"GM d 0 {node} 0 {gm:.6e}", f"CG {node} 0 {cgg:.6e}", *fixture()]
    lines += source_runs(sources, "noise_")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def source_admittances(cgg):
    omega_c = 2 * math.pi * FREQUENCY_HZ * cgg
    return [omega_c * complex(g, b)
            for g in SOURCE_CONDUCTANCES for b in SOURCE_SUSCEPTANCES]


def gate_sweep(header, workdir, width, tag):
    """Drain current and gate capacitance of the finger against its gate voltage."""
    sweep = workdir / f"density_sweep_{tag}.sp"
    sweep.write_text(sweep_deck(header, width))
    table_file = workdir / "sweep.txt"
    if table_file.exists():
        table_file.unlink()
    run_ngspice(sweep, workdir)
    if not table_file.exists():
        raise RuntimeError("the gate sweep wrote no table")
    table = read_table(table_file.read_text(), 4)
    table_file.rename(workdir / f"sweep_{tag}.txt")
    gate, drain, cgg = table[:, 0], table[:, 1], table[:, 3]
    if np.any(np.diff(drain) <= 0):
        raise RuntimeError("drain current does not rise with the gate voltage")
    return gate, drain, cgg


def biases_at(sweep, width, targets):
    """Gate biases and source elements at the densities asked, from the gate sweep."""
    gate, drain, cgg = sweep
    density = drain / width * 1e6
    targets = np.asarray(targets, dtype=float)
    if np.max(targets) > density[-1] or np.min(targets) < density[0]:
        raise RuntimeError("gate sweep does not span the density range")
    log_density = np.log(density)
    biases = np.interp(np.log(targets), log_density, gate)
    capacitances = np.interp(np.log(targets), log_density, cgg)
    admittances = [source_admittances(c) for c in capacitances]
    sources = [[source_elements(y) for y in row] for row in admittances]
    return biases, admittances, sources, sweep


def bias_points(header, workdir, width, tag):
    """Gate biases and source elements of every density point, from a DC sweep."""
    targets = np.geomspace(DENSITY_LOW, DENSITY_HIGH, DENSITY_POINTS)
    return biases_at(gate_sweep(header, workdir, width, tag), width, targets)


def noise_points(header, workdir, width, temperature, tag, bias, resistance=None):
    """Four noise parameters at every density point, with or without R_g."""
    biases, admittances, sources, _ = bias
    noise = workdir / f"density_noise_{tag}.sp"
    noise.write_text(noise_deck(header, width, biases, sources, resistance))
    output = run_ngspice(noise, workdir)
    names = [f"drain_{p}" for p in range(len(biases))]
    names += [f"noise_{p}_{s}" for p in range(len(biases)) for s in range(len(sources[p]))]
    values = read_values(output, names)

    points = []
    for p, row in enumerate(admittances):
        factors = [factor_from_input_noise(values[f"noise_{p}_{s}"], sources[p][s][0],
                                           temperature)
                   for s in range(len(row))]
        fmin, rn, yopt = fit_noise_parameters(row, factors)
        residual = max(abs(noise_factor(y, fmin, rn, yopt) / f - 1)
                       for y, f in zip(row, factors))
        points.append({
            "density": values[f"drain_{p}"] / width * 1e6,
            "gate": biases[p],
            "nfmin_db": 10 * math.log10(fmin),
            "rn": rn,
            "yopt": yopt,
            "residual": residual,
        })
    return points


def characterise(header, workdir, width, temperature, tag, resistance):
    """Noise parameters over density with the gate resistor and without it."""
    bias = bias_points(header, workdir, width, tag)
    with_gate = noise_points(header, workdir, width, temperature, f"{tag}_rg", bias,
                             resistance)
    drain_only = noise_points(header, workdir, width, temperature, f"{tag}_bare", bias)
    return with_gate, drain_only, bias[3]


def optimum(points):
    """J_opt, NFmin there, and the worst fit residual of a density sweep."""
    residual = max(p["residual"] for p in points)
    if residual > 1e-3:
        raise RuntimeError(f"noise parameters fit F only to {residual:.3g}")
    j_opt, nfmin = find_minimum([p["density"] for p in points],
                                [p["nfmin_db"] for p in points])
    return j_opt, nfmin, residual


def sanity(header, workdir, sweep, temperature):
    """Errors of a noiseless device, bare and behind a gate resistor.

    Bare, F must be 1 at every source. Behind R, F - 1 must be
    R T / (R_s 290 K), which checks that the resistor makes 4kTR. R is far
    above R_g so that F - 1 stands clear of the printed resolution.
    """
    gate, drain, cgg = sweep
    middle = len(gate) // 2
    gm = (drain[middle + 1] - drain[middle - 1]) / (gate[middle + 1] - gate[middle - 1])
    admittances = source_admittances(cgg[middle])
    sources = [source_elements(y) for y in admittances]
    names = [f"noise_{s}" for s in range(len(sources))]

    errors = []
    for tag, series in (("bare", None), ("rg", CHECK_RESISTOR)):
        deck = workdir / f"density_sanity_{tag}.sp"
        deck.write_text(sanity_deck(header, gm, cgg[middle], sources, series))
        values = read_values(run_ngspice(deck, workdir), names)
        factors = [factor_from_input_noise(values[name], source[0], temperature)
                   for name, source in zip(names, sources)]
        if series is None:
            errors.append(max(abs(f - 1) for f in factors))
        else:
            expected = [series * temperature / (source[0] * REFERENCE_TEMP)
                        for source in sources]
            errors.append(max(abs((f - 1) / e - 1) for f, e in zip(factors, expected)))
    return errors


def points_csv(with_gate, drain_only):
    """NFmin over the density sweep, with R_g and with drain noise only."""
    if len(with_gate) != len(drain_only) or not with_gate:
        raise ValueError("the two density sweeps differ in length")
    rows = ["density_ua_per_um,nfmin_db,nfmin_drain_only_db"]
    for gated, bare in zip(with_gate, drain_only):
        if not math.isclose(gated["density"], bare["density"], rel_tol=1e-3):
            raise ValueError(f"density {gated['density']:.4g} uA/um with R_g against "
                             f"{bare['density']:.4g} uA/um without")
        rows.append(f"{gated['density']:.6g},{gated['nfmin_db']:.5f},{bare['nfmin_db']:.5f}")
    return "\n".join(rows) + "\n"


def report(title, points):
    print(title)
    print(f"{'J uA/um':>9} {'VGS V':>7} {'NFmin dB':>9} {'Rn ohm':>9} "
          f"{'Gopt uS':>9} {'Bopt uS':>9}")
    for point in points:
        print(f"{point['density']:9.1f} {point['gate']:7.3f} {point['nfmin_db']:9.4f} "
              f"{point['rn']:9.0f} {point['yopt'].real * 1e6:9.3f} "
              f"{point['yopt'].imag * 1e6:9.3f}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compare_widths(header, workdir, widths, temperature):
    """J_opt at each width, and the width that the replica current fits."""
    rows = []
    for width in widths:
        resistance = finger_gate_resistance(width)
        with_gate, drain_only, _ = characterise(header, workdir, width, temperature,
                                                f"w{width:g}", resistance)
        j_opt, nfmin, _ = optimum(with_gate)
        j_bare, nfmin_bare, _ = optimum(drain_only)
        rows.append((width, resistance, j_opt, nfmin, j_bare, nfmin_bare))

    print(f"{'W_f um':>7} {'R_g ohm':>8} {'J_opt':>7} {'NFmin dB':>9} "
          f"{'J_opt bare':>11} {'NFmin bare':>11} {'I/W_f':>7}")
    for width, resistance, j_opt, nfmin, j_bare, nfmin_bare in rows:
        print(f"{width:7.3f} {resistance:8.1f} {j_opt:7.1f} {nfmin:9.4f} "
              f"{j_bare:11.1f} {nfmin_bare:11.4f} {REPLICA_FINGER_UA / width:7.1f}")

    width = self_consistent_width([r[0] for r in rows], [r[2] for r in rows],
                                  REPLICA_FINGER_UA)
    print(f"w_f_self_consistent_um = {width:.3f}")

    # The drain-only width is for comparison, so a range that misses it only says so
    try:
        width_bare = self_consistent_width([r[0] for r in rows], [r[4] for r in rows],
                                           REPLICA_FINGER_UA)
    except ValueError as failure:
        print(f"note: no drain-only width, {failure}")
    else:
        print(f"w_f_self_consistent_drain_only_um = {width_bare:.3f}")


def scaled_points(header, workdir, temperature, sweep, resistance, densities):
    """NFmin simulated at each density asked, checked against the density reached."""
    bias = biases_at(sweep, FINGER_WIDTH, densities)
    points = noise_points(header, workdir, FINGER_WIDTH, temperature, "scaled", bias, resistance)
    for point, target in zip(points, densities):
        if point["residual"] > 1e-3:
            raise RuntimeError(f"noise parameters fit F only to {point['residual']:.3g}")
        if abs(point["density"] / target - 1) > DENSITY_TOLERANCE:
            raise RuntimeError(f"density {point['density']:.4g} uA/um against {target:.4g} uA/um asked")
    return [point["nfmin_db"] for point in points]


def unit_finger(header, workdir, temperature, vdd, netlist):
    resistance = finger_gate_resistance(FINGER_WIDTH)
    with_gate, drain_only, sweep = characterise(header, workdir, FINGER_WIDTH,
                                                temperature, "unit", resistance)
    report(f"with R_g = {resistance:.1f} ohm", with_gate)
    report("drain noise only", drain_only)
    (workdir / "density_points.csv").write_text(points_csv(with_gate, drain_only))

    error, resistor_error = sanity(header, workdir, sweep, temperature)
    if error > 1e-3:
        raise RuntimeError(f"noiseless device gave F - 1 = {error:.3g}")
    if resistor_error > 1e-3:
        raise RuntimeError(f"gate resistor noise is off 4kTR by {resistor_error:.3g}")
    j_opt, nfmin, residual = optimum(with_gate)
    j_bare, nfmin_bare, residual_bare = optimum(drain_only)
    nearest = min(with_gate, key=lambda p: abs(math.log(p["density"] / j_opt)))

    print(INDUCED_GATE_NOTE)
    print(f"w_f_um = {FINGER_WIDTH:g}")
    print(f"gate_resistance_ohm = {resistance:.2f}")
    print(f"j_opt_ua_per_um = {j_opt:.2f}")
    print(f"nfmin_db = {nfmin:.4f}")
    print(f"j_opt_drain_only_ua_per_um = {j_bare:.2f}")
    print(f"nfmin_drain_only_db = {nfmin_bare:.4f}")
    print(f"rn_ohm = {nearest['rn']:.1f}")
    print(f"gopt_ms = {nearest['yopt'].real * 1e3:.5f}")
    print(f"bopt_ms = {nearest['yopt'].imag * 1e3:.5f}")

    sigma = lna_spread(workdir, vdd, header, netlist)
    low, high = scaled_densities(j_opt, sigma)
    nfmin_low, nfmin_opt, nfmin_high = scaled_points(header, workdir, temperature, sweep,
                                                     resistance, [low, j_opt, high])
    print(f"lna_sigma_pct = {sigma * 100:.3f}")
    print(f"j_low_ua_per_um = {low:.2f}")
    print(f"j_high_ua_per_um = {high:.2f}")
    print(f"nfmin_j_opt_db = {nfmin_opt:.5f}")
    print(f"nfmin_low_db = {nfmin_low:.5f}")
    print(f"nfmin_high_db = {nfmin_high:.5f}")
    print(f"noise_cost_db = {noise_cost(nfmin_opt, nfmin_low, nfmin_high):.5f}")
    print(f"sanity_error = {error:.2e}")
    print(f"gate_resistor_error = {resistor_error:.2e}")
    print(f"fit_residual = {max(residual, residual_bare):.2e}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--widths", type=float, nargs="+",
                        help="finger widths in um to compare, and the width that "
                             "the replica current fits")
    arguments = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    celsius = os.environ.get("SIGNOFF_TEMP")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and workdir and celsius and vdd):
        sys.exit("density: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP "
                 "and SIGNOFF_VDD must be set")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = str(Path(header).resolve())
    temperature = float(celsius) + KELVIN_OFFSET

    # ngspice reads the compatibility mode from the working folder
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\n")

    try:
        if arguments.widths:
            compare_widths(header, workdir, arguments.widths, temperature)
        else:
            unit_finger(header, workdir, temperature, float(vdd), str(Path(netlist).resolve()))
    except (RuntimeError, ValueError, OSError, MeasureError) as failure:
        print(f"density: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
