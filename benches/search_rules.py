# ---------------------------------------------------------------------------
# search_rules.py  Reference of the search rules for the logic bench
# ---------------------------------------------------------------------------
"""What the search must do with given pin waveforms, written from the rules
of the search and not from the RTL.

Time is in integer picoseconds. Rising clock edges are numbered from 0 in
the order recorded; the falling edge before rising edge n is half a clock
earlier. A comparator is seen at rising edge n through its two synchronisers
as the pair of samples taken at rising edge n-2 (older) and at the falling
edge after it (newer), so a trial's score is the number of half-clocks
between the first sample that saw CMP_LO high and the first that saw CMP_HI
high.
"""

import bisect
import math
from dataclasses import dataclass, field

CLOCK_PS = 31250
HALF_PS = CLOCK_PS // 2

SETTLE_CLOCKS    = 64
DISCHARGE_CLOCKS = 64
RECHARGE_CLOCKS  = 128
WINDOW_CLOCKS    = 64
WORST            = 128

COUNTS = {"low": (6, 5, 4), "high": (3, 2, 1)}

# Settling starts four edges after the first edge that sees EN high (two
# stages of EN's synchroniser, two of RANGE's), and two edges after the
# first edge that sees a new RANGE.
EN_SETTLE_EDGES      = 4
RANGE_RESTART_EDGES  = 2


class RuleError(RuntimeError):
    pass


class RecordsEnd(RuleError):
    pass


# ---------------------------------------------------------------- waveforms
class Wave:
    """A logic signal as its first value and its changes."""

    def __init__(self, initial=0):
        self.initial = initial
        self.times = []
        self.values = []

    def add(self, time_ps, value):
        if self.times and time_ps < self.times[-1]:
            raise RuleError("changes must be added in time order")
        if self.values and self.values[-1] == value:
            return
        if not self.values and value == self.initial:
            return
        self.times.append(time_ps)
        self.values.append(value)

    def at(self, time_ps):
        """Value sampled by an edge at time_ps."""
        index = bisect.bisect_left(self.times, time_ps)
        if index < len(self.times) and self.times[index] == time_ps:
            raise RuleError(f"a change at {time_ps} ps coincides with a sampling edge")
        return self.values[index - 1] if index else self.initial

    def changes(self, start_ps, end_ps):
        low = bisect.bisect_left(self.times, start_ps)
        high = bisect.bisect_left(self.times, end_ps)
        return list(zip(self.times[low:high], self.values[low:high]))


@dataclass
class Trial:
    count: int
    start: int                  # edge that applies the count and asks for DIS
    release: int | None = None   # edge that saw CMP_LO low and ended the discharge
    window: int | None = None    # edge that saw CMP_LO rise
    decision: int | None = None  # edge that ended the trial
    score: int = WORST
    timed_out: str = ""          # discharge, recharge or window

    @property
    def request_end(self):
        return self.release if self.release is not None else self.decision


@dataclass
class Search:
    range_name: str
    settle_start: int
    trials: list = field(default_factory=list)
    lock_edge: int | None = None
    code: int | None = None
    cut: Trial | None = None       # the trial running when the search was cut off
    stop_edge: int | None = None
    stop_ps: int | None = None

    @property
    def timeouts(self):
        return sum(trial.score == WORST for trial in self.trials)


# ---------------------------------------------------------------- reference
class Reference:
    def __init__(self, rises, cmp_lo, cmp_hi):
        self.rises = list(rises)
        self.cmp_lo = cmp_lo
        self.cmp_hi = cmp_hi

    def edge(self, n):
        if n >= len(self.rises):
            raise RecordsEnd(f"records end before clock edge {n}")
        return self.rises[n]

    def first_edge_after(self, time_ps):
        return bisect.bisect_right(self.rises, time_ps)

    # Samples seen at rising edge n, and the half-clock index of the first high one
    def seen(self, wave, n):
        older = wave.at(self.edge(n - 2))
        newer = wave.at(self.edge(n - 2) + HALF_PS)
        return older, newer

    @staticmethod
    def first_high(n, older, newer):
        return 2 * (n - 2) if older else 2 * (n - 2) + 1

    def trial(self, count, start, stop_edge=None):
        """The trial of `count` asked for at edge `start`. Edges from stop_edge
        on are not looked at; a trial still running there has no decision."""
        trial = Trial(count, start)
        last = math.inf if stop_edge is None else stop_edge - 1

        def edges(first, length):
            return range(first, min(first + length, last) + 1)

        # discharge
        for n in edges(start + 1, DISCHARGE_CLOCKS):
            if not any(self.seen(self.cmp_lo, n)):
                trial.release = n
                break
        else:
            if start + DISCHARGE_CLOCKS > last:
                return trial
            trial.decision = start + DISCHARGE_CLOCKS
            trial.timed_out = "discharge"
            return trial

        # recharge
        for n in edges(trial.release + 1, RECHARGE_CLOCKS):
            lo = self.seen(self.cmp_lo, n)
            hi = self.seen(self.cmp_hi, n)
            if any(lo):
                lo_half = self.first_high(n, *lo)
                if any(hi):
                    trial.decision = n
                    trial.score = max(0, min(WORST, self.first_high(n, *hi) - lo_half))
                    return trial
                trial.window = n
                break
        else:
            if trial.release + RECHARGE_CLOCKS > last:
                return trial
            trial.decision = trial.release + RECHARGE_CLOCKS
            trial.timed_out = "recharge"
            return trial

        # window
        for n in edges(trial.window + 1, WINDOW_CLOCKS):
            hi = self.seen(self.cmp_hi, n)
            if any(hi):
                trial.decision = n
                trial.score = min(WORST, self.first_high(n, *hi) - lo_half)
                return trial
        if trial.window + WINDOW_CLOCKS > last:
            return trial
        trial.decision = trial.window + WINDOW_CLOCKS
        trial.timed_out = "window"
        return trial

    def search(self, range_name, settle_start, en_fall_ps=None, restart_edge=None):
        """One search from the edge where settling starts. It ends at LOCK, at
        EN falling (en_fall_ps) or at a restart by a new RANGE (restart_edge).

        EN low clears everything at once, so a trial counts only if it is
        reported, in the half clock after its decision, before EN falls. A
        restart acts on a clock edge and pre-empts what that edge would do."""
        if range_name not in COUNTS:
            raise RuleError(f"unknown range {range_name}")
        stops = []
        if en_fall_ps is not None:
            stops.append(self.first_edge_after(en_fall_ps))
        if restart_edge is not None:
            stops.append(restart_edge)
        stop_edge = min(stops) if stops else None
        result = Search(range_name, settle_start, stop_edge=stop_edge, stop_ps=en_fall_ps)

        start = settle_start + SETTLE_CLOCKS
        for count in COUNTS[range_name]:
            if stop_edge is not None and start >= stop_edge:
                return result
            trial = self.trial(count, start, stop_edge)
            cut = trial.decision is None
            if not cut and restart_edge is not None:
                cut = trial.decision + 1 >= restart_edge
            if not cut and en_fall_ps is not None:
                cut = self.edge(trial.decision) + HALF_PS >= en_fall_ps
            if cut:
                result.cut = trial
                return result
            result.trials.append(trial)
            start = trial.decision + 1

        if stop_edge is not None and start >= stop_edge:
            return result
        best = min(result.trials, key=lambda trial: (trial.score, -trial.count))
        result.lock_edge = start
        result.code = best.count
        return result

    def after_en(self, en_rise_ps, range_name, **stop):
        return self.search(range_name, self.first_edge_after(en_rise_ps) + EN_SETTLE_EDGES, **stop)

    def after_range_change(self, change_ps, range_name, **stop):
        restart = self.first_edge_after(change_ps) + RANGE_RESTART_EDGES
        return self.search(range_name, restart, **stop)

    def restart_edge(self, change_ps):
        return self.first_edge_after(change_ps) + RANGE_RESTART_EDGES

    # ------------------------------------------------------------ expected DIS
    def discharge(self, result):
        """Expected DIS, the trial's request ANDed with CMP_LO and EN, as (time, value) changes."""
        wave = Wave(0)
        stops = [] if result.stop_edge is None else [self.edge(result.stop_edge)]
        if result.stop_ps is not None:
            stops.append(result.stop_ps)
        for trial in result.trials + ([result.cut] if result.cut else []):
            request_on = self.edge(trial.start)
            ends = list(stops)
            if trial.request_end is not None:
                ends.append(self.edge(trial.request_end))
            request_off = min(ends)
            if request_on >= request_off:
                continue
            wave.add(request_on, self.cmp_lo.at(request_on))
            for time_ps, value in self.cmp_lo.changes(request_on, request_off):
                wave.add(time_ps, value)
            wave.add(request_off, 0)
        return list(zip(wave.times, wave.values))
