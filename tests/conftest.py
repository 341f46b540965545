"""Test setup: the project root on sys.path, so that `import bora` works however pytest starts."""

import sys
from pathlib import Path

ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
