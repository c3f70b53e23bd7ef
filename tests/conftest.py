# ------------------------------------------------------------------------------
# conftest.py  import path for the measure package
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

REPO = str(Path(__file__).resolve().parents[1])
if REPO not in sys.path:
    sys.path.insert(0, REPO)
