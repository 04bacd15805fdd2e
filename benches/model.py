# ----------------------------------------------------------------------------
# model.py  model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import trim
from measure import MeasureError, read_wrdata
from post import ICAL_TARGET, IOUT_TARGET, LNA_TARGET, RCAL_OHM

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import seabias_model as model  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

DIODE_UNITS = 80            # the DAC's input diode
MIRROR_INSTANCES = 40       # mirror, OTA and LNA chains in the mismatch deck
UNIT_INSTANCES = 64         # DAC units in the mismatch deck
COMPARATOR_INSTANCES = 24
TEMPERATURE_SWEEP = (0, 85, 5)
DRAWS = 100_000
DRAW_SEED = 1
V_REF = 0.5
NOISE_BAND = (1e3, 10e6)    # Hz, integrated output current noise

# Comparator offset by successive approximation on every instance at once
# The nominal search reaches 256 mV either side of zero. The mismatch search
# reaches 16 mV either side of the nominal offset (ten times the largest
# sigma seen, with the half-width pair fault), rounded to a whole mV so that
# both searches end on the same 0.25 mV grid. Each input is set by the
# operating point, so the strobe comes early, and the latch has settled within
# a few ns of the strobe's edge. An earlier strobe moves decisions within
# 0.1 mV of a trip point, because the time steps that lead up to its edge
# differ, so it stays at 20 ns.
OFFSET_STEPS_MV = [128, 64, 32, 16, 8, 4, 2, 1, 0.5, 0.25]
OFFSET_RANGE_MV = sum(OFFSET_STEPS_MV)
SPREAD_STEPS_MV = OFFSET_STEPS_MV[4:]
SPREAD_RANGE_MV = sum(SPREAD_STEPS_MV)
STROBE_AT = 20e-9
STROBE_WIDTH = 40e-9
DECIDE_AT = 50e-9
TRIAL_STOP = 55e-9
TRIAL_STEP = 2e-9

# KLU solves the large operating-point decks faster than the default solver,
# with the same printed values. It breaks .noise, so the noise deck keeps the
# default.
OP_SOLVER = "option klu"

HISTOGRAM_EDGES_PCT = np.arange(-40.0, 40.25, 0.5)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def mismatch_header(header):
    """A copy of the corner's header with the mismatch switch on, for decks of many instances."""
    text = Path(header).read_text()
    text, count = re.subn(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise MeasureError(f"{header}: found {count} mismatch switches set to 0, expected one")
    return text


def deck(title, header, netlist, body, control):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"',
                      f'.include "{ROOT}/benches/lna.sp"', "", body, "", ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Reference, DAC and mirror
# ----------------------------------------------------------------------------

# The trim path in place: the reference feeds the DAC, the DAC sinks the
# mirror's input, and ICAL goes into the precision resistor. Ammeters sit on
# I_R, I_T, ICAL and the reference's bias outputs.
TRIM_PATH_BODY = """\
VDDA vdda 0 {vdd}
VPD  pd   0 0

XREF vdda 0 pd ir ibota ibcmp ibmir x x seabias_ref
VAR  ir    ird   0
VAM  ibmd  ibmir 0
VAO  ibl   ibota 0
VAC  icl   ibcmp 0
XLO  ibl ibl vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCL  vdda icl bench_comparator_load

VCODE code 0 0
.func bit(k) {vdd * (floor(v(code) / 2**k + 0.01) - 2 * floor(v(code) / 2**(k + 1) + 0.01))}
BB0 vb0 0 v = bit(0)
BB1 vb1 0 v = bit(1)
BB2 vb2 0 v = bit(2)
BB3 vb3 0 v = bit(3)
BB4 vb4 0 v = bit(4)
BB5 vb5 0 v = bit(5)
RB0 vb0 b0 1k
RB1 vb1 b1 1k
RB2 vb2 b2 1k
RB3 vb3 b3 1k
RB4 vb4 b4 1k
RB5 vb5 b5 1k
VBH vbh 0 0
RBH vbh half 1k

XDAC vdda 0 pd ird it b0 b1 b2 b3 b4 b5 half seabias_dac
VAT  itm it 0
XMIR vdda 0 pd itm ird ibmd ical irep io1 io2 io3 io4 vdda seabias_mirror
VCL  ical rc 0
RCAL rc   0 {rcal}
VREP irep 0 0.5
XL1  io1 0 bench_load
XL2  io2 0 bench_load
XL3  io3 0 bench_load
XL4  io4 0 bench_load
"""

TRIM_PATH_NAMES = ["i(var)", "i(vat)", "i(vcl)"]
FIT_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
HALF_CODES = [0, 32, 63]


def trim_path_control(vdd):
    """Operating points at a few codes, with HALF off and on, then the currents against temperature.

    A DC sweep of the code steps every bit at once and takes a minute, so the
    line is fitted through separate operating points.
    """
    lines = [OP_SOLVER]
    for half, codes in [(0, FIT_CODES), (1, HALF_CODES)]:
        lines += [f"alter vbh dc = {half * vdd:g}"]
        for code in codes:
            name = f"c{code}_h{half}"
            lines += [f"alter vcode dc = {code}", "op", f"let it_{name} = i(vat)", f"let ir_{name} = i(var)",
                      f"let ical_{name} = i(vcl)", f"print it_{name} ir_{name} ical_{name}"]
            if half == 0 and code == model.MIDSCALE:
                lines += ["let ibota = i(vao)", "let ibmir = i(vam)", "let ibcmp = i(vac)", "print ibota ibmir ibcmp"]
    start, stop, step = TEMPERATURE_SWEEP
    lines += ["alter vbh dc = 0"]
    for code in [0, model.CODES - 1]:
        lines += [f"alter vcode dc = {code}", f"dc temp {start} {stop} {step}",
                  f"wrdata temp_code{code}.txt {' '.join(TRIM_PATH_NAMES)}"]
    return "\n".join(lines)


def line_fit(codes, currents):
    """Least-squares I_T = lsb (B + code); returns lsb, B and the worst residual in LSB."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    slope, intercept = np.polyfit(codes, currents, 1)
    if slope <= 0:
        raise MeasureError("the DAC current does not rise with the code")
    residual = (currents - (intercept + slope * codes)) / slope
    return slope, intercept / slope, float(np.max(np.abs(residual)))


def trim_path_block(folder, vdd, header, netlist):
    body = TRIM_PATH_BODY.replace("{rcal}", f"{RCAL_OHM:g}")
    text = deck("model: reference, DAC and mirror", header, netlist, body, trim_path_control(vdd))
    output = trim.simulate(folder, "model_trim_path", text)
    names = [f"{kind}_c{code}_h{half}" for half, codes in [(0, FIT_CODES), (1, HALF_CODES)]
             for code in codes for kind in ["it", "ir", "ical"]]
    values = trim.read_log(output, names + ["ibota", "ibmir", "ibcmp"])
    if min(values["ibota"], values["ibmir"], values["ibcmp"]) <= 0:
        raise MeasureError("a bias output of the reference does not sink current")
    ir = float(np.mean([values[f"ir_c{code}_h0"] for code in FIT_CODES]))
    lsb, base, residual = line_fit(FIT_CODES, [values[f"it_c{code}_h0"] for code in FIT_CODES])
    half_weight = float(np.mean([values[f"it_c{code}_h1"] - values[f"it_c{code}_h0"] for code in HALF_CODES])) / lsb
    ical_ratio = float(np.mean([values[f"ical_c{code}_h0"] / values[f"it_c{code}_h0"] for code in FIT_CODES]))

    last = model.CODES - 1
    celsius, low = read_wrdata(folder / "temp_code0.txt", TRIM_PATH_NAMES)
    celsius_top, top = read_wrdata(folder / f"temp_code{last}.txt", TRIM_PATH_NAMES)
    if not np.array_equal(celsius, celsius_top):
        raise MeasureError("the two temperature sweeps differ")
    lsb_t = (top["i(vat)"] - low["i(vat)"]) / last
    ir_t = low["i(var)"]
    return {
        "ir_a": ir,
        "gain": lsb * DIODE_UNITS / ir,
        "base": base,
        "half_weight": half_weight,
        "ical_ratio": ical_ratio,
        "dac_fit_residual_lsb": residual,
        "ibota_a": values["ibota"],
        "ibmir_a": values["ibmir"],
        "ibcmp_a": values["ibcmp"],
    }, {
        "celsius": celsius,
        "ir_a": ir_t,
        "gain": lsb_t * DIODE_UNITS / ir_t,
        "base": low["i(vat)"] / lsb_t,
        "ical_ratio": (low["i(vcl)"] + top["i(vcl)"]) / (low["i(vat)"] + top["i(vat)"]),
    }


# ----------------------------------------------------------------------------
# Mirror, OTA and LNA
# ----------------------------------------------------------------------------

def output_chain(index, it, ibmir, ibota):
    """One mirror fed with I_T, its I_REP into the OTA and replica, the LNA on VG."""
    k = index
    return f"""\
IT{k}   it{k}   0     {it:.6e}
IBM{k}  ibm{k}  0     {ibmir:.6e}
IR{k}   vdda    ir{k} {it:.6e}
XDI{k}  ir{k}   0     bench_dac_input
XMIR{k} vdda 0 pd it{k} ir{k} ibm{k} ical{k} irep{k} io1_{k} io2_{k} io3_{k} io4_{k} vdda seabias_mirror
VC{k}   ical{k} rc{k} 0
RC{k}   rc{k}   0     {RCAL_OHM:g}
VO1_{k} io1_{k} l1_{k} 0
VO2_{k} io2_{k} l2_{k} 0
VO3_{k} io3_{k} l3_{k} 0
VO4_{k} io4_{k} l4_{k} 0
XL1_{k} l1_{k} 0 bench_load
XL2_{k} l2_{k} 0 bench_load
XL3_{k} l3_{k} 0 bench_load
XL4_{k} l4_{k} 0 bench_load
VR{k}   irep{k} rep{k} 0
IBO{k}  ibo{k}  0     {ibota:.6e}
XOTA{k} vdda 0 pd ibo{k} rep{k} rep{k} vds{k} vg{k} seabias_ota
VL{k}   vddl    ls{k} 0
XLNA{k} vg{k} vds{k} ls{k} 0 bench_lna
"""


def chain_names(index):
    k = index
    return [f"i(vc{k})", *(f"i(vo{n}_{k})" for n in range(1, model.OUTPUTS + 1)), f"i(vr{k})", f"i(vl{k})"]


def outputs_deck(header, netlist, count, vdd, it, bias):
    body = [f"VDDA vdda 0 {vdd:g}", f"VDDL vddl 0 {vdd:g}", "VPD  pd   0 0"]
    body += [output_chain(k, it, bias["ibmir_a"], bias["ibota_a"]) for k in range(count)]
    names = [name for k in range(count) for name in chain_names(k)]
    control = [OP_SOLVER, "op", *(f"print {name}" for name in names)]
    return deck("model: mirror, OTA and LNA", header, netlist, "\n".join(body), "\n".join(control)), names


def chain_ratios(values, index, it):
    """ICAL, the mean IOUT and I_REP against I_T, and the LNA current against I_REP."""
    names = chain_names(index)
    ical, *iout, rep, lna = (values[name] for name in names)
    if min(ical, *iout, rep, lna) <= 0:
        raise MeasureError(f"chain {index} has an output that carries no current")
    return {"ical": ical / it, "iout": [current / it for current in iout], "rep": rep / it, "lna": lna / rep}


def outputs_block(folder, vdd, header, mismatch, netlist, bias, it):
    """The outputs against ICAL with no mismatch, then the sigmas from many instances.

    The ratios to ICAL are kept, because ICAL's own ratio to I_T comes from
    the trim path in place.
    """
    text, names = outputs_deck(header, netlist, 1, vdd, it, bias)
    nominal = chain_ratios(trim.read_log(trim.simulate(folder, "model_outputs", text), names), 0, it)

    text, names = outputs_deck(mismatch, netlist, MIRROR_INSTANCES, vdd, it, bias)
    values = trim.read_log(trim.simulate(folder, "model_outputs_mismatch", text), names)
    chains = [chain_ratios(values, k, it) for k in range(MIRROR_INSTANCES)]

    # Only differences between units survive the trim, so a unit's sigma is
    # taken from IOUTk against ICAL in the same mirror.
    differences = np.array([[iout / chain["ical"] - 1 for iout in chain["iout"]] for chain in chains])
    lna = np.array([chain["lna"] for chain in chains])
    return {
        "iout_to_ical": float(np.mean(nominal["iout"])) / nominal["ical"],
        "rep_to_ical": nominal["rep"] / nominal["ical"],
        "lna_ratio": nominal["lna"],
        "mirror_sigma": float(np.std(differences, ddof=1)) / np.sqrt(2),
        "lna_sigma": float(np.std(lna, ddof=1) / np.mean(lna)),
    }


# ----------------------------------------------------------------------------
# DAC units
# ----------------------------------------------------------------------------

def unit_geometry():
    """Width and length of the DAC unit, as the schematic draws it."""
    text = (ROOT / "ip" / "seabias_dac.sp").read_text()
    found = re.search(r"(?ms)^\.subckt seabias_dac_u1 .*?^XM\s.*?\sw=(\S+)\s+l=(\S+)", text)
    if not found:
        raise MeasureError("no unit device found in ip/seabias_dac.sp")
    return float(found.group(1)), float(found.group(2))


def units_block(folder, vdd, mismatch, ir):
    width, length = unit_geometry()
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    device = f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    body = [f"IIN vdda g {ir:.6e}", f"VDDA vdda 0 {vdd:g}", "VD d 0 0.6"]
    body += [f"XD{k} g g 0 0 sky130_fd_pr__nfet_01v8 {device}" for k in range(DIODE_UNITS)]
    body += [f"VU{k} d d{k} 0\nXU{k} d{k} g 0 0 sky130_fd_pr__nfet_01v8 {device}" for k in range(UNIT_INSTANCES)]
    names = [f"i(vu{k})" for k in range(UNIT_INSTANCES)]
    text = "\n".join(["model: DAC units", f'.include "{mismatch}"', "", *body, "", ".control",
                      "set num_threads=1", OP_SOLVER, "op", *(f"print {name}" for name in names), ".endc",
                      ".end", ""])
    values = np.array(list(trim.read_log(trim.simulate(folder, "model_units", text), names).values()))
    if np.any(values <= 0):
        raise MeasureError("a DAC unit carries no current")
    return float(np.std(values, ddof=1) / np.mean(values))


# ----------------------------------------------------------------------------
# Comparator offset
# ----------------------------------------------------------------------------

def comparator_deck(header, netlist, count, vdd, ibcmp, steps=OFFSET_STEPS_MV, centre=0.0):
    """A search on every instance's INP, starting at centre (V) above the reference."""
    body = [f"VDDA vdda 0 {vdd:g}", "VPD pd 0 0", f"VREF vref 0 {V_REF:g}", "RREF vref inn 1k",
            f"VSTR vstr 0 pulse(0 {vdd:g} {STROBE_AT:g} 5n 5n {STROBE_WIDTH:g} 1)", "RSTR vstr strobe 1k"]
    for k in range(count):
        body += [f"IB{k} ib{k} 0 {ibcmp:.6e}", f"VIN{k} vin{k} 0 {V_REF + centre:.6g}", f"RIN{k} vin{k} inp{k} 1k",
                 f"XCMP{k} vdda 0 pd ib{k} inp{k} inn strobe cmp{k} seabias_cmp", f"CCMP{k} cmp{k} 0 5f"]
    control = [f"let x{k} = {centre:.6g}" for k in range(count)]
    for step in steps:
        control += [f"tran {TRIAL_STEP:g} {TRIAL_STOP:g} 0 {TRIAL_STEP:g}"]
        for k in range(count):
            control += [f"meas tran d{k} find v(cmp{k}) at={DECIDE_AT:g}",
                        f"if d{k} gt {vdd / 2:g}", f"let x{k} = x{k} - {step * 1e-3:g}", "else",
                        f"let x{k} = x{k} + {step * 1e-3:g}", "end",
                        f"let v{k} = {V_REF:g} + x{k}", f"alter vin{k} dc = $&v{k}"]
    control += [f"print x{k}" for k in range(count)]
    return deck("model: comparator offsets", header, netlist, "\n".join(body), "\n".join(control))


def spread_centre(nominal):
    """Start of the mismatch search: the nominal offset rounded to a whole mV, in V."""
    if nominal != nominal or abs(nominal) >= OFFSET_RANGE_MV * 1e-3:
        raise MeasureError(f"nominal offset {nominal!r} V lies outside the search")
    return round(nominal * 1e3) * 1e-3


def comparator_block(folder, vdd, header, mismatch, netlist, ibcmp):
    """The input that flips each comparator, by a search on its INP; the last step is the resolution.

    The instances with mismatch are searched about the nominal offset, which a
    fault in the pair can move far from zero.
    """
    text = comparator_deck(header, netlist, 1, vdd, ibcmp)
    nominal = trim.read_log(trim.simulate(folder, "model_comparator", text), ["x0"])["x0"]
    if abs(nominal) >= (OFFSET_RANGE_MV - OFFSET_STEPS_MV[-1]) * 1e-3:
        raise MeasureError(f"the nominal offset reached the end of the {OFFSET_RANGE_MV:g} mV search")

    centre = spread_centre(nominal)
    text = comparator_deck(mismatch, netlist, COMPARATOR_INSTANCES, vdd, ibcmp, SPREAD_STEPS_MV, centre)
    names = [f"x{k}" for k in range(COMPARATOR_INSTANCES)]
    offsets = np.array(list(trim.read_log(trim.simulate(folder, "model_comparator_mismatch", text), names).values()))
    if np.any(np.abs(offsets - centre) >= (SPREAD_RANGE_MV - SPREAD_STEPS_MV[-1]) * 1e-3):
        raise MeasureError(f"a comparator offset reached the end of the {SPREAD_RANGE_MV:g} mV search "
                           f"about {centre * 1e3:g} mV")
    return nominal, float(np.std(offsets, ddof=1))


# ----------------------------------------------------------------------------
# Output noise
# ----------------------------------------------------------------------------

NOISE_BODY = """\
.include "{root}/benches/core_rig.sp"
VPD  pd   0 0
VDONE done 0 {{vdd}}
VSTR vstr 0 0
RSTR vstr strobe 1k
HN1  nout 0 VIO1 1
VAC  nac  0 dc 0 ac 1
RAC  nac  0 1meg
"""


def noise_control(code):
    start, stop = NOISE_BAND
    lines = [f"alterparam c{bit}={code >> bit & 1}" for bit in range(model.BITS)]
    lines += ["alterparam ch=1", "reset"]
    for name, node in [("iout", "nout"), ("vg", "vg")]:
        lines += [f"noise v({node}) vac dec 20 {start:g} {stop:g}",
                  "print onoise_total",
                  "setplot previous",
                  f"wrdata noise_{name}.txt onoise_spectrum"]
    return "\n".join(lines)


def noise_block(folder, header, netlist, code):
    """IOUT1's current noise and the gate line's voltage noise, held code, comparator idle.

    ngspice has no periodic noise analysis, so the clocked chain's noise is
    estimated from .noise at the operating point with the code held.
    """
    text = deck("model: output current noise", header, netlist, NOISE_BODY.format(root=ROOT), noise_control(code))
    output = trim.simulate(folder, "model_noise", text)
    totals = re.findall(rf"(?m)^onoise_total\s*=\s*({NUMBER})\s*$", output)
    if len(totals) != 2:
        raise MeasureError(f"the noise log holds {len(totals)} totals, not 2")
    iout_rms, vg_rms = (float(total) for total in totals)
    frequency, spectrum = read_wrdata(folder / "noise_iout.txt", ["onoise_spectrum"])
    density = float(np.interp(np.log(1e6), np.log(frequency), spectrum["onoise_spectrum"]))
    return {"iout_noise_na": iout_rms * 1e9, "iout_noise_1mhz_pa": density * 1e12, "vg_noise_uv": vg_rms * 1e6}


# ----------------------------------------------------------------------------
# Transistor-level search
# ----------------------------------------------------------------------------

def transistor_code(folder, vdd, header, netlist):
    text = trim.simulate(folder, "model_search", trim.deck(trim.control(vdd), header, netlist))
    return trim.search_code(trim.read_log(text), vdd)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def histogram(draws):
    rows = ["error_pct,ical,iout,lna"]
    counts = [np.histogram(draws[name].ravel(), HISTOGRAM_EDGES_PCT)[0] for name in ["ical_pct", "iout_pct", "lna_pct"]]
    centres = (HISTOGRAM_EDGES_PCT[:-1] + HISTOGRAM_EDGES_PCT[1:]) / 2
    for index, centre in enumerate(centres):
        rows.append(f"{centre:g},{counts[0][index]},{counts[1][index]},{counts[2][index]}")
    return "\n".join(rows) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    mismatch = folder / "mismatch_header.spice"
    mismatch.write_text(mismatch_header(header))

    # The blocks are separate single-threaded ngspice runs, two at a time. The
    # trim path and the transistor-level search need nothing from the others,
    # so they go first; then the blocks that read the trim path's bias
    # currents, and the noise run at the searched code. Two at a time keeps
    # the three corners' runs near the core count while the spec check fills
    # every core.
    with ThreadPoolExecutor(2) as pool:
        path = pool.submit(trim_path_block, folder, vdd, header, netlist)
        search = pool.submit(transistor_code, folder, vdd, header, netlist)
        dac, dac_sweep = path.result()
        code = search.result()
    with ThreadPoolExecutor(2) as pool:
        chains = pool.submit(outputs_block, folder, vdd, header, mismatch, netlist, dac, IOUT_TARGET)
        units = pool.submit(units_block, folder, vdd, mismatch, dac["ir_a"])
        comparators = pool.submit(comparator_block, folder, vdd, header, mismatch, netlist, dac["ibcmp_a"])
        noisy = pool.submit(noise_block, folder, header, netlist, code)
        outputs, unit_sigma = chains.result(), units.result()
        (offset, offset_sigma), noise = comparators.result(), noisy.result()

    parameters = {
        "ir_a": dac["ir_a"], "gain": dac["gain"], "base": dac["base"], "diode": DIODE_UNITS,
        "half_weight": dac["half_weight"],
        "ical_ratio": dac["ical_ratio"],
        "iout_ratio": dac["ical_ratio"] * outputs["iout_to_ical"],
        "rep_ratio": dac["ical_ratio"] * outputs["rep_to_ical"],
        "lna_ratio": outputs["lna_ratio"],
        "r_cal_ohm": RCAL_OHM, "v_ref_v": V_REF, "offset_v": offset, "offset_sigma_v": offset_sigma,
        "unit_sigma": unit_sigma, "mirror_sigma": outputs["mirror_sigma"], "lna_sigma": outputs["lna_sigma"],
        "ical_target_a": ICAL_TARGET, "iout_target_a": IOUT_TARGET, "lna_target_a": LNA_TARGET,
    }
    temperature = {name: list(values) for name, values in dac_sweep.items()}
    (folder / "model_parameters.json").write_text(
        json.dumps({"parameters": parameters, "temperature": temperature}, indent=1) + "\n")
    p = model.Parameters.from_mapping(parameters)
    sweep = model.TemperatureSweep.from_mapping(temperature)

    results, draws = model.figures(p, sweep, DRAWS, DRAW_SEED)
    (folder / "model_histogram.csv").write_text(histogram(draws))

    shown = {
        "code_delta_lsb": abs(results["model_code"] - code),
        "model_code": results["model_code"],
        "transistor_code": code,
        **{name: value for name, value in results.items() if name != "model_code"},
        "ir_ua": p.ir_a * 1e6,
        "gain": p.gain,
        "base_units": p.base,
        "half_units": p.half_weight,
        "dac_fit_residual_lsb": dac["dac_fit_residual_lsb"],
        "ical_ratio": p.ical_ratio,
        "lna_ratio": p.lna_ratio,
        "offset_mv": offset * 1e3,
        "offset_sigma_mv": offset_sigma * 1e3,
        "unit_sigma_pct": unit_sigma * 100,
        "mirror_sigma_pct": p.mirror_sigma * 100,
        "lna_mismatch_pct": p.lna_sigma * 100,
        **noise,
    }
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, MeasureError, model.ModelError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
