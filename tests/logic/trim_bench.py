import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, Edge, FallingEdge, First, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_model as model  # noqa: E402

PERIOD_NS = 1000
SETTLE_NS = model.SETTLE_CLOCKS * PERIOD_NS
SEED = 20261
TARGETS = list(range(1 << model.BITS))

# the comparator answers this long after its strobe
DECIDE_NS = 50

# the tester changes start and rst_n this long after a rising edge
TESTER_NS = 100


def now():
    return get_sim_time("ns")


def level(handle):
    text = str(handle.value)
    return int(text, 2) if text and set(text) <= {"0", "1"} else None


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.comparator = None
        self.misses = []
        self.rises = []
        self.falls = []
        self.strobes = []
        self.code = None
        self.previous_code = None
        self.trim_since = None

    def miss(self, text):
        self.misses.append(text)
        self.dut._log.error("miss: %s", text)

    async def watch_clock(self):
        while True:
            await Edge(self.dut.clk)
            (self.rises if level(self.dut.clk) == 1 else self.falls).append(now())

    async def watch_trim(self):
        self.code = level(self.dut.trim)
        while True:
            await Edge(self.dut.trim)
            self.previous_code, self.code = self.code, level(self.dut.trim)
            self.trim_since = now()

    async def compare(self):
        while True:
            await RisingEdge(self.dut.cmp_clk)
            await ReadOnly()
            strobe = now()
            if not (level(self.dut.clk) == 0 and self.falls and self.falls[-1] == strobe):
                self.miss(f"strobe at {strobe:.0f} ns is not on a falling clock edge")

            # vreg has settled to the code only after the wait; before it, it is still at the last one
            settled = self.trim_since is not None and strobe - self.trim_since >= SETTLE_NS
            if not settled:
                self.miss(f"strobe at {strobe:.0f} ns comes before the settling wait "
                          f"(trim stepped at {self.trim_since} ns)")
            code = self.code if settled else self.previous_code
            if self.comparator is None or code is None:
                self.miss(f"strobe at {strobe:.0f} ns with no comparator or an unknown code")
                decision = 0
            else:
                decision = int(self.comparator.decide(code))
            self.strobes.append((strobe, code, decision))

            await Timer(DECIDE_NS, "ns")
            self.dut.cmp_out.value = decision

    async def after_edge(self):
        await RisingEdge(self.dut.clk)
        await Timer(TESTER_NS, "ns")

    async def hold(self, code, clocks, label):
        strobes = len(self.strobes)
        for _ in range(clocks):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            if level(self.dut.trim) != code or level(self.dut.done) != 1:
                self.miss(f"{label}: code {level(self.dut.trim)} and done {level(self.dut.done)} "
                          f"at {now():.0f} ns while code {code} is held")
                return
        if len(self.strobes) != strobes:
            self.miss(f"{label}: {len(self.strobes) - strobes} strobes while the code is held")

    async def search(self, comparator, expected, label, start_pulse_clocks=2, hold_clocks=40, tolerance=0):
        """One search from a rising edge of start; start drops after start_pulse_clocks, or never if None."""
        self.comparator = comparator
        first_strobe = len(self.strobes)
        await self.after_edge()
        raised = now()
        self.dut.start.value = 1

        if start_pulse_clocks is not None:
            await ClockCycles(self.dut.clk, start_pulse_clocks)
            await Timer(TESTER_NS, "ns")
            self.dut.start.value = 0

        limit = Timer(2 * model.SEARCH_CLOCKS * PERIOD_NS, "ns")
        finished = await First(RisingEdge(self.dut.done), limit)
        if finished is limit:
            self.miss(f"{label}: done never rose")
            return None
        await ReadOnly()
        clocks = len([time for time in self.rises if time > raised])
        code = level(self.dut.trim)

        if clocks != model.SEARCH_CLOCKS:
            self.miss(f"{label}: done after {clocks} clocks, not {model.SEARCH_CLOCKS}")
        decisions = [decision for _, _, decision in self.strobes[first_strobe:]]
        if len(decisions) != model.BITS:
            self.miss(f"{label}: {len(decisions)} strobes, not {model.BITS}")
        elif code != model.replay(decisions):
            self.miss(f"{label}: code {code}, the model gives {model.replay(decisions)} "
                      f"from the same decisions {decisions}")
        if code is None or abs(code - expected) > tolerance:
            self.miss(f"{label}: code {code}, expected {expected}" + (f" within {tolerance}" if tolerance else ""))

        await self.hold(code, hold_clocks, label)
        return code


async def bench_up(dut):
    bench = Bench(dut)
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.cmp_out.value = 0
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    for watch in (bench.watch_clock, bench.watch_trim, bench.compare):
        cocotb.start_soon(watch())

    await ClockCycles(dut.clk, 3)
    await bench.after_edge()
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    return bench


def clean(target):
    return model.Comparator(target + 0.5)


def verdict(bench):
    assert not bench.misses, "; ".join(bench.misses)


@cocotb.test()
@cocotb.parametrize(target=TARGETS)
async def every_code(dut, target):
    bench = await bench_up(dut)
    comparator = clean(target)
    if comparator.clean() != target:
        bench.miss(f"the model finds {comparator.clean()} for target {target}")
    await bench.search(comparator, target, f"target {target}")
    verdict(bench)


@cocotb.test()
@cocotb.parametrize(target=TARGETS)
async def noisy_comparator(dut, target):
    bench = await bench_up(dut)

    # coin toss within one code of a threshold anywhere between two codes
    seed = SEED + target
    threshold = target + random.Random(seed).uniform(0.05, 0.95)
    comparator = model.Comparator(threshold, noise_band=1.0, seed=seed)
    await bench.search(comparator, comparator.clean(), f"noisy target {target}", tolerance=1)
    verdict(bench)


@cocotb.test()
@cocotb.parametrize(target=[19, 6, 0, 31])
async def start_held_high(dut, target):
    bench = await bench_up(dut)
    code = await bench.search(clean(target), target, f"held start, target {target}",
                              start_pulse_clocks=None, hold_clocks=150)

    # a fresh edge after the hold starts the next search
    await bench.after_edge()
    dut.start.value = 0
    await ClockCycles(dut.clk, 5)
    if code is not None:
        await bench.hold(code, 1, "start dropped")
    await bench.search(clean(13), 13, "next search")
    verdict(bench)


@cocotb.test()
@cocotb.parametrize(clocks=[5.3, 17.6, 60.3])
async def reset_mid_search(dut, clocks):
    # 17.6 clocks after start is raised falls in the first strobe
    bench = await bench_up(dut)
    bench.comparator = clean(19)
    await bench.after_edge()
    dut.start.value = 1
    await Timer(2 * PERIOD_NS, "ns")
    dut.start.value = 0

    await Timer(round((clocks - 2) * PERIOD_NS), "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    outputs = (level(dut.trim), level(dut.cmp_clk), level(dut.done))
    if outputs != (0, 0, 0):
        bench.miss(f"reset at clock {clocks}: trim, cmp_clk, done are {outputs}, not all 0")

    await ClockCycles(dut.clk, 3)
    await bench.after_edge()
    dut.rst_n.value = 1
    strobes = len(bench.strobes)
    await ClockCycles(dut.clk, 30)
    if len(bench.strobes) != strobes or level(dut.trim) != 0 or level(dut.done) != 0:
        bench.miss(f"reset at clock {clocks}: the logic moved with start low after reset")

    await bench.search(clean(6), 6, f"search after a reset at clock {clocks}")
    verdict(bench)


@cocotb.test()
async def start_edges_during_search(dut):
    bench = await bench_up(dut)

    async def edges():
        await FallingEdge(dut.start)
        started = now()
        for at_clock, high in ((30, 1), (32, 0), (50, 1)):
            await Timer(started + at_clock * PERIOD_NS - now(), "ns")
            dut.start.value = high

    cocotb.start_soon(edges())
    await bench.search(clean(21), 21, "start raised again in the search", hold_clocks=100)
    verdict(bench)


@cocotb.test()
async def start_high_at_reset_release(dut):
    bench = await bench_up(dut)
    dut.rst_n.value = 0
    dut.start.value = 1
    await ClockCycles(dut.clk, 3)
    await bench.after_edge()
    dut.rst_n.value = 1

    await ClockCycles(dut.clk, 100)
    if bench.strobes or level(dut.done) != 0 or level(dut.trim) != 0:
        bench.miss("a start already high at reset release began a search")

    dut.start.value = 0
    await ClockCycles(dut.clk, 2)
    await bench.search(clean(9), 9, "search after start dropped")
    verdict(bench)
