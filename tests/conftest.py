# ----------------------------------------------------------------------------
# conftest.py  import path of the bench and layout scripts
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

for folder in ("layout", "benches"):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / folder))
