import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.lilvane import ParameterError, load

OVERDRIVES = {"10mv": 10e-3, "1mv": 1e-3, "100uv": 100e-6, "10uv": 10e-6, "1uv": 1e-6}

if len(sys.argv) < 2:
    sys.exit("usage: python3 model/overdrive.py FILE.json [FILE.json ...]")
for path in sys.argv[1:]:
    try:
        comparator = load(path)
    except ParameterError as error:
        sys.exit(f"{path}: {error}")
    for name, overdrive in OVERDRIVES.items():
        print(f"{comparator.corner}_decision_{name}_ns = {float(comparator.decision_time(overdrive)) * 1e9:.4f}")
