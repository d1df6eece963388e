"""The datasheet's curves, from the result folders of make trip_curves, overdrive, yield and montecarlo."""
import argparse
import datetime
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.lilvane import CODES, ParameterError, load
from model.trim_yield import LIMIT, trim

CORNERS = {"tt_027C_1v80": "tt, 27 C, 1.80 V", "ss_m40C_1v62": "ss, -40 C, 1.62 V",
           "ff_085C_1v98": "ff, 85 C, 1.98 V", "fs_085C_1v62": "fs, 85 C, 1.62 V",
           "sf_m40C_1v98": "sf, -40 C, 1.98 V"}
COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:orange", "tab:green")))
OVERDRIVES = {"10mv": 10e-3, "1mv": 1e-3, "100uv": 100e-6, "10uv": 10e-6}
FIGURE = re.compile(r"(\w+) = ([-+0-9.eE]+)$")
DIES = 10000
SEED = 1


class ResultError(ValueError):
    pass


def figures(path, names):
    """The named figures that a bench printed into its command.log, each exactly once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ResultError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        if match := FIGURE.match(line.strip()):
            name, value = match.groups()
            if name in names:
                if name in found:
                    raise ResultError(f"{path} prints {name} twice")
                found[name] = float(value)
    if missing := [name for name in names if name not in found]:
        raise ResultError(f"{path} prints no {', '.join(missing)}")
    return found


def bench_log(folder, bench, corner):
    """The command.log of a bench's one run at a corner, vcm 0.45 V."""
    path = Path(folder) / "spec" / bench / f"{corner}_vcm_0.45" / "command.log"
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    return path


def day(path):
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


def model(folder):
    path = Path(folder) / "model_parameters.json"
    try:
        return load(path), day(path)
    except ParameterError as error:
        raise ResultError(str(error)) from error


def offsets(folder):
    """The untrimmed offset of every sample of a mismatch run, in volts."""
    logs = sorted(Path(folder).glob("spec/offset/*_sample_*/command.log"))
    if not logs:
        raise ResultError(f"{folder} holds no samples of bench offset")
    return np.array([figures(log, ["offset_mv"])["offset_mv"] * 1e-3 for log in logs]), day(logs[-1])


def source(text):
    plt.figtext(0.01, 0.01, text, fontsize=6.5, color="dimgray", ha="left", va="bottom")


def trip_curve(runs, models, png):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True, height_ratios=(3, 1.4))
    days = set()
    for corner, label in CORNERS.items():
        log = bench_log(runs / corner, "trip_curve", corner)
        names = [f"clocked_trip{code}_mv" for code in range(CODES)]
        measured = np.array([figures(log, names)[name] for name in names])
        days.add(day(log))
        predicted = models[corner][0].trips() * 1e3
        top.plot(range(CODES), measured, "o", ms=3, color=COLOURS[corner], label=label)
        top.plot(range(CODES), predicted, "-", lw=0.8, color=COLOURS[corner])
        bottom.plot(range(CODES), (measured - predicted) * 1e3, "o-", ms=2.5, lw=0.6, color=COLOURS[corner])
    top.set_ylabel("Clocked trip point (mV)")
    top.set_title("Trip point against trim code, vcm 0.45 V", fontsize=10)
    top.grid(alpha=0.3)
    top.legend(fontsize=7, title="Points transistors, lines model", title_fontsize=7)
    bottom.set_xlabel("Trim code")
    bottom.set_ylabel("Transistors less\nmodel (uV)", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"Transistors: make trip_curves of {', '.join(sorted(days))}, extracted core with bias, "
                f"DAC and test switches as schematics.\nModel: make yield of {models['tt_027C_1v80'][1]}.",
                fontsize=6.5, color="dimgray")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(png, dpi=100)
    plt.close(figure)


def decision_time(runs, models, png):
    plt.figure(figsize=(6.4, 4.4))
    days = set()
    span = np.logspace(-6, -2, 50)
    for corner, label in CORNERS.items():
        log = bench_log(runs / corner, "overdrive", corner)
        measured = figures(log, [f"decision_{name}_ns" for name in OVERDRIVES])
        days.add(day(log))
        comparator, made = models[corner]
        overdrives = list(OVERDRIVES.values())
        plt.semilogx(overdrives, [measured[f"decision_{name}_ns"] for name in OVERDRIVES], "o", ms=4,
                     color=COLOURS[corner], label=label)
        plt.semilogx(span, comparator.decision_time(span) * 1e9, "-", lw=0.8, color=COLOURS[corner])
    plt.axhline(4.0, color="gray", ls="--", lw=0.8)
    plt.text(2e-3, 3.8, "limit at 1 mV", fontsize=7, color="gray")
    plt.xlabel("Overdrive (V)")
    plt.ylabel("Clock edge to valid output (ns)")
    plt.title("Decision time against overdrive, code 16, vcm 0.45 V", fontsize=10)
    plt.grid(alpha=0.3, which="both")
    plt.legend(fontsize=7, title="Points transistors, lines model", title_fontsize=7)
    source(f"Transistors: make overdrive of {', '.join(sorted(days))}, extracted core with bias, DAC and test "
           f"switches as schematics.\nModel: make yield of {models['tt_027C_1v80'][1]}.")
    plt.tight_layout(rect=(0, 0.06, 1, 1))
    plt.savefig(png, dpi=100)
    plt.close()


def offset_and_residual(montecarlo, models, png):
    samples, made = offsets(montecarlo)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6))
    left.hist(samples * 1e3, bins=np.arange(-6, 6.01, 0.5), color="tab:blue", edgecolor="white")
    left.set_xlabel("Untrimmed offset (mV)")
    left.set_ylabel("Samples")
    left.set_title(f"{len(samples)} samples, sigma {np.std(samples, ddof=1) * 1e3:.2f} mV", fontsize=9)
    bins = np.arange(0, 0.901, 0.025)
    for corner, label in CORNERS.items():
        comparator, _ = models[corner]
        residuals = trim(comparator, DIES, np.random.default_rng(SEED))["residuals"]
        right.hist(residuals * 1e3, bins=bins, histtype="step", color=COLOURS[corner], label=label)
    right.axvline(LIMIT * 1e3, color="gray", ls="--", lw=0.8)
    right.set_xlabel("Offset after trim (mV)")
    right.set_ylabel("Dies")
    right.set_title(f"Tester's trim, {DIES:,} model dies a corner", fontsize=9)
    right.legend(fontsize=6)
    figure.text(0.01, 0.01, f"Left: make montecarlo of {made}, 100 mismatch samples at tt with seed 1, extracted "
                f"core, clocked.\nRight: model/trim_yield.py, search in test mode, seed {SEED}, parameters of "
                f"make yield of {models['tt_027C_1v80'][1]}.", fontsize=6.5, color="dimgray")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(arguments)
    build = arguments.build
    try:
        models = {corner: model(build / "yield" / corner) for corner in CORNERS}
        trip_curve(build / "trip_curve", models, arguments.out / "trip_curve.png")
        decision_time(build / "overdrive", models, arguments.out / "decision_time.png")
        offset_and_residual(build / "montecarlo", models, arguments.out / "offset_histogram.png")
    except ResultError as error:
        parser.exit(1, f"plots: {error}\n")


if __name__ == "__main__":
    main()
