import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_drawing_is_the_script_output(tmp_path):
    drawing = tmp_path / "lilvane_trimdac.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem/trimdac_schematic.py"), str(drawing)], check=True)
    assert drawing.read_text() == (ROOT / "xschem/lilvane_trimdac.sch").read_text()
