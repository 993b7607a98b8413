import sys
from pathlib import Path

# The measurement scripts live beside the benches and the flow, not in a package.
ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "flow"):
    sys.path.insert(0, str(ROOT / folder))
