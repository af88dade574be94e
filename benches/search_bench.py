# ---------------------------------------------------------------------------
# search_bench.py  cocotb bench of the search logic around the model
# ---------------------------------------------------------------------------
"""Loaded by cocotb from benches/logic.py. Each check is appended as one JSON
line to $BAYREX_LOGIC_RESULTS. A test that stops on an error fails in cocotb's
results, which fails the bench."""

import json
import math
import os
import pathlib
import random
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from bayrex.model import WINDOW_V, load_fit  # noqa: E402
from harvest import RANGES  # noqa: E402
from search_rules import (CLOCK_PS, COUNTS, DISCHARGE_CLOCKS, HALF_PS, RECHARGE_CLOCKS,  # noqa: E402
                          WINDOW_CLOCKS, WORST, RecordsEnd, Reference, Wave)

CORNERS = ("tt", "ss_cold", "ff_hot")
RESULTS = pathlib.Path(os.environ["BAYREX_LOGIC_RESULTS"])

# LOCK comes at most 4 + 64 + 3 x 257 clocks after EN; the margin covers a
# late lock, which the checks then report.
SEARCH_CLOCKS = 1100
AFTER_LOCK_CLOCKS = 20
IDLE_CLOCKS = 20


def now_ps():
    return int(get_sim_time("ps"))


def range_of(count):
    return "high" if count in COUNTS["high"] else "low"


def level(signal):
    """0 or 1, or None for X or Z."""
    value = signal.value
    return int(value) if value.is_resolvable else None


# ---------------------------------------------------------------- check record
class Checks:
    def __init__(self, case):
        self.case = case
        self.failed = 0

    def __call__(self, name, ok, detail=""):
        entry = {"case": self.case, "check": name, "ok": bool(ok), "detail": detail}
        with RESULTS.open("a") as handle:
            handle.write(json.dumps(entry) + "\n")
        if not ok:
            self.failed += 1
            cocotb.log.error(f"{self.case}: {name}: {detail}")


# ---------------------------------------------------------------- storage node
class StorageNode:
    """V_RF on the range's storage capacitor and load, charged by the model's
    Thevenin source for the applied count and pulled down by the discharge
    switch while DIS is high. It is integrated exactly between events, and
    each comparator switches its delay (plus jitter) after V_RF crosses its
    threshold, moved by the comparator's own offset."""

    def __init__(self, dut, fit, seed, clock_start_ps, sources=None, discharge_ohm=None,
                 jitter=True, offsets=True):
        self.dut = dut
        self.clock_start_ps = clock_start_ps
        self.random = random.Random(seed)
        self.sources = {}
        for name, settings in RANGES.items():
            for count in settings["counts"]:
                self.sources[count] = fit.charging(name, count, settings["dbm"])
        self.sources.update(sources or {})
        self.discharge_ohm = {name: fit.discharge_ohm(name) for name in RANGES}
        self.discharge_ohm.update(discharge_ohm or {})
        self.delay_s = fit.comparator_delay_s
        self.jitter_s = fit.comparator_jitter_s if jitter else 0.0
        sigma = fit.comparator_offset_v if offsets else 0.0
        self.offset_v = {"lo": self.random.gauss(0.0, sigma), "hi": self.random.gauss(0.0, sigma)}

        self.waves = {"lo": Wave(0), "hi": Wave(0)}
        self.output = {"lo": 0, "hi": 0}
        self.above = {"lo": False, "hi": False}
        self.pending = {"lo": [], "hi": []}
        self.enabled = False
        self.active = True
        self.time_ps = now_ps()
        self.last_code = 6 if level(dut.range_hi) == 0 else 3
        self.v = self.settled(self.code())
        dut.cmp_lo.value = 0
        dut.cmp_hi.value = 0

    # ------------------------------------------------------------ circuit
    def range_name(self):
        return "high" if level(self.dut.range_hi) else "low"

    # An unknown code keeps the last count; the pin record reports it
    def code(self):
        code = level(self.dut.code)
        if code in self.sources:
            self.last_code = code
        return self.last_code

    def discharging(self):
        return level(self.dut.dis_lo) == 1 or level(self.dut.dis_hi) == 1

    def threshold(self, name):
        """Crossing level on V_RF: the ladder tap plus the offset, over the divider ratio."""
        lower, upper = WINDOW_V[self.range_name()]
        ratio = 0.4 / lower
        return (lower if name == "lo" else upper) + self.offset_v[name] / ratio

    def target(self):
        settings = RANGES[self.range_name()]
        v_open, r_out = self.sources[self.code()]
        conductance = 1.0 / r_out + 1.0 / settings["load"]
        if self.discharging():
            conductance += 1.0 / self.discharge_ohm[self.range_name()]
        return v_open / r_out / conductance, settings["c_store"] / conductance

    def settled(self, count):
        settings = RANGES[range_of(count)]
        v_open, r_out = self.sources[count]
        return v_open * settings["load"] / (settings["load"] + r_out)

    def set_level(self, volts):
        self.v = volts
        self.time_ps = now_ps()

    # ------------------------------------------------------------ events
    def crossing_ps(self, name, v_final, tau_s):
        threshold = self.threshold(name)
        if self.above[name]:
            if v_final >= threshold:
                return None
            ratio = (self.v - v_final) / (threshold - v_final)
        else:
            if v_final <= threshold:
                return None
            ratio = (v_final - self.v) / (v_final - threshold)
        seconds = tau_s * math.log(ratio) if ratio > 1.0 else 0.0
        return self.time_ps + max(1, math.ceil(seconds * 1e12))

    def schedule(self, name, value):
        delay = self.delay_s + (self.random.gauss(0.0, self.jitter_s) if self.jitter_s else 0.0)
        when = self.time_ps + max(1, round(delay * 1e12))
        if self.pending[name]:
            when = max(when, self.pending[name][-1][0] + 1)
        # never on a sampling edge, so that no sample races a change
        if (when - self.clock_start_ps) % HALF_PS == 0:
            when += 1
        self.pending[name].append((when, value))

    def drive(self, name, value):
        if self.output[name] == value:
            return
        self.output[name] = value
        self.waves[name].add(self.time_ps, value)
        signal = self.dut.cmp_lo if name == "lo" else self.dut.cmp_hi
        signal.value = value

    def update(self):
        enabled = level(self.dut.ena) == 1
        for name in ("lo", "hi"):
            threshold = self.threshold(name)
            if self.above[name] != (self.v >= threshold):
                self.above[name] = not self.above[name]
                if enabled:
                    self.schedule(name, int(self.above[name]))
            if enabled and not self.enabled:
                self.pending[name] = []
                if self.above[name]:
                    self.schedule(name, 1)
            if not enabled:
                self.pending[name] = []
                self.drive(name, 0)
            while self.pending[name] and self.pending[name][0][0] <= self.time_ps:
                _, value = self.pending[name].pop(0)
                self.drive(name, value)
        self.enabled = enabled

    async def run(self):
        dut = self.dut
        self.update()
        while self.active:
            v_final, tau_s = self.target()
            wakes = [self.crossing_ps(name, v_final, tau_s) for name in ("lo", "hi")]
            wakes += [self.pending[name][0][0] for name in ("lo", "hi") if self.pending[name]]
            wakes = [wake for wake in wakes if wake is not None]
            triggers = [signal.value_change for signal in
                        (dut.dis_lo, dut.dis_hi, dut.code, dut.ena, dut.range_hi)]
            if wakes:
                triggers.append(Timer(max(1, min(wakes) - self.time_ps), "ps"))
            await First(*triggers)
            if not self.active:
                return

            moment = now_ps()
            seconds = (moment - self.time_ps) * 1e-12
            self.v = v_final + (self.v - v_final) * math.exp(-seconds / tau_s)
            self.time_ps = moment
            self.update()


# ---------------------------------------------------------------- pin record
class Recorder:
    def __init__(self, dut):
        self.dut = dut
        self.rises = []
        self.reports = []
        self.pins = {name: Wave(0) for name in ("dis_lo", "dis_hi", "lock", "ena")}
        self.unknown = []
        self.active = True

    async def clock(self):
        while self.active:
            await RisingEdge(self.dut.clk)
            if self.active:
                self.rises.append(now_ps())

    # trial reports, read in the middle of the clock after the deciding edge
    async def reports_in(self):
        dut = self.dut
        while self.active:
            await FallingEdge(dut.clk)
            if self.active and level(dut.trial_done) == 1:
                self.reports.append(dict(edge=len(self.rises) - 1, count=level(dut.trial_count),
                                         score=level(dut.trial_score), code=level(dut.code)))

    async def outputs(self):
        dut = self.dut
        while self.active:
            await First(*[getattr(dut, name).value_change for name in (*self.pins, "code")])
            if not self.active:
                return
            for name, wave in self.pins.items():
                value = level(getattr(dut, name))
                if value is None:
                    self.unknown.append((now_ps(), name))
                    continue
                wave.add(now_ps(), value)
            if level(dut.code) is None:
                self.unknown.append((now_ps(), "code"))

    def start(self):
        for task in (self.clock, self.reports_in, self.outputs):
            cocotb.start_soon(task())


# ---------------------------------------------------------------- runs
class Run:
    """Clock, storage node and pin record of one case."""

    def __init__(self, dut, case, fit, range_name, seed, **node):
        self.dut = dut
        self.case = case
        self.check = Checks(case)
        self.fit = fit
        self.range_name = range_name
        self.seed = seed
        self.node_settings = node

    async def start(self):
        dut = self.dut
        dut.en.value = 0
        dut.range_hi.value = int(self.range_name == "high")
        dut.cmp_lo.value = 0
        dut.cmp_hi.value = 0
        await Timer(1, "ns")
        self.clock_start_ps = now_ps()
        self.clock = Clock(dut.clk, CLOCK_PS, unit="ps")
        self.clock.start(start_high=False)
        self.record = Recorder(dut)
        self.record.start()
        await Timer(1, "ps")
        self.node = StorageNode(dut, self.fit, self.seed, self.clock_start_ps, **self.node_settings)
        cocotb.start_soon(self.node.run())
        for _ in range(IDLE_CLOCKS):
            await RisingEdge(dut.clk)

    async def raise_en(self):
        await FallingEdge(self.dut.clk)
        await Timer(3, "ns")
        self.dut.en.value = 1
        return now_ps()

    async def drop_en(self):
        await FallingEdge(self.dut.clk)
        await Timer(3, "ns")
        self.dut.en.value = 0
        return now_ps()

    async def wait_lock(self, limit=SEARCH_CLOCKS):
        for _ in range(limit):
            await RisingEdge(self.dut.clk)
            if level(self.dut.lock) == 1:
                break
        for _ in range(AFTER_LOCK_CLOCKS):
            await RisingEdge(self.dut.clk)

    async def within(self, trigger, clocks, what):
        """Wait for a trigger, for at most this many clocks; a miss is a failed check."""
        timeout = ClockCycles(self.dut.clk, clocks)
        fired = await First(trigger, timeout)
        self.check(what, fired is not timeout, f"not within {clocks} clocks")
        return fired is not timeout

    async def clocks(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    # Tasks end at their next wake; cancelling a task that is due to run in
    # the same step fails in this cocotb version.
    def stop(self):
        self.record.active = False
        self.node.active = False
        self.clock.stop()

    async def expect(self, predict):
        """The reference's search, clocking on while it needs edges not yet
        recorded, as when LOCK came early."""
        for _ in range(SEARCH_CLOCKS // 100 + 1):
            reference = Reference(self.record.rises, self.node.waves["lo"], self.node.waves["hi"])
            try:
                return reference, predict(reference)
            except RecordsEnd:
                await self.clocks(100)
        raise RecordsEnd("the reference needs more clocks than a search may take")

    # ------------------------------------------------------------ comparison
    def compare(self, expected, reference, start_ps, end_ps, locks=True):
        """Trial reports, LOCK, code, timeouts and DIS between start_ps and end_ps."""
        check = self.check
        rises = self.record.rises
        seen = [report for report in self.record.reports
                if start_ps <= rises[report["edge"]] < end_ps]
        trials = expected.trials
        summary = " ".join(f"{trial.count}:{trial.score}" for trial in trials)
        observed = " ".join(f"{report['count']}:{report['score']}" for report in seen)
        check("trial reports", len(seen) == len(trials),
              f"expected {len(trials)} ({summary}), saw {len(seen)} ({observed})")
        for trial, report in zip(trials, seen):
            label = f"count {trial.count}"
            check(f"{label} tried in order", report["count"] == trial.count,
                  f"expected count {trial.count}, saw {report['count']}")
            check(f"{label} applied", report["code"] == trial.count,
                  f"code output {report['code']} during the trial of {trial.count}")
            check(f"{label} score", report["score"] == trial.score,
                  f"expected {trial.score} ({trial.timed_out or 'crossed'}), saw {report['score']}")
            check(f"{label} ends on time", report["edge"] == trial.decision,
                  f"expected edge {trial.decision}, saw {report['edge']}")

        lock_rises = [time for time, value in self.record.pins["lock"].changes(start_ps, end_ps)
                      if value == 1]
        if locks:
            lock_ps = rises[expected.lock_edge] if expected.lock_edge is not None else None
            check("LOCK rises once, on time", lock_rises == [lock_ps],
                  f"expected at {lock_ps} ps, saw {lock_rises}")
            ena_falls = [time for time, value in self.record.pins["ena"].changes(start_ps, end_ps)
                         if value == 0]
            check("analog enable falls with LOCK", ena_falls == [lock_ps],
                  f"expected at {lock_ps} ps, saw {ena_falls}")
            code = level(self.dut.code)
            check("locked code", code == expected.code,
                  f"expected {expected.code} from scores {summary}, saw {code}")
            timeouts = level(self.dut.timeouts)
            check("timeouts", timeouts == expected.timeouts,
                  f"expected {expected.timeouts}, saw {timeouts}")
        else:
            check("no LOCK", not lock_rises, f"LOCK rose at {lock_rises}")

        line = "dis_hi" if expected.range_name == "high" else "dis_lo"
        other = "dis_lo" if line == "dis_hi" else "dis_hi"
        wanted = reference.discharge(expected)
        got = self.record.pins[line].changes(start_ps, end_ps)
        check(f"{line} follows the request and CMP_LO", got == wanted,
              f"expected {wanted[:6]}..., saw {got[:6]}...")
        stray = self.record.pins[other].changes(start_ps, end_ps)
        check(f"{other} stays low", not stray, f"saw {stray[:4]}")
        check("outputs known", not self.record.unknown, f"unknown at {self.record.unknown[:4]}")
        return seen


# ---------------------------------------------------------------- cases
async def plain_search(dut, case, fit, range_name, seed, **node):
    run = Run(dut, case, fit, range_name, seed, **node)
    await run.start()
    en_rise = await run.raise_en()
    await run.wait_lock()
    end = now_ps() + 1
    reference, expected = await run.expect(lambda reference: reference.after_en(en_rise, range_name))
    run.compare(expected, reference, en_rise, end)
    run.stop()
    scores = " ".join(f"{trial.count}:{trial.score}{'/' + trial.timed_out if trial.timed_out else ''}"
                      for trial in expected.trials)
    cocotb.log.info(f"{case}: locked {expected.code} at edge {expected.lock_edge}, scores {scores}")
    return run, expected


@cocotb.test()
async def corners(dut):
    """A search in each range at each corner of the fit, the comparators drawn from fixed seeds."""
    for index, corner in enumerate(CORNERS):
        fit = load_fit(corner)
        for offset, range_name in enumerate(("low", "high")):
            case = f"{corner} {range_name}"
            run, _ = await plain_search(dut, case, fit, range_name, seed=1000 + 10 * index + offset)


def tuned_source(fit, range_name, half_clocks):
    """A source whose window takes exactly this many half-clocks with no offset,
    so that its score does not depend on the clock phase."""
    settings = RANGES[range_name]
    lower, upper = WINDOW_V[range_name]
    v_open = 2.0 * upper
    target_s = half_clocks * HALF_PS * 1e-12

    def window_s(r_out):
        conductance = 1.0 / r_out + 1.0 / settings["load"]
        v_final = v_open / r_out / conductance
        if v_final <= upper:
            return math.inf
        return settings["c_store"] / conductance * math.log((v_final - lower) / (v_final - upper))

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if window_s(middle) < target_s:
            low = middle
        else:
            high = middle
    return v_open, low


@cocotb.test()
async def ties(dut):
    """Two counts with equal scores: the larger count wins."""
    fit = load_fit("tt")
    for range_name, tied, slower in (("low", (6, 5), 4), ("high", (2, 1), 3)):
        sources = {count: tuned_source(fit, range_name, 50) for count in tied}
        sources[slower] = tuned_source(fit, range_name, 60)
        case = f"tie {range_name}"
        run, expected = await plain_search(dut, case, fit, range_name, seed=2000,
                                           sources=sources, jitter=False, offsets=False)
        scores = {trial.count: trial.score for trial in expected.trials}
        run.check("tie set up", scores.get(tied[0]) == scores.get(tied[1]) == 50
                  and scores.get(slower) == 60, f"scores {scores}")
        run.check("tie goes to the larger count", level(dut.code) == max(tied),
                  f"locked {level(dut.code)}")


@cocotb.test()
async def limits(dut):
    """A time-out in each phase of a trial."""
    fit = load_fit("tt")
    lower, upper = WINDOW_V["low"]

    # no discharge at all
    run, expected = await plain_search(dut, "discharge limit", fit, "high", seed=3000,
                                       discharge_ohm={"high": math.inf})
    rises = run.record.rises
    pulses = run.record.pins["dis_hi"].changes(0, now_ps() + 1)
    lengths = [(off - on) // CLOCK_PS for (on, _), (off, _) in zip(pulses[::2], pulses[1::2])]
    ends = [rises.index(off) if off in rises else None for off, _ in pulses[1::2]]
    reported = [report["edge"] for report in run.record.reports]
    run.check("DIS held 64 clocks in each trial", lengths == [DISCHARGE_CLOCKS] * 3,
              f"DIS high for {lengths} clocks")
    run.check("each trial ends as DIS drops", ends == reported, f"DIS drops at edges {ends}, "
              f"trials end at {reported}")
    run.check("all worst locks the largest count", level(dut.code) == 3, f"{level(dut.code)}")

    # count 6 never reaches the lower threshold again
    stalled = {6: (0.8 * lower, 150e3)}
    run, expected = await plain_search(dut, "recharge limit", fit, "low", seed=3001, sources=stalled)
    first = expected.trials[0] if expected.trials else None
    report = run.record.reports[0] if run.record.reports else None
    run.check("count 6 times out 128 clocks after its release",
              first is not None and first.timed_out == "recharge" and report is not None
              and report["edge"] - first.release == RECHARGE_CLOCKS and report["score"] == WORST,
              f"expected {first}, saw {report}")

    # count 5 settles inside the window
    inside = {5: (0.5 * (lower + upper) * (1 + 150e3 / RANGES["low"]["load"]), 150e3)}
    run, expected = await plain_search(dut, "window limit", fit, "low", seed=3002, sources=inside)
    second = expected.trials[1] if len(expected.trials) > 1 else None
    report = run.record.reports[1] if len(run.record.reports) > 1 else None
    run.check("count 5 times out 64 clocks after CMP_LO rises",
              second is not None and second.timed_out == "window" and report is not None
              and report["edge"] - second.window == WINDOW_CLOCKS and report["score"] == WORST,
              f"expected {second}, saw {report}")


@cocotb.test()
async def range_change(dut):
    """RANGE changes in the middle of the low-range trials: the search starts
    again, settles, and runs the high range."""
    fit = load_fit("tt")
    run = Run(dut, "range change", fit, "low", seed=4000)
    await run.start()
    en_rise = await run.raise_en()
    await run.clocks(150)
    await FallingEdge(dut.clk)
    await Timer(5, "ns")
    dut.range_hi.value = 1
    change = now_ps()
    await run.wait_lock()
    end = now_ps() + 1

    def predict(reference):
        restart = reference.restart_edge(change)
        return (restart, reference.after_en(en_rise, "low", restart_edge=restart),
                reference.after_range_change(change, "high"))

    reference, (restart, before, after) = await run.expect(predict)
    run.check.case = "range change, low range before"
    run.compare(before, reference, en_rise, run.record.rises[restart] + 1, locks=False)
    run.check.case = "range change, high range after"
    run.compare(after, reference, run.record.rises[restart] + 1, end)
    run.check("low range cut short", len(before.trials) < 3, f"{len(before.trials)} trials before")
    run.stop()


@cocotb.test()
async def en_falls(dut):
    """EN falls in a window: every output drops at once with no clock, and the
    next search runs in full."""
    fit = load_fit("tt")
    run = Run(dut, "EN falls", fit, "high", seed=5000)
    await run.start()
    en_rise = await run.raise_en()
    for trigger, what in ((RisingEdge(dut.dis_hi), "first discharge starts"),
                          (FallingEdge(dut.dis_hi), "first discharge ends"),
                          (RisingEdge(dut.cmp_lo), "first recharge reaches the window")):
        if not await run.within(trigger, SEARCH_CLOCKS, what):
            run.stop()
            return
    await run.clocks(4)
    en_fall = await run.drop_en()
    await Timer(1, "ps")
    outputs = {name: level(getattr(dut, name)) for name in ("lock", "ena", "dis_lo", "dis_hi", "code")}
    run.check("outputs drop with EN", outputs == {"lock": 0, "ena": 0, "dis_lo": 0, "dis_hi": 0,
                                                  "code": 3}, f"{outputs}")
    await run.clocks(30)
    reference, cut = await run.expect(
        lambda reference: reference.after_en(en_rise, "high", en_fall_ps=en_fall))
    run.compare(cut, reference, en_rise, en_fall + 1, locks=False)
    late = [report for report in run.record.reports if run.record.rises[report["edge"]] >= en_fall]
    run.check("no trial report after EN falls", not late, f"{late}")

    run.check.case = "EN falls, next search"
    en_rise = await run.raise_en()
    await run.wait_lock()
    end = now_ps() + 1
    reference, expected = await run.expect(lambda reference: reference.after_en(en_rise, "high"))
    run.compare(expected, reference, en_rise, end)
    run.stop()
