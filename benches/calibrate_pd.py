# ----------------------------------------------------------------------------
# calibrate_pd.py  cold boot with a short PD pulse against a clean one
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from measure import MeasureError
from post import CALIBRATION_NAMES, calibration

ROOT = Path(__file__).resolve().parents[1]

# RST_N rises at 3.2 us, so the MSB trial runs from the edge at 12.5 us to the
# one at 15.5 us. The pulse falls between edges, after the trial's strobe.
PULSE_START = 13.7e-6
PULSE_WIDTH = 0.3e-6
STOP = 50e-6

DECK = """\
calibration with a PD pulse of {width:g} s at {start:g} s
.include "{header}"
.include "{netlist}"
.include "{logic}"
.include "{root}/benches/top_rig.sp"
.param pdstart={start:g} pdwidth={width:g} pdon={on}
.save {saved}
.tran 5n {stop:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {record} {saved}
.endc
.end
"""


def deck(case, on, header, netlist, logic):
    return DECK.format(width=PULSE_WIDTH, start=PULSE_START, header=header, netlist=netlist, logic=logic, root=ROOT,
                       on=on, saved=" ".join(CALIBRATION_NAMES), stop=STOP, record=f"{case}.txt")


def compare(clean, pulsed):
    """The code after a PD pulse in the search against the clean boot's, in LSB."""
    return abs(pulsed["code"] - clean["code"])


def simulate(folder, case, on):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    path = folder / f"{case}.sp"
    path.write_text(deck(case, on, header, netlist, folder / "seabias_logic.sp"))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{case}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "failed to load" in done.stdout + done.stderr:
        raise MeasureError(f"ngspice failed on the {case} boot, see {folder / (case + '.log')}")
    return folder / f"{case}.txt"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # ngspice leaves $ROOT as it is, so the logic gets a copy with the path filled in.
    logic = (ROOT / "ip" / "seabias_logic.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / "seabias_logic.sp").write_text(logic)

    clean, _ = calibration(simulate(folder, "clean", 0), vdd)
    pulsed, _ = calibration(simulate(folder, "pulsed", 1), vdd)
    print(f"code_clean = {clean['code']}")
    print(f"code_pulsed = {pulsed['code']}")
    print(f"error_pulsed_pct = {pulsed['error_pct']:.6g}")
    print(f"cycles_pulsed = {pulsed['cycles']}")
    print(f"code_delta_lsb = {compare(clean, pulsed)}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, MeasureError) as error:
        print(f"calibrate_pd.py: {error}", file=sys.stderr)
        sys.exit(1)
