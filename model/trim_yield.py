import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
from scipy.special import ndtr

from model.lilvane import BITS, CODES, ParameterError, load

DECISIONS = 64
HALF = DECISIONS // 2

# Limit of row residual_offset
LIMIT = 0.8e-3


def draw_dies(comparator, dies, generator):
    """Each die's offset about the systematic trip point, and its group currents from one draw per unit source."""
    offsets = generator.normal(0.0, comparator.offset_sigma(), dies)
    units = generator.normal(1.0, comparator.unit_current_sigma(), (dies, CODES - 1))
    first = 2 ** np.arange(BITS) - 1
    group_currents = comparator.unit_currents() * np.add.reduceat(units, first, axis=1)
    return offsets, group_currents


def die_trips(comparator, offsets, group_currents):
    """Trip points of every die at every code, one die a row."""
    return offsets[:, np.newaxis] + comparator.trip(np.arange(CODES), group_currents[:, np.newaxis, :])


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


def choose(lower, lower_ones, upper, upper_ones):
    """The code whose count is nearer 32. A tie, most often 64 against 0, keeps the lower code."""
    lower, upper = np.asarray(lower), np.asarray(upper)
    nearer_upper = np.abs(np.asarray(upper_ones) - HALF) < np.abs(np.asarray(lower_ones) - HALF)
    return np.where(nearer_upper, upper, lower)


def trim(comparator, dies, generator):
    """Residual offsets of the nearer-32 rule and of the blind choice of the search's code."""
    offsets, group_currents = draw_dies(comparator, dies, generator)
    trips = die_trips(comparator, offsets, group_currents)
    noise = comparator.noise()
    rows = np.arange(dies)

    found = search(trips, noise, generator)

    # Both codes around the transition, counted again
    upper = np.minimum(found + 1, CODES - 1)
    lower_ones = count(trips[rows, found], noise, generator)
    upper_ones = count(trips[rows, upper], noise, generator)
    chosen = choose(found, lower_ones, upper, upper_ones)

    return {"nearer": np.abs(trips[rows, chosen]), "blind": np.abs(trips[rows, found])}


def statistics(residuals):
    residuals = np.asarray(residuals, dtype=float)
    return {"mean_mv": 1e3 * residuals.mean(),
            "p50_mv": 1e3 * np.percentile(residuals, 50),
            "p99_mv": 1e3 * np.percentile(residuals, 99),
            "p99_9_mv": 1e3 * np.percentile(residuals, 99.9),
            "max_mv": 1e3 * residuals.max(),
            "over_limit_percent": 100 * np.mean(residuals > LIMIT)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The tester's trim procedure on model dies, one parameter file "
                                                 "a corner.")
    parser.add_argument("files", nargs="+", type=Path)
    parser.add_argument("--dies", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(arguments)
    if arguments.dies < 1:
        parser.error(f"--dies must be 1 or more, not {arguments.dies}")

    try:
        comparators = [load(path) for path in arguments.files]
    except ParameterError as error:
        parser.exit(1, f"trim_yield: {error}\n")
    corners = [comparator.corner for comparator in comparators]
    if len(set(corners)) != len(corners):
        parser.exit(1, f"trim_yield: each file must be a corner of its own, not {corners}\n")

    print(f"dies = {arguments.dies}")
    print(f"seed = {arguments.seed}")
    print(f"limit_mv = {LIMIT * 1e3:g}")

    # Each corner starts from the seed, so its figures do not depend on the other files
    for comparator in comparators:
        generator = np.random.default_rng(arguments.seed)
        residuals = trim(comparator, arguments.dies, generator)
        print()
        print(f"{comparator.corner}_step_mv = {comparator.step() * 1e3:.4f}")
        print(f"{comparator.corner}_offset_sigma_mv = {comparator.offset_sigma() * 1e3:.4f}")
        print(f"{comparator.corner}_noise_uv = {comparator.noise() * 1e6:.2f}")
        for rule in ("nearer", "blind"):
            for name, value in statistics(residuals[rule]).items():
                print(f"{comparator.corner}_{rule}_{name} = {value:.4f}")


if __name__ == "__main__":
    main()
