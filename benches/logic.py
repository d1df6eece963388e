import os
import re
import subprocess
import sys
from pathlib import Path

# The bench writes only into its run folder, so no bytecode goes next to the sources.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))

import numpy as np
from cocotb_tools.runner import get_results, get_runner

from benches.logic_protocol import COUNTED, Die, expected_checks, plan
from model.lilvane import ParameterError, load

RTL = ROOT / "rtl" / "lilvane_counter.sv"
RESET_BENCH = BENCHES / "logic_reset.sv"

# Icarus is optimistic with unknowns in RTL, so the reset test runs on the flow's synthesised netlist too, with the
# kit's functional cell models. An unreset register that the RTL hides shows there.
GATES = ROOT / "build" / "flow" / "results" / "sky130hd" / "lilvane_counter" / "base" / "1_2_yosys.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
GATE_SOURCES = [GATES, CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.json"
SEED = 1

# Samples that logic_reset.sv prints
RESET_SAMPLES = 84

CHECK = re.compile(r"check (pass|fail) \S.*")
COUNTS = re.compile(r"completed counts:((?: \d+)*)")
FINISHED = re.compile(r"finished (\d+) checks")
SAMPLE = re.compile(r"sample (\S+) ones=([01xzXZ]{7}) done=([01xzXZ])")
ICARUS_FINISH = re.compile(r"\S+: \$finish called at \d+ \(\w+\)")


class LogError(Exception):
    pass


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LogError(f"cannot read {path}: {error}") from error


def read_checks(path):
    """Checks made, checks failed and the completed counts from the counter bench's log."""
    lines = read_lines(path)
    if not lines or not FINISHED.fullmatch(lines[-1]):
        raise LogError(f"{path} does not end with the bench's last line, so the bench stopped early")
    made = failed = 0
    counts = None
    for number, line in enumerate(lines[:-1], 1):
        if match := CHECK.fullmatch(line):
            made += 1
            failed += match.group(1) == "fail"
        elif (match := COUNTS.fullmatch(line)) and counts is None:
            counts = [int(count) for count in match.group(1).split()]
        else:
            raise LogError(f"{path} line {number} is not a line of the bench: {line!r}")
    if counts is None:
        raise LogError(f"{path} has no line of completed counts")
    claimed = int(FINISHED.fullmatch(lines[-1]).group(1))
    if claimed != made:
        raise LogError(f"{path} holds {made} checks, but the bench says it made {claimed}")
    return made, failed, counts


def read_reset(path, samples=RESET_SAMPLES):
    """Unknown or floating output bits over the reset test's samples."""
    lines = read_lines(path)
    unknowns = taken = 0
    finished = False
    for number, line in enumerate(lines, 1):
        if match := SAMPLE.fullmatch(line):
            if finished:
                raise LogError(f"{path} line {number} comes after the last line of the test")
            taken += 1
            unknowns += sum(bit in "xzXZ" for bit in match.group(2) + match.group(3))
        elif line == "finished" and not finished:
            finished = True
        elif not ICARUS_FINISH.fullmatch(line):
            raise LogError(f"{path} line {number} is not a line of the reset test: {line!r}")
    if not finished:
        raise LogError(f"{path} has no last line, so the reset test stopped early")
    if taken != samples:
        raise LogError(f"{path} holds {taken} samples, not the {samples} of the reset test")
    return unknowns


def run(command, log, folder):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        raise LogError(f"{command[0]} exited with {result.returncode}, see {log}")


def counter_bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    checks = folder / "checks.log"
    results = folder / "results.xml"
    for stale in (checks, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="lilvane_counter", build_args=["-Wall"], build_dir=folder, always=True,
                 log_file=folder / "build.log")
    runner.test(test_module="benches.logic_counter", hdl_toplevel="lilvane_counter", build_dir=folder, test_dir=folder,
                results_xml=str(results), seed=SEED, log_file=folder / "simulation.log",
                extra_env={"LOGIC_PARAMETERS": str(PARAMETERS), "LOGIC_SEED": str(SEED), "LOGIC_CHECKS": str(checks),
                           "PYTHONDONTWRITEBYTECODE": "1"})

    # A Python error in the bench ends its test early, which cocotb records as a failed test.
    tests, failed_tests = get_results(results)
    if tests != 1 or failed_tests:
        raise LogError(f"cocotb ran {tests} tests with {failed_tests} failed, see {folder / 'simulation.log'}")
    return read_checks(checks)


def reset_test(folder, sources, options):
    folder.mkdir(parents=True, exist_ok=True)
    simulation = folder / "reset.vvp"
    log = folder / "reset.log"
    for stale in (simulation, log):
        stale.unlink(missing_ok=True)
    if missing := [str(source) for source in sources if not Path(source).is_file()]:
        raise LogError(f"missing {', '.join(missing)}")
    run(["iverilog", "-g2012", *options, "-s", "logic_reset", "-o", str(simulation), str(RESET_BENCH),
         *map(str, sources)], folder / "build.log", folder)
    run(["vvp", "-n", str(simulation)], log, folder)
    return read_reset(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or sys.exit("missing SIGNOFF_DIR: run this bench through signoff"))
    try:
        die = Die(load(PARAMETERS), np.random.default_rng(SEED))
    except ParameterError as error:
        sys.exit(f"logic: {error}")
    transition = die.transition()
    expected = expected_checks(plan(transition))
    complete = True

    # Self-checking bench
    try:
        made, failed, counts = counter_bench(folder / "counter")
        if made != expected:
            raise LogError(f"the counter bench made {made} checks of the {expected} planned")
    except (LogError, RuntimeError, SystemExit, OSError) as error:
        print(f"logic: the counter bench did not run whole: {error}", file=sys.stderr)
        complete = False
    else:
        print(f"failures = {failed}")
        print(f"checks = {made}")
        print(f"counts_between = {sum(0 < count < COUNTED for count in counts)}")
        print(f"transition_code = {transition}")
        print(f"transition_trip_uv = {die.trips[transition] * 1e6:.1f}")

    # Reset test on the RTL and on the gates
    unknowns = {}
    for view, sources, options in (("rtl", [RTL], ["-Wall"]),
                                   ("gates", GATE_SOURCES, ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])):
        try:
            unknowns[view] = reset_test(folder / f"reset_{view}", sources, options)
        except (LogError, OSError) as error:
            print(f"logic: the reset test on the {view} did not run whole: {error}", file=sys.stderr)
            complete = False
    if len(unknowns) == 2:
        print(f"reset_unknowns = {sum(unknowns.values())}")
        for view, count in unknowns.items():
            print(f"reset_unknowns_{view} = {count}")
        print(f"reset_samples = {2 * RESET_SAMPLES}")

    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
