#------------------------------------------------------------------------------
# conftest.py    Test path set-up
#------------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "scripts", "cells"):
    sys.path.insert(0, str(ROOT / folder))
sys.path.append(str(ROOT))
