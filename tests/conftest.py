"""Test set-up"""

import sys
from pathlib import Path

TESTS = Path(__file__).resolve().parent

# import the trim package from the project root and the case writer from tests/cases
for folder in (TESTS.parent, TESTS / "cases"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
