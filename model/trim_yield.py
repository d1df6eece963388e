import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
from scipy.special import ndtr

from model.lilvane import BITS, CODES, ParameterError, load

DECISIONS = 64
HALF = DECISIONS // 2

# Goal of the production trim, and the limits of rows residual_offset and trim_step
GOAL = 0.6e-3
LIMIT = 0.8e-3
STEP_LIMIT = 1.0e-3

# Four fold units into a five-unit diode set the current of every sink unit
SINK_MIRROR = (4, 5)

# The MSB carry, from code 15 to code 16
CARRY = CODES // 2 - 1


def draw_dies(comparator, dies, generator):
    """Each die's offset about the systematic trip point, and its DAC currents.

    Group k is one device of 2^k units, whose mismatch the kit divides by the square root of 2^k. A half unit is two
    units in series. The sink mirror's error scales every sink of a die alike.
    """
    fold_sigma, sink_sigma = comparator.unit_current_sigmas()
    units = 2.0 ** np.arange(BITS)
    offsets = generator.normal(0.0, comparator.offset_sigma(), dies)
    mirror = generator.normal(1.0, np.hypot(fold_sigma / np.sqrt(SINK_MIRROR[0]), sink_sigma / np.sqrt(SINK_MIRROR[1])),
                              dies)
    currents = {
        "fold": comparator.fold_currents * generator.normal(1.0, fold_sigma / np.sqrt(units), (dies, BITS)),
        "sink": comparator.sink_currents * mirror[:, np.newaxis]
        * generator.normal(1.0, sink_sigma / np.sqrt(units), (dies, BITS)),
    }
    for name, nominal, sigma, scale in (("fold", comparator.test_fold_current, fold_sigma, 1.0),
                                        ("sink", comparator.test_sink_current, sink_sigma, mirror)):
        for half in ("test", "balance"):
            currents[f"{half}_{name}"] = nominal * scale * generator.normal(1.0, sigma / np.sqrt(2), dies)
    return offsets, currents


def die_trips(comparator, offsets, currents, test=False):
    """Trip points of every die at every code, one die a row."""
    codes = np.arange(CODES)
    per_die = {name: np.asarray(value)[:, np.newaxis, ...] for name, value in currents.items()}
    return offsets[:, np.newaxis] + comparator.trip(codes, test, currents=per_die)


def count(trips, noise, generator):
    """Ones over 64 decisions with both inputs on one pin, so the differential input is 0."""
    return generator.binomial(DECISIONS, ndtr((0.0 - trips) / noise))


def search(trips, noise, generator):
    """Binary search of five counts, MSB first, for the highest code that still reads half ones or more."""
    dies = np.arange(len(trips))
    code = np.zeros(len(trips), dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        ones = count(trips[dies, trial], noise, generator)
        code = np.where(ones >= HALF, trial, code)
    return code


def trim(comparator, dies, generator):
    """Each die's residual at the code that the search finds in test mode, and its steps in normal use."""
    offsets, currents = draw_dies(comparator, dies, generator)
    trips = die_trips(comparator, offsets, currents)
    found = search(die_trips(comparator, offsets, currents, test=True), comparator.noise(), generator)
    return {"residuals": np.abs(trips[np.arange(dies), found]), "steps": np.diff(trips, axis=1)}


def statistics(residuals):
    residuals = np.asarray(residuals, dtype=float)
    return {"mean_mv": 1e3 * residuals.mean(),
            "p50_mv": 1e3 * np.percentile(residuals, 50),
            "p99_mv": 1e3 * np.percentile(residuals, 99),
            "p99_9_mv": 1e3 * np.percentile(residuals, 99.9),
            "max_mv": 1e3 * residuals.max(),
            "over_goal_percent": 100 * np.mean(residuals > GOAL),
            "over_limit_percent": 100 * np.mean(residuals > LIMIT)}


def step_statistics(steps, nominal):
    """The largest step of each die, summarised, and the MSB carry's spread in % of the nominal step, one sigma."""
    steps = np.asarray(steps, dtype=float)
    largest = steps.max(axis=1)
    return {"largest_step_p50_mv": 1e3 * np.percentile(largest, 50),
            "largest_step_max_mv": 1e3 * largest.max(),
            "step_over_limit_percent": 100 * np.mean(largest > STEP_LIMIT),
            "carry_sigma_percent": 100 * np.std(steps[:, CARRY]) / nominal}


def label(comparator, mode=""):
    return f"{mode + '_' if mode else ''}{comparator.corner}_vcm_{comparator.vcm:g}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The tester's trim procedure on model dies, one parameter file "
                                                 "a corner and common mode.")
    parser.add_argument("files", nargs="+", type=Path)
    parser.add_argument("--dies", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mode", default="", help="a name set before each figure, such as fast")
    arguments = parser.parse_args(arguments)
    if arguments.dies < 1:
        parser.error(f"--dies must be 1 or more, not {arguments.dies}")

    try:
        comparators = [load(path) for path in arguments.files]
    except ParameterError as error:
        parser.exit(1, f"trim_yield: {error}\n")
    if arguments.mode and not arguments.mode.isidentifier():
        parser.error(f"--mode must be a plain name, not {arguments.mode!r}")
    labels = [label(comparator, arguments.mode) for comparator in comparators]
    if len(set(labels)) != len(labels):
        parser.exit(1, f"trim_yield: each file must be a corner and common mode of its own, not {labels}\n")

    print(f"dies = {arguments.dies}")
    print(f"seed = {arguments.seed}")
    print(f"goal_mv = {GOAL * 1e3:g}")
    print(f"limit_mv = {LIMIT * 1e3:g}")

    # Each file starts from the seed, so its figures do not depend on the other files
    for comparator, name in zip(comparators, labels):
        generator = np.random.default_rng(arguments.seed)
        result = trim(comparator, arguments.dies, generator)
        fold_sigma, sink_sigma = comparator.unit_current_sigmas()
        print()
        print(f"{name}_step_mv = {comparator.step() * 1e3:.4f}")
        print(f"{name}_test_shift_steps = {comparator.test_shift() / comparator.step():.4f}")
        print(f"{name}_offset_sigma_mv = {comparator.offset_sigma() * 1e3:.4f}")
        print(f"{name}_noise_uv = {comparator.noise() * 1e6:.2f}")
        print(f"{name}_fold_unit_sigma_percent = {fold_sigma * 100:.3f}")
        print(f"{name}_sink_unit_sigma_percent = {sink_sigma * 100:.3f}")
        for figure, value in statistics(result["residuals"]).items():
            print(f"{name}_{figure} = {value:.4f}")
        for figure, value in step_statistics(result["steps"], comparator.step()).items():
            print(f"{name}_{figure} = {value:.4f}")


if __name__ == "__main__":
    main()
