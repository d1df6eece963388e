import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.lilvane import ParameterError, load

OVERDRIVES = {"10mv": 10e-3, "1mv": 1e-3, "100uv": 100e-6, "10uv": 10e-6, "1uv": 1e-6}

parser = argparse.ArgumentParser(description="The model's decision time against overdrive, one parameter file a corner.")
parser.add_argument("files", nargs="+", type=Path)
parser.add_argument("--mode", default="", help="a name set before each figure, such as fast")
arguments = parser.parse_args()
if arguments.mode and not arguments.mode.isidentifier():
    parser.error(f"--mode must be a plain name, not {arguments.mode!r}")
prefix = f"{arguments.mode}_" if arguments.mode else ""

for path in arguments.files:
    try:
        comparator = load(path)
    except ParameterError as error:
        sys.exit(f"{path}: {error}")
    for name, overdrive in OVERDRIVES.items():
        print(f"{prefix}{comparator.corner}_decision_{name}_ns = {float(comparator.decision_time(overdrive)) * 1e9:.4f}")
