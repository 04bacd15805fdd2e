# ----------------------------------------------------------------------------
# sar_reset.py  Icarus reset test of the SAR logic
# ----------------------------------------------------------------------------

import sys

from sar_bench import main

if __name__ == "__main__":
    sys.exit(main("sar_reset", "unknown_outputs"))
