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

from measure import deck_params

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

DEVICE = "@m.xm1.msky130_fd_pr__nfet_01v8"

# The kit's nfet_01v8 has no gate resistance (rgatemod = 0) and no induced gate
# noise, so NFmin reads near 0.05 dB and its minimum over J is shallow. J_opt
# is still where that minimum lies, and NFmin is a lower bound.

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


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

def finger(width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l={LENGTH_UM:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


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


def noise_deck(header, width, biases, sources):
    """One op and a .noise run for each source, at every gate bias.

    The drain current is read through a CCVS, so the output is the noiseless
    short-circuit drain current and F is independent of the load.
    """
    lines = ["density noise parameters of the unit finger", f".include {header}", "", finger(width), *fixture()]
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


def sanity_deck(header, gm, cgg, sources):
    """The bench with a noiseless VCCS and capacitor in place of the finger."""
    lines = ["density sanity with a noiseless device", f".include {header}", "",
             f"GM d 0 g 0 {gm:.6e}", f"CG g 0 {cgg:.6e}", *fixture()]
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


def characterise(header, workdir, width, temperature, tag):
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
    density = drain / width * 1e6
    if np.any(np.diff(density) <= 0):
        raise RuntimeError("drain current does not rise with the gate voltage")

    targets = np.geomspace(DENSITY_LOW, DENSITY_HIGH, DENSITY_POINTS)
    if targets[-1] > density[-1] or targets[0] < density[0]:
        raise RuntimeError("gate sweep does not span the density range")
    log_density = np.log(density)
    biases = np.interp(np.log(targets), log_density, gate)
    capacitances = np.interp(np.log(targets), log_density, cgg)
    admittances = [source_admittances(c) for c in capacitances]
    sources = [[source_elements(y) for y in row] for row in admittances]

    noise = workdir / f"density_noise_{tag}.sp"
    noise.write_text(noise_deck(header, width, biases, sources))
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
    return points, (gate, drain, cgg)


def sanity(header, workdir, sweep, temperature):
    """F of the bench with a noiseless device must be 1 at every source."""
    gate, drain, cgg = sweep
    middle = len(gate) // 2
    gm = (drain[middle + 1] - drain[middle - 1]) / (gate[middle + 1] - gate[middle - 1])
    admittances = source_admittances(cgg[middle])
    sources = [source_elements(y) for y in admittances]
    deck = workdir / "density_sanity.sp"
    deck.write_text(sanity_deck(header, gm, cgg[middle], sources))
    output = run_ngspice(deck, workdir)
    values = read_values(output, [f"noise_{s}" for s in range(len(sources))])
    factors = [factor_from_input_noise(values[f"noise_{s}"], sources[s][0], temperature)
               for s in range(len(sources))]
    return max(abs(f - 1) for f in factors)


def report(points):
    print(f"{'J uA/um':>9} {'VGS V':>7} {'NFmin dB':>9} {'Rn ohm':>9} "
          f"{'Gopt uS':>9} {'Bopt uS':>9}")
    for point in points:
        print(f"{point['density']:9.1f} {point['gate']:7.3f} {point['nfmin_db']:9.4f} "
              f"{point['rn']:9.0f} {point['yopt'].real * 1e6:9.3f} "
              f"{point['yopt'].imag * 1e6:9.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--widths", type=float, nargs="+",
                        help="finger widths in um to compare, in place of W_f")
    arguments = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    workdir = os.environ.get("SIGNOFF_DIR")
    celsius = os.environ.get("SIGNOFF_TEMP")
    if not (header and workdir and celsius):
        sys.exit("density: SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = str(Path(header).resolve())
    temperature = float(celsius) + KELVIN_OFFSET

    # ngspice reads the compatibility mode from the working folder
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\n")

    try:
        if arguments.widths:
            for width in arguments.widths:
                points, _ = characterise(header, workdir, width, temperature,
                                         f"w{width:g}")
                j_opt, nfmin = find_minimum([p["density"] for p in points],
                                            [p["nfmin_db"] for p in points])
                print(f"w_f {width:g} um: j_opt {j_opt:.1f} uA/um, nfmin {nfmin:.4f} dB")
                report(points)
            return 0

        points, sweep = characterise(header, workdir, FINGER_WIDTH, temperature, "unit")
        report(points)
        error = sanity(header, workdir, sweep, temperature)
        if error > 1e-3:
            raise RuntimeError(f"noiseless device gave F - 1 = {error:.3g}")
        residual = max(p["residual"] for p in points)
        if residual > 1e-3:
            raise RuntimeError(f"noise parameters fit F only to {residual:.3g}")
        densities = [p["density"] for p in points]
        j_opt, nfmin = find_minimum(densities, [p["nfmin_db"] for p in points])
        nearest = min(points, key=lambda p: abs(math.log(p["density"] / j_opt)))
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"density: {failure}", file=sys.stderr)
        return 1

    print(f"w_f_um = {FINGER_WIDTH:g}")
    print(f"j_opt_ua_per_um = {j_opt:.2f}")
    print(f"nfmin_db = {nfmin:.4f}")
    print(f"rn_ohm = {nearest['rn']:.1f}")
    print(f"gopt_ms = {nearest['yopt'].real * 1e3:.5f}")
    print(f"bopt_ms = {nearest['yopt'].imag * 1e3:.5f}")
    print(f"sanity_error = {error:.2e}")
    print(f"fit_residual = {residual:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
