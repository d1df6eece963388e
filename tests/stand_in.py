import re
import subprocess


def run_deck(bench, stand_in, folder, edit=lambda deck: deck):
    """Figures that a bench prints with a stand-in for the macro in place of the kit and cells."""
    lines = [line for line in bench.read_text().splitlines()
             if not line.lower().startswith((".lib", ".include")) and line.strip().lower() != ".end"]
    deck = "\n".join(lines[:1] + [".param vdd=1.8"] + lines[1:])
    deck = edit(deck) + stand_in + ".end\n"
    (folder / "bench.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, check=True)
    found = re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    return {name: float(value) for name, value in found}
