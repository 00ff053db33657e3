# emelna_sar testbench

import importlib.util
import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, FallingEdge, ReadOnly, RisingEdge, Timer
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
CHECK_SLOT = 16
STEP_PERIODS = 3
NOISE_BAND_V = 0.3e-3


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
        self.moves = 0
        self.reset()

    def reset(self):
        self.enable_meta = 0
        self.enable_sync = 0
        self.enable_last = 0
        self.code = RESET_CODE
        self.bit = None
        self.done = 0
        self.half = 0
        self.strobe = 0
        self.clear_track()

    # PD clears the TRACK synchroniser and the check
    def clear_track(self):
        self.track_meta = 0
        self.track_sync = 0
        self.period = 0
        self.probe_low = 0
        self.probe_high = 0
        self.lower = 0
        self.settle = 0

    def clock(self, enable, compare, track=0):
        rise = self.enable_sync and not self.enable_last
        fall = self.enable_last and not self.enable_sync

        # Check of the held code
        tracking = self.track_sync and self.done and self.bit is None
        stop = rise or fall or not tracking
        slot = self.period == CHECK_SLOT - 1 and not (self.probe_low or self.probe_high)
        start = not stop and (self.settle or slot)
        moved = False
        if not stop and self.probe_high:
            if self.lower and compare and self.code > 0:
                self.code -= 1
                moved = True
            elif not self.lower and not compare and self.code < 31:
                self.code += 1
                moved = True
        if self.probe_low:
            self.lower = compare
        self.probe_low, self.probe_high = int(start), int(not stop and self.probe_low)
        self.settle = int(moved)
        self.moves += moved
        self.period = 0 if stop else (self.period + 1) % CHECK_SLOT

        # Search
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
        self.strobe = int(self.bit is not None or self.probe_low or self.probe_high)

        # Synchronisers
        self.track_sync = self.track_meta
        self.track_meta = track
        self.enable_last = self.enable_sync
        self.enable_sync = self.enable_meta
        self.enable_meta = enable

    def outputs(self):
        return (self.code, self.done, self.half)

    def probes(self):
        return (self.probe_low, self.probe_high)

    def levels(self):
        return self.outputs() + self.probes()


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
        self.watchers = None
        self.running = False
        self.noise = None
        self.strobe_edges = []
        self.clock_edges = set()
        self.strobe_plan = []

    # Record one check
    def expect(self, label, actual, expected):
        self.checks += 1
        if actual != expected:
            message = f"{self.name}: {label}: got {actual}, expected {expected}"
            self.failed.append(message)
            self.dut._log.error(message)

    def read(self, signals):
        values = tuple(signal.value for signal in signals)
        if not all(value.is_resolvable for value in values):
            return tuple(str(value) for value in values)
        return tuple(as_int(value) for value in values)

    def outputs(self):
        return self.read((self.dut.CODE, self.dut.DONE, self.dut.HALF))

    def levels(self):
        return self.read((self.dut.CODE, self.dut.DONE, self.dut.HALF, self.dut.PROBE_LOW, self.dut.PROBE_HIGH))

    # Start from power-down with the clock running
    async def start(self, enable=0, track=0):
        self.dut.CLK.value = 0
        self.dut.EN.value = enable
        self.dut.TRACK.value = track
        self.dut.CMP.value = 0
        self.dut.PD.value = 1
        await Timer(10, unit="ns")
        self.model.reset()
        self.expect("outputs in power-down", self.levels(), (RESET_CODE, 0, 0, 0, 0))
        self.expect("strobe high in power-down", self.read((self.dut.STROBE,)), (1,))
        self.clock.start(start_high=False)
        self.running = True
        self.comparator = cocotb.start_soon(self._compare())
        self.monitor = cocotb.start_soon(self._follow_model())
        if self.watchers is None:
            self.watchers = [cocotb.start_soon(self._record_strobe()),
                             cocotb.start_soon(self._record_clock())]

    async def power_up(self, track=0):
        await self.start(track=track)
        await self.after_edge()
        self.dut.PD.value = 0
        await self.idle(4)

    # Stop the clock and the stand-ins before a fresh start
    def stop(self):
        if self.running:
            self.comparator.cancel()
            self.monitor.cancel()
            self.clock.stop()
            self.running = False
        self.dut.CLK.value = 0

    # Aim the search at a code through the model's replica drop
    @property
    def target(self):
        return self.target_code

    @target.setter
    def target(self, code):
        self.target_code = code
        self.target_volts = drop_between(code, self.parameters)

    @property
    def step_volts(self):
        return equations.replica_drop(1, parameters=self.parameters) - equations.replica_drop(0, parameters=self.parameters)

    # Drop that the comparator sees, with either probe current on
    def drop(self, code, half, probe_low=0, probe_high=0):
        if probe_low:
            return equations.replica_drop(code, False, self.parameters)
        if probe_high:
            return equations.replica_drop(code, True, self.parameters) + self.step_volts
        return equations.replica_drop(code, bool(half), self.parameters)

    # Stand in for the replica and the latch, which decides on the falling strobe
    async def _compare(self):
        while True:
            await FallingEdge(self.dut.STROBE)
            levels = self.read((self.dut.CODE, self.dut.HALF, self.dut.PROBE_LOW, self.dut.PROBE_HIGH))
            if not all(isinstance(level, int) for level in levels):
                self.dut.CMP.value = 0
                continue
            drop = self.drop(*levels)
            decision = int(drop > self.target_volts)

            # A noisy latch decides at random close to its threshold
            if self.noise is not None and abs(drop - self.target_volts) < NOISE_BAND_V:
                decision = int(self.noise.random() < 0.5)
            self.dut.CMP.value = decision

    # Compare every rising edge and every low strobe with the model
    async def _follow_model(self):
        while True:
            await RisingEdge(self.dut.CLK)
            enable = self.dut.EN.value
            compare = self.dut.CMP.value
            track = self.dut.TRACK.value
            if self.dut.PD.value:
                self.model.reset()
            else:
                self.model.clock(int(enable), int(compare), int(track))
            self.strobe_plan.append((get_sim_time(unit="ps"), self.model.strobe))
            await ReadOnly()
            self.edges += 1
            self.expect(f"edge {self.edges} against the model", self.levels(), self.model.levels())

            await FallingEdge(self.dut.CLK)
            await ReadOnly()
            self.expect(f"strobe after edge {self.edges} against the model",
                        self.read((self.dut.STROBE,)), (1 - self.model.strobe,))

    async def _record_strobe(self):
        while True:
            await Edge(self.dut.STROBE)
            self.strobe_edges.append((get_sim_time(unit="ps"), self.dut.STROBE.value))

    async def _record_clock(self):
        while True:
            await Edge(self.dut.CLK)
            self.clock_edges.add(get_sim_time(unit="ps"))

    def strobe_falls(self, since_ps, until_ps=None):
        return sum(1 for at, value in self.strobe_edges
                   if at >= since_ps and (until_ps is None or at < until_ps) and str(value) == "0")

    def check_no_glitch(self, label, since_ps=0):
        stray = [at for at, _ in self.strobe_edges if at >= since_ps and at not in self.clock_edges]
        self.expect(f"{label}: strobe edges away from CLK edges", len(stray), 0)

    # Wait for a rising edge and let the outputs settle
    async def edge(self):
        await RisingEdge(self.dut.CLK)
        await ReadOnly()
        return self.outputs()

    async def edge_levels(self):
        await RisingEdge(self.dut.CLK)
        await ReadOnly()
        return self.levels()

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

    # Wait at most a number of periods until the model is in a state
    async def until(self, label, condition, periods=CHECK_SLOT + 4):
        for _ in range(periods):
            await self.after_edge()
            if condition(self.model):
                return True
        self.expect(f"{label}: reached within {periods} periods", False, True)
        return False

    # Search with TRACK high and check the search
    async def tracked_search(self, label, target):
        self.dut.TRACK.value = 1
        trace = await self.search(target)
        self.check_search(label, trace, target)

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
    bench.stop()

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
    bench.stop()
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


@cocotb.test()
async def track_temperature_ramp(dut):
    bench = Bench(dut, "track_temperature_ramp")
    await bench.power_up(track=1)

    # Search at 0 C
    bench.target_volts = equations.target(0)
    expected = equations.settled_code(0)
    trace = await bench.search(None)
    bench.check_search("search at 0 C", trace, expected)
    since = get_sim_time(unit="ps")
    moves = bench.model.moves

    # Ramp to 70 C and back, one check slot a step of 2.5 C
    ramp = [index * 2.5 for index in range(1, 29)]
    ramp += list(reversed(ramp[:-1])) + [0]
    codes = []
    for temperature_c in ramp:
        bench.target_volts = equations.target(temperature_c)
        await bench.idle(CHECK_SLOT)
        expected = equations.settled_code(temperature_c)
        code, done, half = bench.outputs()
        codes.append(code)
        bench.expect(f"{temperature_c} C: code {code} within one step of the search's {expected}",
                     abs(code - expected) <= 1, True)
        bench.expect(f"{temperature_c} C: DONE and HALF held", (done, half), (1, 1))

    dut._log.info("ramp 0 to 70 C and back: codes %d to %d, %d moves", min(codes), max(codes),
                  bench.model.moves - moves)
    bench.expect("code followed the ramp up", max(codes) >= equations.settled_code(70) - 1, True)
    bench.check_no_glitch("ramp", since)

    bench.finish()


@cocotb.test()
async def track_code_limits(dut):
    bench = Bench(dut, "track_code_limits")
    await bench.power_up()
    await bench.tracked_search("search for 2", 2)

    # Walk down to code 0 and hold there
    bench.target_volts = equations.replica_drop(0) - 0.01
    trace = [await bench.edge_levels() for _ in range(4 * CHECK_SLOT)]
    await Timer(INPUT_PHASE_NS, unit="ns")
    moves = [index for index in range(1, len(trace)) if trace[index][0] != trace[index - 1][0]]
    bench.expect("walk down: moves", [trace[index][0] for index in moves], [1, 0])
    if len(moves) == 2:
        bench.expect("walk down: periods a step", moves[1] - moves[0], STEP_PERIODS)
    bench.expect("code 0 held", trace[-1][:3], (0, 1, 1))

    # The move to 0 is checked again a period later, then once a slot
    starts = [index for index in range(1, len(trace)) if trace[index][3] and not trace[index - 1][3]]
    held = [index for index in starts if index > moves[-1]] if moves else []
    bench.expect("check after the move to 0", held[0] - moves[-1] if held else None, 1)
    bench.expect("at code 0 one check a slot", [held[index + 1] - held[index] for index in range(1, len(held) - 1)],
                 [CHECK_SLOT] * (len(held) - 2) if len(held) >= 3 else ["two checks"])

    # Walk up to code 31 and hold there
    bench.target_volts = equations.replica_drop(31, True) + 0.05
    trace = [await bench.edge_levels() for _ in range(CHECK_SLOT + 33 * STEP_PERIODS + 2 * CHECK_SLOT)]
    await Timer(INPUT_PHASE_NS, unit="ns")
    codes = [step[0] for step in trace]
    moves = [index for index in range(1, len(trace)) if codes[index] != codes[index - 1]]
    bench.expect("walk up: every move one step up", all(codes[index] == codes[index - 1] + 1 for index in moves), True)
    bench.expect("walk up: moves", len(moves), 31)
    bench.expect("walk up: periods a step", {moves[index + 1] - moves[index] for index in range(len(moves) - 1)},
                 {STEP_PERIODS})
    bench.expect("code 31 held", trace[-1][:3], (31, 1, 1))
    bench.expect("never wrapped past 31", min(codes[moves[-1]:]) if moves else None, 31)

    bench.finish()


async def interrupted_check(bench, event, probe):
    dut = bench.dut
    label = f"{event} in the {probe} probe"
    await bench.power_up()
    await bench.tracked_search(f"{label}: search", 20)
    bench.target = 17
    held = bench.outputs()

    # EN passes two synchroniser stages, so it falls before the check starts
    if event == "EN":
        lead = {"lower": CHECK_SLOT - 2, "upper": CHECK_SLOT - 1}[probe]
        await bench.until(f"{label}: EN fall point", lambda model: model.period == lead)
        dut.EN.value = 0
        trace = [await bench.edge_levels() for _ in range(3)]
        await Timer(INPUT_PHASE_NS, unit="ns")
        bench.expect(f"{label}: probe on before the fall", trace[1][3:], (1, 0) if probe == "lower" else (0, 1))
        bench.expect(f"{label}: abandoned as EN falls", bench.levels(), (held[0], 0, 1, 0, 0))
        for index in range(CHECK_SLOT + 4):
            bench.expect(f"{label}: held {index + 1} edges later", await bench.edge_levels(), (held[0], 0, 1, 0, 0))
        await Timer(INPUT_PHASE_NS, unit="ns")
        return

    # Interrupt while CLK is low and the latch has decided
    flag = "probe_low" if probe == "lower" else "probe_high"
    await bench.until(f"{label}: check", lambda model: getattr(model, flag))
    await Timer(PERIOD_NS // 2, unit="ns")
    bench.expect(f"{label}: strobe low in the probe", bench.read((dut.STROBE,)), (0,))

    if event == "PD":
        dut.PD.value = 1
        await Timer(5, unit="ns")
        bench.model.reset()
        bench.expect(f"{label}: reset at once", bench.levels(), (RESET_CODE, 0, 0, 0, 0))
        bench.expect(f"{label}: strobe high", bench.read((dut.STROBE,)), (1,))
        await bench.idle(3)

        # EN is still high, so the release of PD starts a search for the new target
        dut.PD.value = 0
        await bench.idle(CHECK_SLOT + 4)
        bench.expect(f"{label}: searched again after PD", bench.levels(), (17, 1, 1, 0, 0))

    elif event == "TRACK":
        # The check runs on until the synchronised TRACK stops it, so it takes its step
        dut.TRACK.value = 0
        since = get_sim_time(unit="ps")
        trace = [await bench.edge_levels() for _ in range(3)]
        await Timer(INPUT_PHASE_NS, unit="ns")
        stepped = (held[0] - 1,) + held[1:]
        bench.expect(f"{label}: check ends with its step", trace[1][:3], stepped)
        bench.expect(f"{label}: probes off on the third edge", trace[2][3:], (0, 0))
        bench.expect(f"{label}: at most two strobe falls after TRACK falls", bench.strobe_falls(since) <= 2, True)
        since = get_sim_time(unit="ps")
        await bench.idle(CHECK_SLOT + 4)
        bench.expect(f"{label}: code held with TRACK low", bench.levels(), stepped + (0, 0))
        bench.expect(f"{label}: no strobe falls with TRACK low", bench.strobe_falls(since), 0)

        # Resume, which moves the code to the new target
        dut.TRACK.value = 1
        await bench.idle(CHECK_SLOT + 2 + 3 * STEP_PERIODS + 2)
        bench.expect(f"{label}: tracked after TRACK returns", bench.levels(), (17, 1, 1, 0, 0))

    else:
        bench.stop()
        frozen = bench.levels()
        bench.expect(f"{label}: probe on as CLK stops", frozen[3:], (1, 0) if probe == "lower" else (0, 1))
        for step in range(10):
            dut.CMP.value = step % 2
            await Timer(2000, unit="ns")
            bench.expect(f"{label}: held without CLK, step {step}", bench.levels(), frozen)
        # Only PD turns the probes off without a clock
        dut.TRACK.value = 0
        await Timer(2000, unit="ns")
        bench.expect(f"{label}: TRACK lowered without CLK, outputs held", bench.levels(), frozen)
        dut.PD.value = 1
        await Timer(5, unit="ns")
        bench.expect(f"{label}: PD turns the probes off", bench.levels(), (RESET_CODE, 0, 0, 0, 0))
        return

    bench.stop()


@cocotb.test()
async def check_interrupted(dut):
    bench = Bench(dut, "check_interrupted")
    for event in ("PD", "EN", "TRACK", "CLK"):
        for probe in ("lower", "upper"):
            dut._log.info("%s in the %s probe", event, probe)
            await interrupted_check(bench, event, probe)
            bench.stop()
    bench.finish()


async def track_fall(bench, label, held_code, target, offset_ps):
    dut = bench.dut
    await bench.power_up()
    await bench.tracked_search(f"{label}: search", held_code)
    bench.target = target
    direction = (target > held_code) - (target < held_code)

    # Find the edge that starts the next check, four edges ahead
    if not await bench.until(f"{label}: check ahead", lambda model: model.period == CHECK_SLOT - 4):
        return
    start_ps = get_sim_time(unit="ps") - INPUT_PHASE_NS * 1000 + 4 * PERIOD_NS * 1000
    first = len(bench.strobe_plan)

    # Lower TRACK at its offset from that edge
    await Timer(start_ps + offset_ps - get_sim_time(unit="ps"), unit="ps")
    dut.TRACK.value = 0
    fall_ps = get_sim_time(unit="ps")

    # The synchronised TRACK stops the check by the third edge after the fall
    await Timer(2, unit="ps")
    trace = [await bench.edge_levels() for _ in range(3)]
    stop_ps = get_sim_time(unit="ps")
    await Timer(INPUT_PHASE_NS, unit="ns")
    started = any(at == start_ps and strobe for at, strobe in bench.strobe_plan[first:])
    if offset_ps != -2 * PERIOD_NS * 1000:
        bench.expect(f"{label}: check started", started, offset_ps > -2 * PERIOD_NS * 1000)
    bench.expect(f"{label}: probes off by the third edge", trace[2][3:], (0, 0))
    await bench.idle(2 * CHECK_SLOT)

    # A fall after the check's first edge lets it take its step, an earlier one stops it
    code, done, half, probe_low, probe_high = bench.levels()
    if direction == 0 or offset_ps < 0:
        allowed = {held_code}
    elif offset_ps > 0:
        allowed = {held_code + direction}
    else:
        allowed = {held_code, held_code + direction}
    bench.expect(f"{label}: code {code} from {held_code}, never more than one step", code in allowed, True)
    bench.expect(f"{label}: DONE, HALF and probes after the fall", (done, half, probe_low, probe_high), (1, 1, 0, 0))

    # STROBE falls only in the periods that the check ran after TRACK fell
    planned = sum(strobe for at, strobe in bench.strobe_plan[first:] if at + PERIOD_NS * 500 > fall_ps)
    falls = bench.strobe_falls(fall_ps)
    dut._log.info("%s: code %d, %d strobe falls after TRACK fell", label, code, falls)
    bench.expect(f"{label}: strobe falls after TRACK fell", falls, planned)
    bench.expect(f"{label}: at most two strobe falls after TRACK fell", falls <= 2, True)
    bench.expect(f"{label}: no strobe falls after the check stopped", bench.strobe_falls(stop_ps), 0)
    bench.stop()


@cocotb.test()
async def track_fall_at_step(dut):
    bench = Bench(dut, "track_fall_at_step")

    # TRACK falls on the edge that ends a check across a carry, both ways
    for held_code, target in ((15, 18), (16, 13)):
        for offset_ps in (-1000, -1, 0, 1, 1000):
            label = f"{held_code} towards {target}, TRACK at {offset_ps} ps from the ending edge"
            dut._log.info("%s", label)
            await track_fall(bench, label, held_code, target, 2 * PERIOD_NS * 1000 + offset_ps)

    bench.finish()


@cocotb.test()
async def track_fall_in_check(dut):
    bench = Bench(dut, "track_fall_in_check")

    # TRACK falls at each phase of a check that steps and of one that holds
    for target in (17, 20):
        for offset_ns in (-2500, -1500, -1000, -700, -300, 0, 300, 700, 1300, 1700, 2300, 2700):
            label = f"20 towards {target}, TRACK at {offset_ns} ns from the check's first edge"
            dut._log.info("%s", label)
            await track_fall(bench, label, 20, target, offset_ns * 1000)

    bench.finish()


@cocotb.test()
async def enable_rise_in_check(dut):
    bench = Bench(dut, "enable_rise_in_check")

    # Pulse EN low for one period so that its synchronised fall and rise land in a check
    for probe, lead in (("lower", CHECK_SLOT - 2), ("upper", CHECK_SLOT - 1)):
        label = f"EN pulse in the {probe} probe"
        await bench.power_up()
        await bench.tracked_search(f"{label}: search", 20)
        bench.target = 17
        await bench.until(f"{label}: EN pulse point", lambda model: model.period == lead)
        dut.EN.value = 0
        await bench.after_edge()
        dut.EN.value = 1
        trace = [await bench.edge_levels() for _ in range(2 + DONE_EDGE)]
        await Timer(INPUT_PHASE_NS, unit="ns")
        fall = 1
        bench.expect(f"{label}: probe on before the fall", max(step[3] + step[4] for step in trace[:fall]), 1)
        bench.expect(f"{label}: check abandoned", trace[fall], (20, 0, 1, 0, 0))
        bench.expect(f"{label}: search started", trace[fall + 1], (RESET_CODE, 0, 0, 0, 0))
        bench.expect(f"{label}: search ends", trace[fall + 6], (17, 1, 1, 0, 0))
        bench.expect(f"{label}: no probe in the search", max(step[3] + step[4] for step in trace[fall:]), 0)
        bench.stop()

    bench.finish()


@cocotb.test()
async def track_before_done(dut):
    bench = Bench(dut, "track_before_done")
    await bench.power_up(track=1)

    # TRACK alone starts nothing
    since = get_sim_time(unit="ps")
    trace = [await bench.edge_levels() for _ in range(2 * CHECK_SLOT)]
    await Timer(INPUT_PHASE_NS, unit="ns")
    bench.expect("no probe before a search", max(step[3] + step[4] for step in trace), 0)
    bench.expect("no strobe before a search", bench.strobe_falls(since), 0)

    # The first check comes a slot after DONE
    bench.target = 9
    await bench.after_edge()
    dut.EN.value = 1
    trace = [await bench.edge_levels() for _ in range(DONE_EDGE + CHECK_SLOT + 4)]
    await Timer(INPUT_PHASE_NS, unit="ns")
    done = next((index for index, step in enumerate(trace) if step[1]), None)
    probe = next((index for index, step in enumerate(trace) if step[3]), None)
    bench.expect("DONE edge", done, DONE_EDGE - 1)
    bench.expect("no probe during the search", max(step[3] + step[4] for step in trace[:done or 0]), 0)
    bench.expect("periods from DONE to the first probe", None if None in (done, probe) else probe - done, CHECK_SLOT)
    bench.expect("code after the first check", trace[-1][:3], (9, 1, 1))

    bench.finish()


@cocotb.test()
async def noisy_comparator(dut):
    bench = Bench(dut, "noisy_comparator")
    await bench.power_up()
    generator = random.Random(SEED)
    total = 0

    # Put the target on either edge of the window and let the latch flip there
    for code in (4, 14, 25):
        for side in ("lower", "upper"):
            label = f"{side} edge at code {code}"
            bench.noise = None
            await bench.tracked_search(f"{label}: search", code)
            bench.noise = generator
            if side == "lower":
                bench.target_volts = bench.drop(code, 1, probe_low=1)
            else:
                bench.target_volts = bench.drop(code, 1, probe_high=1)
            moves = bench.model.moves
            codes = [code]
            for _ in range(8 * CHECK_SLOT):
                level = (await bench.edge_levels())[0]
                if level != codes[-1]:
                    codes.append(level)
            await Timer(INPUT_PHASE_NS, unit="ns")
            moved = bench.model.moves - moves
            total += moved
            dut._log.info("%s: %d moves in 8 slots, codes %s", label, moved, codes)
            bench.expect(f"{label}: no move back", len(codes) == len(set(codes)), True)
            bench.expect(f"{label}: at most one move", moved <= 1, True)
            bench.noise = None
            await bench.release(4)

    dut._log.info("noisy comparator: %d moves in 6 cases", total)
    bench.finish()


REGISTERS = {
    "enable_meta": 1, "enable_sync": 1, "enable_last": 1, "searching": 1, "trial": 5, "CODE": 5,
    "DONE": 1, "HALF": 1, "strobe_enable": 1, "track_meta": 1, "track_sync": 1, "period": 4,
    "PROBE_LOW": 1, "PROBE_HIGH": 1, "lower": 1, "settle": 1,
}


@cocotb.test()
async def power_on_states(dut):
    bench = Bench(dut, "power_on_states")
    generator = random.Random(SEED + 1)

    for state in range(12):
        # Power up in a random state with the clock stopped
        dut.CLK.value = 0
        dut.PD.value = 0
        dut.EN.value = 0
        dut.CMP.value = 0
        dut.TRACK.value = 1
        await Timer(10, unit="ns")
        values = {name: generator.randrange(1 << width) for name, width in REGISTERS.items()}
        if state == 0:
            values.update(trial=0b00010, CODE=0b00011, searching=0, DONE=0, HALF=0)
        for name, value in values.items():
            getattr(dut, name).value = value
        await Timer(10, unit="ns")
        stored = {name: as_int(getattr(dut, name).value) for name in REGISTERS}
        bench.expect(f"state {state}: random values stored", stored, values)

        # Pulse PD and clock without EN
        await bench.start(track=generator.randrange(2))
        await bench.after_edge()
        dut.PD.value = 0
        trace = [await bench.edge_levels() for _ in range(2 * CHECK_SLOT)]
        await Timer(INPUT_PHASE_NS, unit="ns")
        bench.expect(f"state {state}: DONE and HALF low without a search",
                     max(step[1] + step[2] for step in trace), 0)

        # The first search sets DONE as usual
        trace = await bench.search(generator.randrange(32))
        bench.check_search(f"state {state}: first search", trace, bench.target)
        bench.stop()

    bench.finish()


@cocotb.test()
async def strobe_gating(dut):
    bench = Bench(dut, "strobe_gating")
    await bench.power_up()
    begin = get_sim_time(unit="ps")

    # Idle with CLK running
    since = get_sim_time(unit="ps")
    await bench.idle(CHECK_SLOT)
    bench.expect("strobe falls while idle", bench.strobe_falls(since), 0)

    # One search
    for target in (9, 22):
        since = get_sim_time(unit="ps")
        trace = await bench.search(target)
        bench.check_search(f"search for {target}", trace, target)
        bench.expect(f"strobe falls in the search for {target}", bench.strobe_falls(since), 5)
        await bench.release(4)

    # Checks that hold the code, then checks that move it
    await bench.tracked_search("search before tracking", 9)
    for label, periods in (("held code", 3 * CHECK_SLOT), ("moving code", 2 * CHECK_SLOT)):
        if label == "moving code":
            bench.target = 5
        since = get_sim_time(unit="ps")
        trace = [await bench.edge_levels() for _ in range(periods)]
        await Timer(INPUT_PHASE_NS, unit="ns")
        checks = sum(1 for index in range(1, len(trace)) if trace[index][3] and not trace[index - 1][3])
        dut._log.info("%s: %d checks in %d periods", label, checks, periods)
        bench.expect(f"{label}: checks ran", checks > 0, True)
        bench.expect(f"{label}: two strobe falls a check", bench.strobe_falls(since), 2 * checks)
    bench.expect("code after moving", bench.outputs(), (5, 1, 1))

    # Idle again after EN falls
    await bench.release(4)
    since = get_sim_time(unit="ps")
    await bench.idle(2 * CHECK_SLOT)
    bench.expect("strobe falls after EN falls", bench.strobe_falls(since), 0)
    bench.expect("strobe high after EN falls", bench.read((dut.STROBE,)), (1,))
    bench.check_no_glitch("whole test", begin)

    bench.finish()
