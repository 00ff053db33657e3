# emelna_sar testbench

import importlib.util
import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

# Load the calibration equations by their path: where the benches are
# importable, benches/model.py shadows the name model
EQUATIONS = Path(__file__).resolve().parents[2] / "model" / "equations.py"
_spec = importlib.util.spec_from_file_location("emelna_equations", EQUATIONS)
equations = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(equations)

PERIOD_NS = 1000
INPUT_PHASE_NS = 100
RESET_CODE = 0b10000
DONE_EDGE = 8
SEED = 2404
FIXED_TARGETS = [0, 31, 16, 15, 1, 30, 19]
TEMPERATURES_C = [0, 17.5, 27, 35, 52.5, 70]
LOAD_SPREAD = [0.8, 1.0, 1.2]


def as_int(value):
    if isinstance(value, LogicArray):
        return value.to_unsigned()
    return int(value)


def drop_between(code, parameters=equations.DEFAULTS):
    """Target voltage on which the model's search ends exactly on a code."""
    below = equations.replica_drop(code, parameters=parameters)
    if code == 31:
        return below + equations.replica_drop(1, parameters=parameters) - equations.replica_drop(0, parameters=parameters)
    return (below + equations.replica_drop(code + 1, parameters=parameters)) / 2


def reference_search(target):
    """Trial codes after the load and after each decision, MSB first."""
    code = RESET_CODE
    trials = [code]
    for bit in range(4, -1, -1):
        if code > target:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
        trials.append(code)
    return trials


class SearchModel:
    """Cycle model of the search logic, written from its description."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.enable_meta = 0
        self.enable_sync = 0
        self.enable_last = 0
        self.code = RESET_CODE
        self.bit = None
        self.done = 0
        self.half = 0

    def clock(self, enable, compare):
        rise = self.enable_sync and not self.enable_last
        fall = self.enable_last and not self.enable_sync

        if rise:
            self.code, self.bit, self.done, self.half = RESET_CODE, 4, 0, 0
        elif fall:
            if self.bit is not None:
                self.code, self.bit, self.half = RESET_CODE, None, 0
            self.done = 0
        elif self.bit is not None:
            if compare:
                self.code &= ~(1 << self.bit)
            if self.bit == 0:
                self.bit = None
                self.done = self.half = 1
            else:
                self.bit -= 1
                self.code |= 1 << self.bit

        self.enable_last = self.enable_sync
        self.enable_sync = self.enable_meta
        self.enable_meta = enable

    def outputs(self):
        return (self.code, self.done, self.half)


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.parameters = equations.DEFAULTS
        self.target_volts = drop_between(0)
        self.checks = 0
        self.failed = []
        self.edges = 0
        self.model = SearchModel()
        self.clock = Clock(dut.CLK, PERIOD_NS, unit="ns")
        self.comparator = None
        self.monitor = None

    # Record one check
    def expect(self, label, actual, expected):
        self.checks += 1
        if actual != expected:
            message = f"{self.name}: {label}: got {actual}, expected {expected}"
            self.failed.append(message)
            self.dut._log.error(message)

    def outputs(self):
        values = (self.dut.CODE.value, self.dut.DONE.value, self.dut.HALF.value)
        if not all(value.is_resolvable for value in values):
            return tuple(str(value) for value in values)
        return tuple(as_int(value) for value in values)

    # Start from power-down with the clock running
    async def start(self, enable=0):
        self.dut.CLK.value = 0
        self.dut.EN.value = enable
        self.dut.CMP.value = 0
        self.dut.PD.value = 1
        await Timer(10, unit="ns")
        self.model.reset()
        self.expect("outputs in power-down", self.outputs(), (RESET_CODE, 0, 0))
        self.clock.start(start_high=False)
        self.comparator = cocotb.start_soon(self._compare())
        self.monitor = cocotb.start_soon(self._follow_model())

    async def power_up(self):
        await self.start()
        await self.after_edge()
        self.dut.PD.value = 0
        await self.idle(4)

    # Aim the search at a code through the model's replica drop
    @property
    def target(self):
        return self.target_code

    @target.setter
    def target(self, code):
        self.target_code = code
        self.target_volts = drop_between(code, self.parameters)

    # Stand in for the replica and the latch, which decides on the falling edge
    async def _compare(self):
        while True:
            await FallingEdge(self.dut.CLK)
            code = self.dut.CODE.value
            half = self.dut.HALF.value
            if not (code.is_resolvable and half.is_resolvable):
                self.dut.CMP.value = 0
                continue
            drop = equations.replica_drop(as_int(code), bool(as_int(half)), self.parameters)
            self.dut.CMP.value = int(drop > self.target_volts)

    # Compare every rising edge with the model
    async def _follow_model(self):
        while True:
            await RisingEdge(self.dut.CLK)
            enable = self.dut.EN.value
            compare = self.dut.CMP.value
            if self.dut.PD.value:
                self.model.reset()
            else:
                self.model.clock(int(enable), int(compare))
            await ReadOnly()
            self.edges += 1
            self.expect(f"edge {self.edges} against the model", self.outputs(), self.model.outputs())

    # Wait for a rising edge and let the outputs settle
    async def edge(self):
        await RisingEdge(self.dut.CLK)
        await ReadOnly()
        return self.outputs()

    # Move to a point after the next rising edge
    async def after_edge(self, delay_ns=INPUT_PHASE_NS):
        await RisingEdge(self.dut.CLK)
        await Timer(delay_ns, unit="ns")

    async def idle(self, periods):
        for _ in range(periods):
            await self.after_edge()

    # Run one search from an EN edge and return the outputs at each edge
    async def search(self, target, edges=DONE_EDGE + 2, delay_ns=INPUT_PHASE_NS):
        if target is not None:
            self.target = target
        await self.after_edge(delay_ns)
        self.dut.EN.value = 1
        trace = []
        for _ in range(edges):
            trace.append(await self.edge())
        await Timer(INPUT_PHASE_NS, unit="ns")
        return trace

    def check_search(self, label, trace, target):
        trials = reference_search(target)
        for index, trial in enumerate(trials):
            self.expect(f"{label}: code after edge {index + 3}", trace[index + 2][0], trial)
        for index in range(DONE_EDGE - 1):
            self.expect(f"{label}: DONE low at edge {index + 1}", trace[index][1], 0)

        # HALF belongs to the last search until the new one starts
        for index in range(2, DONE_EDGE - 1):
            self.expect(f"{label}: HALF low at edge {index + 1}", trace[index][2], 0)
        self.expect(f"{label}: final code", trace[DONE_EDGE - 1], (target, 1, 1))
        for index in range(DONE_EDGE, len(trace)):
            self.expect(f"{label}: held at edge {index + 1}", trace[index], (target, 1, 1))

    # Drop EN and wait until DONE is cleared
    async def release(self, periods=3):
        self.dut.EN.value = 0
        for _ in range(periods):
            await self.after_edge()

    def finish(self):
        self.dut._log.info("%s: %d checks, %d failed", self.name, self.checks, len(self.failed))
        record = os.environ.get("EMELNA_CHECK_RECORD")
        if record:
            with open(record, "a") as stream:
                entry = {"test": self.name, "checks": self.checks, "failed": self.failed}
                stream.write(json.dumps(entry) + "\n")
        assert not self.failed, f"{len(self.failed)} failed checks"


@cocotb.test()
async def reset_state(dut):
    bench = Bench(dut, "reset_state")
    await bench.start()

    # Hold PD with the clock running and EN high
    dut.EN.value = 1
    for index in range(4):
        bench.expect(f"PD held, edge {index + 1}", await bench.edge(), (RESET_CODE, 0, 0))
    await Timer(INPUT_PHASE_NS, unit="ns")

    # Finish a search away from the reset code
    dut.EN.value = 0
    await Timer(200, unit="ns")
    dut.PD.value = 0
    await bench.idle(4)
    trace = await bench.search(5)
    bench.check_search("search before PD", trace, 5)

    # Assert PD between edges
    await Timer(300, unit="ns")
    dut.PD.value = 1
    await Timer(5, unit="ns")
    bench.model.reset()
    bench.expect("PD after a search, no clock edge", bench.outputs(), (RESET_CODE, 0, 0))

    # Assert PD in the middle of a search
    await bench.after_edge()
    dut.EN.value = 0
    await bench.after_edge()
    dut.PD.value = 0
    await bench.idle(4)
    trace = await bench.search(2, edges=5)
    dut.PD.value = 1
    await Timer(5, unit="ns")
    bench.model.reset()
    bench.expect("search was under way", trace[-1][1:], (0, 0))
    bench.expect("PD in a search, no clock edge", bench.outputs(), (RESET_CODE, 0, 0))
    for index in range(3):
        bench.expect(f"PD in a search, edge {index + 1}", await bench.edge(), (RESET_CODE, 0, 0))
    await Timer(INPUT_PHASE_NS, unit="ns")

    bench.finish()


@cocotb.test()
async def search_targets(dut):
    bench = Bench(dut, "search_targets")
    await bench.power_up()

    # Search fixed and seeded targets
    generator = random.Random(SEED)
    targets = FIXED_TARGETS + [generator.randrange(32) for _ in range(8)]
    for target in targets:
        dut._log.info("search for target %d", target)
        trace = await bench.search(target)
        bench.check_search(f"target {target}", trace, target)
        await bench.release(4)

    bench.finish()


@cocotb.test()
async def done_timing(dut):
    bench = Bench(dut, "done_timing")
    await bench.power_up()

    # Raise EN at several phases of the clock
    for phase_ns in (20, 100, 500, 980):
        bench.target = 11
        await bench.after_edge(phase_ns)
        dut.EN.value = 1
        start_ns = get_sim_time(unit="ns")
        done_edge = None
        for index in range(DONE_EDGE + 4):
            code, done, half = await bench.edge()
            if done == 1 and done_edge is None:
                done_edge = index + 1
                delay_us = (get_sim_time(unit="ns") - start_ns) / 1000
        bench.expect(f"EN at {phase_ns} ns: rising edge that sets DONE", done_edge, DONE_EDGE)
        if done_edge is not None:
            dut._log.info("EN at %d ns after an edge: DONE after %.3f us", phase_ns, delay_us)
            bench.expect(f"EN at {phase_ns} ns: DONE within 9 us", delay_us <= 9.0, True)
            bench.expect(f"EN at {phase_ns} ns: DONE after 7 us", delay_us > 7.0, True)
        await Timer(INPUT_PHASE_NS, unit="ns")
        await bench.release(4)

    bench.finish()


@cocotb.test()
async def enable_drop(dut):
    bench = Bench(dut, "enable_drop")
    await bench.power_up()

    # Drop EN after a given edge of the search
    for drop_edge in (2, 3, 4, 5):
        bench.target = 9
        await bench.after_edge()
        dut.EN.value = 1
        trace = []
        for index in range(drop_edge):
            trace.append(await bench.edge())
        await Timer(INPUT_PHASE_NS, unit="ns")
        dut.EN.value = 0
        for index in range(8):
            trace.append(await bench.edge())
        await Timer(INPUT_PHASE_NS, unit="ns")

        label = f"EN dropped after edge {drop_edge}"
        bench.expect(f"{label}: DONE never high", max(step[1] for step in trace), 0)
        bench.expect(f"{label}: HALF never high", max(step[2] for step in trace), 0)
        bench.expect(f"{label}: reset code three edges after the drop", trace[drop_edge + 2][0], RESET_CODE)
        for index in range(drop_edge + 2, len(trace)):
            bench.expect(f"{label}: reset code held at edge {index + 1}", trace[index], (RESET_CODE, 0, 0))

    # Drop EN so late that the search finishes first
    bench.target = 9
    trace = await bench.search(9, edges=6)
    dut.EN.value = 0
    for index in range(6):
        trace.append(await bench.edge())
    await Timer(INPUT_PHASE_NS, unit="ns")
    bench.expect("EN dropped after edge 6: DONE set at edge 8", trace[7], (9, 1, 1))
    bench.expect("EN dropped after edge 6: DONE cleared at edge 9", trace[8], (9, 0, 1))

    bench.finish()


@cocotb.test()
async def second_search(dut):
    bench = Bench(dut, "second_search")
    await bench.power_up()

    # Finish a first search
    trace = await bench.search(9)
    bench.check_search("first search", trace, 9)

    # Keep EN low for exactly three periods
    bench.target = 22
    dut.EN.value = 0
    low = []
    for index in range(3):
        low.append(await bench.edge())
    await Timer(INPUT_PHASE_NS, unit="ns")
    bench.expect("DONE cleared three edges after EN falls", low[2], (9, 0, 1))
    dut.EN.value = 1

    # Watch the second search
    trace = []
    for index in range(DONE_EDGE + 2):
        trace.append(await bench.edge())
    await Timer(INPUT_PHASE_NS, unit="ns")
    stale = sum(1 for step in trace if step[1] == 1 and step[0] != 22)
    bench.expect("old result never shown as done", stale, 0)
    bench.expect("code and HALF held until the new search", trace[1], (9, 0, 1))
    bench.check_search("second search", trace, 22)

    # Repeat with EN low for more than three periods
    bench.target = 3
    await bench.release(5)
    trace = await bench.search(3)
    bench.check_search("third search", trace, 3)

    bench.finish()


@cocotb.test()
async def enable_at_power_up(dut):
    bench = Bench(dut, "enable_at_power_up")
    await bench.start(enable=1)
    bench.target = 26
    await bench.idle(3)

    # Release PD with EN already high
    dut.PD.value = 0
    trace = []
    for index in range(DONE_EDGE + 16):
        trace.append(await bench.edge())
    await Timer(INPUT_PHASE_NS, unit="ns")
    bench.check_search("EN high at PD release", trace, 26)
    starts = sum(1 for index in range(1, len(trace)) if trace[index][0] == RESET_CODE and trace[index - 1][0] != RESET_CODE)
    bench.expect("one search only", starts, 0)

    bench.finish()


@cocotb.test()
async def hold_without_clock(dut):
    bench = Bench(dut, "hold_without_clock")
    await bench.power_up()

    # Stop the clock in the middle of a search
    bench.target = 13
    trace = await bench.search(13, edges=5)
    frozen = trace[-1]
    bench.comparator.cancel()
    bench.monitor.cancel()
    bench.clock.stop()
    dut.CLK.value = 0

    # Toggle EN and CMP with no clock
    for step in range(20):
        dut.EN.value = int(step % 3 == 0)
        dut.CMP.value = step % 2
        await Timer(700, unit="ns")
        bench.expect(f"held in a search, step {step}", bench.outputs(), frozen)

    # Stop the clock after a search, high this time
    await bench.power_up()
    trace = await bench.search(13)
    bench.check_search("search before the stop", trace, 13)
    frozen = trace[-1]
    bench.comparator.cancel()
    bench.monitor.cancel()
    bench.clock.stop()
    dut.CLK.value = 1
    for step in range(20):
        dut.EN.value = step % 2
        dut.CMP.value = int(step % 3 == 0)
        await Timer(700, unit="ns")
        bench.expect(f"held after a search, step {step}", bench.outputs(), frozen)

    bench.finish()


@cocotb.test()
async def search_over_temperature(dut):
    bench = Bench(dut, "search_over_temperature")
    await bench.power_up()

    # Search the PTAT target of the model at each temperature and load spread
    for spread in LOAD_SPREAD:
        parameters = dict(equations.DEFAULTS, r_rep=spread * equations.DEFAULTS["r_rep"])
        for temperature_c in TEMPERATURES_C:
            expected = equations.settled_code(temperature_c, parameters)
            bench.parameters = parameters
            bench.target_code = expected
            bench.target_volts = equations.target(temperature_c, parameters)
            dut._log.info("R_rep x %.1f at %.1f C: expect code %d", spread, temperature_c, expected)
            trace = await bench.search(None)
            label = f"R_rep x {spread} at {temperature_c} C"
            bench.check_search(label, trace, expected)

            # Half-LSB cell centres the final drop on the target
            final = equations.replica_drop(expected, True, parameters)
            step = equations.replica_drop(1, parameters=parameters) - equations.replica_drop(0, parameters=parameters)
            if 0 < expected < 31:
                bench.expect(f"{label}: drop within half a step", abs(final - bench.target_volts) <= step / 2, True)
            await bench.release(4)

    bench.finish()
