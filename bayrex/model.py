# ---------------------------------------------------------------------------
# model.py  behavioural model of the array and its search
# ---------------------------------------------------------------------------
"""Stage-count law of the rectifier array and the charge-time search.

Each stage of an N-stage array adds

    V_boost = V_a - V_th - N^(3/5) V_ov                                  (1)

to V_RF, after equation 13 of Kim et al., "A -20 to 30 dBm Input Power
Range Wireless Power System With a MPPT-Based Reconfigurable 48% Efficient
RF Energy Harvester and 82% Efficient A4WP Wireless Power Receiver With
Open-Loop Delay Compensation" (IEEE Trans. Power Electronics, 2019),
section III-B. Its overdrive term follows equations 12 and 14, which scale
with the load current and the pin amplitude as

    V_ov = V_ov,ref (I_o / 1 uA)^(2/5) (V_a / 0.5 V)^(1/5)                 (2)

so the output is V_RF = N V_boost. The pin amplitude V_a is that of a 50 ohm
source driving the range's series L-match into R_in parallel with C_in. The
array's input conductance is the charge that it pumps plus a fixed loss,

    1 / R_in = 2 alpha N I_o / V_a + G_loss                                (3)

The fitted figures come from benches/model.py at each corner and are kept
in bayrex/model_fit.json.
"""

import json
import math
import pathlib

import numpy as np

FIT_FILE = pathlib.Path(__file__).resolve().with_name("model_fit.json")

# ---------------------------------------------------------------- constants
F_RF = 900e6
R_SOURCE = 50.0
CLOCK_S = 31.25e-9
HALF_CLOCK_S = CLOCK_S / 2
I_REF = 1e-6
V_A_REF = 0.5

# V_RF at which CMP_LO and CMP_HI switch: ladder taps 0.4 V and 0.6 V over
# the divider ratio as built (bayrex_divider, k = 0.98 and 0.9)
WINDOW_V = {"low": (0.4 / 0.98, 0.6 / 0.98),
            "high": (0.4 / 0.9, 0.6 / 0.9)}
LADDER_V = (0.4, 0.6)

COUNTS = {"low": (6, 5, 4), "high": (3, 2, 1)}

# search limits in half clocks
WORST_SCORE = 128

# a locked count below this share of the best count's PCE is a wrong lock
WRONG_LOCK_SHARE = 0.9

SWEEP_DBM = tuple(range(-20, 1))


class ModelError(Exception):
    """Bad corner, range, count or input."""


# ---------------------------------------------------------------- checks
def check_range(range_name):
    if range_name not in COUNTS:
        raise ModelError(f"unknown range {range_name!r}; expected one of {sorted(COUNTS)}")


def check_count(range_name, count):
    check_range(range_name)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count not in COUNTS[range_name]:
        raise ModelError(f"count {count!r} is not in the {range_name} range {COUNTS[range_name]}")


def check_positive(name, value):
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive finite number, not {value!r}")


def check_finite(name, value):
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")


# ---------------------------------------------------------------- equations
def source_amplitude(dbm):
    """Open-circuit peak voltage of the 50 ohm source for an available power."""
    check_finite("power", dbm)
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (dbm / 10))


def available_power(dbm):
    check_finite("power", dbm)
    return 1e-3 * 10 ** (dbm / 10)


def pin_amplitude(dbm, match_h, match_ohm, r_in, c_in):
    """Peak pin voltage behind the series L-match, loaded by R_in and C_in."""
    check_positive("R_in", r_in)
    if c_in < 0:
        raise ModelError(f"C_in must not be negative, not {c_in!r}")
    w = 2 * math.pi * F_RF
    pin = 1 / complex(1 / r_in, w * c_in)
    series = complex(R_SOURCE + match_ohm, w * match_h)
    return abs(source_amplitude(dbm) * pin / (series + pin))


def overdrive(v_ov_ref, current, v_a):
    """Equation (2): per-stage overdrive at a load current and pin amplitude."""
    if current <= 0 or v_a <= 0:
        return 0.0
    return v_ov_ref * (current / I_REF) ** 0.4 * (v_a / V_A_REF) ** 0.2


def output_voltage(count, v_a, v_th, v_ov_ref, current):
    """Equation (1) times N: V_RF of N stages delivering a load current."""
    return count * (v_a - v_th - count ** 0.6 * overdrive(v_ov_ref, current, v_a))


def input_resistance(count, v_a, current, alpha, g_loss):
    """Equation (3)."""
    pumped = 2 * alpha * count * current / v_a if v_a > 0 else 0.0
    conductance = pumped + g_loss
    if conductance <= 0:
        raise ModelError(f"input conductance {conductance:.3g} S is not positive")
    return 1 / conductance


def bisect(function, low, high, steps=60):
    """Root of an increasing function between low and high."""
    f_low = function(low)
    if f_low >= 0:
        return low
    if function(high) <= 0:
        return high
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_stage(count, points):
    """V_th and V_ov,ref of equation (1) from two held points (v_rf, current, v_a).

    V_th is kept at or above zero, so that no stage gains more than V_a.
    Where the two points alone would put it below zero, V_th is set to zero
    and V_ov,ref is the least-squares fit to both points.
    """
    if len(points) != 2:
        raise ModelError(f"two held points are needed, not {len(points)}")
    rows, values = [], []
    for v_rf, current, v_a in points:
        check_positive("held current", current)
        check_positive("pin amplitude", v_a)
        rows.append([count, count ** 1.6 * overdrive(1.0, current, v_a)])
        values.append(count * v_a - v_rf)
    matrix, values = np.array(rows), np.array(values)
    if abs(np.linalg.det(matrix)) < 1e-9 * np.abs(matrix).max() ** 2:
        raise ModelError("the two held points do not separate V_th from V_ov")
    v_th, v_ov_ref = np.linalg.solve(matrix, values)
    if v_th < 0:
        v_th = 0.0
        v_ov_ref = matrix[:, 1] @ values / (matrix[:, 1] @ matrix[:, 1])
    if v_ov_ref <= 0:
        raise ModelError(f"fitted V_ov {v_ov_ref:.4f} V is not positive: the held points "
                         "do not show the current falling as V_RF rises")
    return float(v_th), float(v_ov_ref)


def fit_input(count, points):
    """alpha and G_loss of equation (3) from two held points (current, v_a, r_in)."""
    if len(points) != 2:
        raise ModelError(f"two held points are needed, not {len(points)}")
    matrix = np.array([[2 * count * current / v_a, 1.0] for current, v_a, _ in points])
    values = np.array([1 / r_in for _, _, r_in in points])
    if abs(np.linalg.det(matrix)) < 1e-12 * np.abs(matrix).max() ** 2:
        raise ModelError("the two held points do not separate the pumped and lost conductance")
    alpha, g_loss = np.linalg.solve(matrix, values)
    if g_loss <= 0 or alpha < 0:
        raise ModelError(f"input fit out of range: alpha {alpha:.3f}, G_loss {g_loss:.3g} S")
    return float(alpha), float(g_loss)


# ---------------------------------------------------------------- fitted array
class Stages:
    """One range's fitted stage law, match and input."""

    KEYS = ("v_th_v", "v_ov_v", "alpha", "g_loss_s", "c_in_f", "match_h", "match_ohm")

    def __init__(self, range_name, figures):
        check_range(range_name)
        missing = [key for key in self.KEYS if key not in figures]
        if missing:
            raise ModelError(f"{range_name} range fit lacks {', '.join(missing)}")
        for key in self.KEYS:
            check_finite(f"{range_name} {key}", figures[key])
        self.range_name = range_name
        self.v_th = figures["v_th_v"]
        self.v_ov_ref = figures["v_ov_v"]
        self.alpha = figures["alpha"]
        self.g_loss = figures["g_loss_s"]
        self.c_in = figures["c_in_f"]
        self.match_h = figures["match_h"]
        self.match_ohm = figures["match_ohm"]
        check_positive(f"{range_name} V_ov", self.v_ov_ref)
        check_positive(f"{range_name} G_loss", self.g_loss)

    def pin(self, count, dbm, current):
        """Pin amplitude that settles with a load current: V_a = V_pin(R_in(V_a))."""
        ceiling = pin_amplitude(dbm, self.match_h, self.match_ohm, 1 / self.g_loss, self.c_in)

        def excess(v_a):
            r_in = input_resistance(count, v_a, current(v_a), self.alpha, self.g_loss)
            return v_a - pin_amplitude(dbm, self.match_h, self.match_ohm, r_in, self.c_in)

        return bisect(excess, 1e-6, ceiling)

    def loaded(self, count, dbm, load_ohm):
        """V_RF, load current and pin amplitude of N stages into a resistor."""
        check_count(self.range_name, count)
        check_finite("power", dbm)
        check_positive("load", load_ohm)

        def v_rf_at(v_a):
            ceiling = max(count * (v_a - self.v_th), 0.0)
            return bisect(lambda v: v - output_voltage(count, v_a, self.v_th, self.v_ov_ref, v / load_ohm),
                          0.0, ceiling)

        v_a = self.pin(count, dbm, lambda v_a: v_rf_at(v_a) / load_ohm)
        v_rf = v_rf_at(v_a)
        return v_rf, v_rf / load_ohm, v_a

    def held(self, count, dbm, v_rf):
        """Current that N stages deliver into V_RF held at a voltage, zero if they cannot reach it."""
        check_count(self.range_name, count)

        def current_at(v_a):
            if output_voltage(count, v_a, self.v_th, self.v_ov_ref, 0.0) <= v_rf:
                return 0.0
            top = 1.0
            while output_voltage(count, v_a, self.v_th, self.v_ov_ref, top) > v_rf:
                top *= 10
            return bisect(lambda i: v_rf - output_voltage(count, v_a, self.v_th, self.v_ov_ref, i), 0.0, top)

        v_a = self.pin(count, dbm, current_at)
        return current_at(v_a)

    def pce(self, count, dbm, load_ohm):
        v_rf, current, _ = self.loaded(count, dbm, load_ohm)
        return v_rf * current / available_power(dbm)

    def charging(self, count, dbm):
        """(v_open, r_out) seen from V_RF, the line through the currents at the window's thresholds.

        The line is drawn through the window rather than through the open
        circuit, because the trial's timing depends on the current there and
        the fitted law is least certain far from its held points. A count
        that delivers nothing at the lower threshold gives (0, infinity).
        """
        check_count(self.range_name, count)
        check_finite("power", dbm)
        low, high = WINDOW_V[self.range_name]
        at_low = self.held(count, dbm, low)
        at_high = self.held(count, dbm, high)
        if at_low <= 0 or at_low <= at_high:
            return 0.0, math.inf
        r_out = (high - low) / (at_low - at_high)
        return low + at_low * r_out, r_out


# ---------------------------------------------------------------- corner
class Fit:
    """The model at one corner.

    A fit may hold fewer ranges than the model knows (the sign-off bench fits
    the low range alone); asking it for a missing range is an error.
    """

    def __init__(self, corner, figures, ranges=tuple(COUNTS)):
        self.corner = corner
        try:
            self.stages = {name: Stages(name, figures[name]) for name in ranges}
            self.discharge = {name: float(figures["discharge_ohm"][name]) for name in COUNTS}
            comparator = figures["comparator"]
            self.comparator_delay_s = float(comparator["delay_s"])
            self.comparator_offset_v = float(comparator["offset_v"])
            self.comparator_jitter_s = float(comparator["jitter_s"])
        except KeyError as missing:
            raise ModelError(f"fit of {corner} lacks {missing.args[0]}") from None
        for name, value in self.discharge.items():
            check_positive(f"{name} discharge resistance", value)
        check_positive("comparator delay", self.comparator_delay_s)
        check_positive("comparator offset", self.comparator_offset_v)
        check_positive("comparator jitter", self.comparator_jitter_s)

    def fitted(self, range_name, count=None):
        if count is None:
            check_range(range_name)
        else:
            check_count(range_name, count)
        if range_name not in self.stages:
            raise ModelError(f"the fit of {self.corner} holds no {range_name} range")
        return self.stages[range_name]

    def charging(self, range_name, count, dbm):
        return self.fitted(range_name, count).charging(count, dbm)

    def discharge_ohm(self, range_name):
        check_range(range_name)
        return self.discharge[range_name]

    def pce(self, range_name, count, dbm, load_ohm):
        return self.fitted(range_name, count).pce(count, dbm, load_ohm)

    def best_count(self, range_name, dbm, load_ohm):
        self.fitted(range_name)
        return max(COUNTS[range_name], key=lambda count: (self.pce(range_name, count, dbm, load_ohm), count))

    def sweep(self, range_name, load_ohm, powers=SWEEP_DBM):
        """PCE of every count of a range over the available powers."""
        self.fitted(range_name)
        return {count: [self.pce(range_name, count, dbm, load_ohm) for dbm in powers]
                for count in COUNTS[range_name]}

    # ------------------------------------------------------------ search
    def sources(self, range_name, dbm):
        """Thevenin source of every count of a range."""
        self.fitted(range_name)
        return {count: self.charging(range_name, count, dbm) for count in COUNTS[range_name]}

    def scores(self, range_name, sources, load_ohm, c_store, offsets=(0.0, 0.0), jitter=None, phase=0.0):
        """Half-clock score of each count, as the logic counts it.

        offsets shift the two comparators' thresholds (input-referred, V),
        jitter holds one pair of crossing-time errors (s) per count, and
        phase places the lower crossing within a half clock (0 to 1).
        """
        check_range(range_name)
        check_positive("load", load_ohm)
        check_positive("storage capacitance", c_store)
        divider = LADDER_V[0] / WINDOW_V[range_name][0]
        low, high = ((LADDER_V[0] + offsets[0]) / divider, (LADDER_V[1] + offsets[1]) / divider)
        result = {}
        for index, count in enumerate(COUNTS[range_name]):
            time = charge_time(*sources[count], load_ohm, c_store, low, high)
            if jitter is not None:
                time += jitter[index][1] - jitter[index][0]
            # both crossings are sampled on the next half-clock edge
            score = math.ceil(phase + time / HALF_CLOCK_S) - math.ceil(phase) if math.isfinite(time) else math.inf
            result[count] = int(score) if 0 < score < WORST_SCORE else WORST_SCORE
        return result

    def picked_count(self, range_name, dbm, load_ohm, c_store, **draw):
        """Shortest score wins, a tie going to the larger count."""
        scores = self.scores(range_name, self.sources(range_name, dbm), load_ohm, c_store, **draw)
        return pick(range_name, scores)

    def wrong_lock_odds(self, range_name, dbm, load_ohm, c_store, draws=2000, seed=1):
        """Share of draws of offset, jitter and clock phase that lock under 90% of the best PCE."""
        check_range(range_name)
        if draws < 1:
            raise ModelError("at least one draw is needed")
        pce = {count: self.pce(range_name, count, dbm, load_ohm) for count in COUNTS[range_name]}
        best = max(pce.values())
        sources = self.sources(range_name, dbm)
        generator = np.random.default_rng(seed)
        wrong = 0
        for _ in range(draws):
            offsets = generator.normal(0.0, self.comparator_offset_v, 2)
            jitter = generator.normal(0.0, self.comparator_jitter_s, (len(COUNTS[range_name]), 2))
            phase = generator.uniform()
            scores = self.scores(range_name, sources, load_ohm, c_store, offsets, jitter, phase)
            if pce[pick(range_name, scores)] < WRONG_LOCK_SHARE * best:
                wrong += 1
        return wrong / draws


def charge_time(v_open, r_out, load_ohm, c_store, low, high):
    """Time for a Thevenin source into a load and capacitor to rise from low to high."""
    if not math.isfinite(r_out) or v_open <= 0:
        return math.inf
    v_final = v_open * load_ohm / (load_ohm + r_out)
    if v_final <= high:
        return math.inf
    tau = c_store * r_out * load_ohm / (r_out + load_ohm)
    return tau * math.log((v_final - low) / (v_final - high))


def pick(range_name, scores):
    """Shortest score wins, a tie going to the larger count."""
    return min(COUNTS[range_name], key=lambda count: (scores[count], -count))


# ---------------------------------------------------------------- file
def load_fits(path=FIT_FILE):
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"no model fit at {path}; run make model-fit") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"model fit {path} is not valid JSON: {error}") from None
    if not isinstance(data.get("corners"), dict):
        raise ModelError(f"model fit {path} holds no corners")
    return data["corners"]


def load_fit(corner, path=FIT_FILE):
    corners = load_fits(path)
    if corner not in corners:
        raise ModelError(f"no model fit for corner {corner!r}; the file holds {sorted(corners)}")
    return Fit(corner, corners[corner])
