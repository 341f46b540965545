"""Puts the project root on sys.path, so that `import bora` works however pytest is started
(`pytest` from any folder, not only `python -m pytest` from the root)."""

import sys
from pathlib import Path

ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
