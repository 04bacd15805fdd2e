# ----------------------------------------------------------------------------
# saturation.py  cold boots with the precision resistor open and shorted
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from boot import simulate
from measure import MeasureError, read_wrdata
from post import BITS, code_at

# DONE and SAT rise with the clock edge near 33.5 us at every corner, and the
# record only needs their final levels.
STOP = 35e-6

# An open resistor leaves ICAL to the mirror's compliance, so every trial
# reads high. A short holds ICAL at VSSA, so every trial reads low.
CASES = {"open": "1e12", "short": "1m"}


def outcome(path, vdd):
    """DONE, SAT and the code at the end of a boot."""
    time, record = read_wrdata(path, ["v(done)", "v(sat)", *BITS])
    return {
        "done": int(record["v(done)"][-1] > vdd / 2),
        "sat": int(record["v(sat)"][-1] > vdd / 2),
        "code": code_at(time, record, time[-1], vdd),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for case, resistance in CASES.items():
        found = outcome(simulate(folder, case, {"rcal": resistance}, STOP), vdd)
        for name, value in found.items():
            print(f"{name}_{case} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, MeasureError) as error:
        print(f"saturation.py: {error}", file=sys.stderr)
        sys.exit(1)
