# ==============================================================================
# conftest.py   Test path setup for the lna package
# ==============================================================================

import sys
from pathlib import Path

# Plain `pytest` does not put the project root on the path, only `python3 -m pytest` does
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
