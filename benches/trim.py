# ----------------------------------------------------------------------------
# trim.py  transistor-level trim search of one mismatch sample
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, error_pct, worst_signed
from post import ICAL_TARGET, IOUT_TARGET, LNA_TARGET, RCAL_OHM

ROOT = Path(__file__).resolve().parents[1]
BITS = 6
OUTPUTS = 4
MIDSCALE = 1 << (BITS - 1)
STROBE_AT = 20e-9
DECIDE_AT = STROBE_AT + 190e-9
STOP = STROBE_AT + 200e-9

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Each trial starts at its own operating point, where the chain is already
# settled, so the strobe comes 20 ns in and the transient holds only the
# comparator's run. Gmin steps of 100 reach the same operating point in
# fewer iterations than steps of 1000. KLU is left out: with it one ss_cold
# sample failed gmin and source stepping at steps of 100, and one tt sample
# at steps of 1000, and each hung in the transient operating point.
CIRCUIT = """\
.include "{root}/benches/core_rig.sp"

VPD  pd 0 0
VDONE done 0 0
VSTR vstr 0 pulse(0 {{vdd}} {strobe} 5n 5n 150n 1)
RSTR vstr strobe 1k

.options noopiter gminfactor=100
.save v(cmp) v(ical) i(viln) i(vio1) i(vio2) i(vio3) i(vio4)
"""

# The code's sources are altered rather than their parameters, so that no
# trial reloads the circuit. The high level is VDDA's own value.
SUPPLY = ["let supply = @vdda[dc]", 'set supply = "$&supply"']


def trial(name, threshold):
    """One short transient: the chain at its operating point, then one strobe.

    Each figure is printed by its meas, in the plot that made it, since the
    next transient starts a plot of its own.
    """
    return [
        f"tran 2n {STOP:g}",
        f"meas tran {name} find v(cmp) at={DECIDE_AT:g}",
        f"let high = {name} gt {threshold:g}",
    ]


def average(name, vector):
    return [f"meas tran {name} avg {vector} from={DECIDE_AT - 100e-9:g} to={STOP:g}"]


def control(vdd):
    """The search, MSB first, as the logic runs it, then the final check with HALF on."""
    threshold = vdd / 2
    lines = [".control", "set num_threads=1", *SUPPLY]
    lines += trial(f"dec{BITS - 1}", threshold)
    lines += average("vpre", "v(ical)")
    for bit in range(BITS - 1, -1, -1):
        if bit < BITS - 1:
            lines += [f"alter vb{bit} dc = $supply"]
            lines += trial(f"dec{bit}", threshold)
        lines += ["if high", f"alter vb{bit} dc = 0", "end"]
    lines += ["alter vbh dc = $supply"]
    lines += trial("decf", threshold)
    lines += average("vfinal", "v(ical)") + average("ilna", "i(viln)")
    for index in range(1, OUTPUTS + 1):
        lines += average(f"iout{index}", f"i(vio{index})")
    lines += [".endc"]
    return "\n".join(lines)


def levels(codes):
    """ICAL at each code with HALF off, for placing the comparator's threshold."""
    lines = [".control", "set num_threads=1", *SUPPLY]
    for code in codes:
        lines += [f"alter vb{bit} dc = {'$supply' if code >> bit & 1 else 0}" for bit in range(BITS)]
        lines += [f"tran 2n {STOP:g}"] + average(f"level{code}", "v(ical)")
    return "\n".join(lines + [".endc"])


def deck(script, header, netlist, reference=0.5):
    return "\n".join([
        "trim search of one sample",
        f'.include "{header}"',
        f'.include "{netlist}"',
        CIRCUIT.format(root=ROOT, strobe=f"{STROBE_AT:g}"),
        f".param vref_v={reference:.9g}",
        script,
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

NAMES = [*(f"dec{bit}" for bit in range(BITS)), "decf", "vpre", "vfinal", "ilna",
         *(f"iout{index}" for index in range(1, OUTPUTS + 1))]


def read_log(text, names=NAMES):
    """The values that the control section printed, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)(?:\s+from=.*)?\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"the log holds {len(found)} values of {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} = {found[0]} is no number") from None
        if values[name] != values[name]:
            raise MeasureError(f"{name} is nan")
    return values


def search_code(values, vdd):
    """The code that the decisions leave: a high comparator clears the bit under trial."""
    return sum(1 << bit for bit in range(BITS) if values[f"dec{bit}"] <= vdd / 2)


def figures(values, vdd):
    code = search_code(values, vdd)
    high = values["decf"] > vdd / 2
    lna_error = error_pct(values["ilna"], LNA_TARGET)
    iout_errors = [error_pct(values[f"iout{index}"], IOUT_TARGET) for index in range(1, OUTPUTS + 1)]
    return {
        "code": code,
        "sat": int(code == (1 << BITS) - 1 and not high or code == 0 and high),
        "pretrim_error_pct": error_pct(values["vpre"] / RCAL_OHM, ICAL_TARGET),
        "error_pct": error_pct(values["vfinal"] / RCAL_OHM, ICAL_TARGET),
        "iout_error_pct": worst_signed(iout_errors)[0],
        "lna_error_pct": lna_error,
        "lna_off_4pct": int(abs(lna_error) > 4),
        "lna_off_10pct": int(abs(lna_error) > 10),
    }


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}, see {folder / name}.log")
    return done.stdout


# The comparator's threshold is placed a fraction of an LSB above code c, at
# both ends of the code range. The search keeps c, and HALF then puts the
# output half an LSB above c, so the residual is 0.5 - fraction LSB.
HALF_CASES = [(3, 0.3), (3, 0.7), (60, 0.3), (60, 0.7)]


def threshold(low, high, fraction):
    return low + fraction * (high - low)


def residual_lsb(low, high, output, reference):
    """The output's distance from the threshold, in LSB at that code."""
    return (output - reference) / (high - low)


def half_cases(folder, vdd, header, netlist):
    codes = sorted({code + step for code, _ in HALF_CASES for step in (0, 1)})
    text = simulate(folder, "levels", deck(levels(codes), header, netlist))
    level = read_log(text, [f"level{code}" for code in codes])
    for code, fraction in HALF_CASES:
        low, high = level[f"level{code}"], level[f"level{code + 1}"]
        reference = threshold(low, high, fraction)
        name = f"c{code}_{round(fraction * 10)}"
        found = read_log(simulate(folder, name, deck(control(vdd), header, netlist, reference)))
        print(f"code_{name} = {search_code(found, vdd)}")
        print(f"residual_{name}_lsb = {residual_lsb(low, high, found['vfinal'], reference):.4g}")


def main(argv):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if argv[1:] == ["half"]:
        half_cases(folder, vdd, header, netlist)
        return
    if argv[1:]:
        raise MeasureError("usage: trim.py [half]")
    text = simulate(folder, "trim", deck(control(vdd), header, netlist))
    for name, value in figures(read_log(text), vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (KeyError, MeasureError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        sys.exit(1)
