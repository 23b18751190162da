import sys
from pathlib import Path

# The harness runs inside the simulator, where the model package is found through this path.
MODEL = str(Path(__file__).resolve().parents[2] / "model")
if MODEL not in sys.path:
    sys.path.insert(0, MODEL)
