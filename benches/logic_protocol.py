from collections import namedtuple

import numpy as np

from model.lilvane import CODES
from model.trim_yield import die_trips, draw_dies

SKIPPED = 2
COUNTED = 64

# Checks on the completed counts, beside one check a cycle and one after each of the tester's steps
COVERAGE = ("a count of 64", "a count of 0", "a count between 0 and 64")

Phase = namedtuple("Phase", "name rst_n test code cycles")


class Reference:
    """The counting protocol, one falling edge of clk at a time."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.code = None
        self.skipped = 0
        self.counted = 0
        self.ones = 0

    @property
    def done(self):
        return self.counted == COUNTED

    def edge(self, rst_n, test, code, outp):
        if not rst_n or not test:
            self.clear()
            return

        # A new code, or the first edge in test mode, restarts with this decision as the first skipped one
        if code != self.code:
            self.clear()
            self.code = code
        if self.skipped < SKIPPED:
            self.skipped += 1
        elif self.counted < COUNTED:
            self.counted += 1
            self.ones += outp

    def outputs(self, rst_n=1):
        """ones and done now. The reset is asynchronous, so a low rst_n clears them between edges too."""
        if not rst_n:
            return 0, False
        return self.ones, self.done


class Die:
    """One model die whose decisions take a seeded noise draw each."""

    def __init__(self, comparator, generator):
        offsets, group_currents = draw_dies(comparator, 1, generator)
        self.trips = die_trips(comparator, offsets, group_currents)[0]
        self.noise = comparator.noise()
        self.generator = generator

    def decide(self, code):
        """Both inputs on one pin, as in test mode, so the differential input is 0."""
        return int(0.0 - self.trips[code] + self.generator.normal(0.0, self.noise) > 0)

    def transition(self):
        return int(np.argmin(np.abs(self.trips)))


def plan(transition):
    """The tester's steps, each named by what the counter sees at its first falling edge.

    Codes 0 and 31 read 64 and no ones on any die, and the transition code reads counts between.
    """
    full, empty, middle = 0, CODES - 1, transition
    return [
        Phase("reset", 0, 1, full, 3),
        Phase("release", 1, 1, full, 70),
        Phase("code change after done", 1, 1, empty, 70),
        Phase("code change to the transition", 1, 1, middle, 86),
        Phase("code change after a long hold", 1, 1, full, 30),
        Phase("code change in mid-count", 1, 1, middle, 65),
        Phase("code change on the 64th decision", 1, 1, empty, 66),
        Phase("code change on the cycle after done", 1, 1, middle, 40),
        Phase("test falls in mid-count", 1, 0, middle, 3),
        Phase("test rises", 1, 1, middle, 70),
        Phase("test falls after done", 1, 0, middle, 3),
        Phase("test rises with a new code", 1, 1, full, 20),
        Phase("reset in mid-count", 0, 1, full, 2),
        Phase("release on the transition", 1, 1, middle, 70),
        Phase("test falls", 1, 0, full, 2),
        Phase("code change while test is low", 1, 0, middle, 2),
        Phase("test rises on the transition", 1, 1, middle, 68),
    ]


def expected_checks(phases):
    return sum(phase.cycles for phase in phases) + len(phases) + len(COVERAGE)


def coverage(counts):
    """Whether each count of COVERAGE occurred among the completed counts."""
    return {"a count of 64": COUNTED in counts,
            "a count of 0": 0 in counts,
            "a count between 0 and 64": any(0 < count < COUNTED for count in counts)}
