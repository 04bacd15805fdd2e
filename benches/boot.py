# ----------------------------------------------------------------------------
# boot.py  cold boots of the whole chain with the logic
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

from measure import MeasureError
from post import CALIBRATION_NAMES

ROOT = Path(__file__).resolve().parents[1]

DECK = """\
calibration, case {case}
.include "{header}"
.include "{netlist}"
.include "{logic}"
.include "{root}/benches/top_rig.sp"
.param {params}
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


def deck(case, params, header, netlist, logic, stop):
    """A cold boot with top_rig.sp's parameters overridden by params."""
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    return DECK.format(case=case, header=header, netlist=netlist, logic=logic, root=ROOT, params=settings,
                       saved=" ".join(CALIBRATION_NAMES), stop=stop, record=f"{case}.txt")


def logic_copy(folder):
    """The logic's netlist with the project root filled in, since ngspice leaves $ROOT as it is."""
    path = folder / "seabias_logic.sp"
    path.write_text((ROOT / "ip" / "seabias_logic.sp").read_text().replace("$ROOT", str(ROOT)))
    return path


def simulate(folder, case, params, stop):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    path = folder / f"{case}.sp"
    path.write_text(deck(case, params, header, netlist, logic_copy(folder), stop))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{case}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "failed to load" in done.stdout + done.stderr:
        raise MeasureError(f"ngspice failed on the {case} boot, see {folder / (case + '.log')}")
    return folder / f"{case}.txt"
