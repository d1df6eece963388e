import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from benches.logic_protocol import Die, Reference, coverage, plan
from model.lilvane import load

# outp turns at the decision time that the specification allows, and the tester changes its inputs 2 ns later,
# so the falling edge that first sees a new code takes a decision made with the old one.
DECISION_NS = 4
TESTER_NS = 6
SETTLE_NS = 1
SAMPLE_NS = 5


class Checks:
    def __init__(self, path):
        self.log = open(path, "w")
        self.made = 0

    def record(self, passed, text):
        self.made += 1
        self.log.write(f"check {'pass' if passed else 'fail'} {text}\n")

    def outputs(self, dut, expected, where):
        ones, done = expected
        got_ones, got_done = str(dut.ones.value), str(dut.done.value)
        passed = got_ones == f"{ones:07b}" and got_done == str(int(done))
        self.record(passed, f"{get_sim_time('ns'):.0f} ns {where}: expected ones {ones} done "
                            f"{int(done)}, got ones {got_ones} done {got_done}")

    def close(self):
        self.log.write(f"finished {self.made} checks\n")
        self.log.close()


@cocotb.test()
async def counter(dut):
    comparator = load(Path(os.environ["LOGIC_PARAMETERS"]))
    die = Die(comparator, np.random.default_rng(int(os.environ["LOGIC_SEED"])))
    phases = plan(die.transition())
    checks = Checks(os.environ["LOGIC_CHECKS"])
    reference = Reference()
    counts = []

    # Tester's inputs
    inputs = phases[0]

    def drive(phase):
        dut.rst_n.value = phase.rst_n
        dut.test.value = phase.test
        dut.trim.value = phase.code

    drive(inputs)
    dut.outp.value = 0
    Clock(dut.clk, 20, unit="ns").start(start_high=False)

    for phase in phases:
        for cycle in range(phase.cycles):
            await RisingEdge(dut.clk)
            decision = die.decide(inputs.code)
            await Timer(DECISION_NS, unit="ns")
            dut.outp.value = decision

            if cycle == 0:
                await Timer(TESTER_NS - DECISION_NS, unit="ns")
                inputs = phase
                drive(inputs)
                await Timer(SETTLE_NS, unit="ns")
                checks.outputs(dut, reference.outputs(inputs.rst_n), f"{phase.name}, step")

            await FallingEdge(dut.clk)
            was_done = reference.done
            reference.edge(inputs.rst_n, inputs.test, inputs.code, decision)
            if reference.done and not was_done:
                counts.append(reference.ones)
            await Timer(SAMPLE_NS, unit="ns")
            checks.outputs(dut, reference.outputs(), f"{phase.name}, edge {cycle + 1}")

    # Completed counts
    for name, seen in coverage(counts).items():
        checks.record(seen, f"{name} among the counts {counts}")
    checks.log.write(f"completed counts:{''.join(f' {count}' for count in counts)}\n")
    checks.close()
