# ----------------------------------------------------------------------------
# calibrate_pd.py  cold boot with a short PD pulse against a clean one
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from boot import simulate
from measure import MeasureError
from post import calibration

# RST_N rises at 3.2 us, so the MSB trial runs from the edge at 12.5 us to the
# one at 15.5 us. The pulse falls between edges, after the trial's strobe.
PULSE_START = 13.7e-6
PULSE_WIDTH = 0.3e-6

# DONE rises near 33.5 us on the clean boot and near 44.5 us on the pulsed
# one, which repeats the wait and the search. Each boot ends once DONE is
# followed by the settled window with some margin.
CLEAN_STOP = 38e-6
PULSED_STOP = 48e-6


def pulse(on):
    return {"pdstart": f"{PULSE_START:g}", "pdwidth": f"{PULSE_WIDTH:g}", "pdon": on}


def compare(clean, pulsed):
    """The code after a PD pulse in the search against the clean boot's, in LSB."""
    return abs(pulsed["code"] - clean["code"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    clean, _ = calibration(simulate(folder, "clean", pulse(0), CLEAN_STOP), vdd)
    pulsed, _ = calibration(simulate(folder, "pulsed", pulse(1), PULSED_STOP), vdd)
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
