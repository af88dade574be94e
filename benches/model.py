#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  model fit, sweep and agreement bench
# ---------------------------------------------------------------------------
"""Command benches for signoff.

    python3 benches/model.py              fit the low range, compare at -10 dBm
    python3 benches/model.py --full       fit both ranges, write model_fit.json
    python3 benches/model.py --merge OUT FIT...

The sign-off bench (model in signoff/bayrex.toml) fits bayrex/model.py in
the low range from held runs of the extracted array at its corner, adds the
comparator and discharge runs, and compares the model with one run of the
array at -10 dBm. The high range's held runs need about 0.7 us each to
settle, so only the fit for the logic bench makes them (model_fit in
benches/model_fit.toml, through make model-fit), which --merge joins into
bayrex/model_fit.json.
"""

import json
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from bayrex import measure, model  # noqa: E402
from bayrex.measure import MeasureError  # noqa: E402
from bayrex.model import ModelError  # noqa: E402
from harvest import (F_RF, RANGES, STEP_PS, BenchError, array_circuit, environment,  # noqa: E402
                     pce_at, run_deck, start_state)

AGREEMENT_DBM = -10
# At 0 dBm V_RF dips between 0.3 us and 0.6 us from the start state and has
# settled by 0.7 us (design failures, entry 32). A run held at 1.23 V, tt,
# one stage, read 240 uA from 0.45 us on after a dip to 140 uA.
HIGH_HELD_NS = 700

# ---------------------------------------------------------------- held fit
# Each range is fitted at one count with V_RF held at two levels, one run
# each, started from the start state at that level. A step between levels
# in one run left the stage outputs drifting for several hundred ns. The
# levels are shares of the start state's settled V_RF, so they follow the
# corner and stay below the open-circuit voltage.
FIT = {
    "low": dict(count=4, dbm=AGREEMENT_DBM, levels=(2.0, 1.0), held_ns=150),
    "high": dict(count=1, dbm=0, levels=(1.0, 0.6), held_ns=HIGH_HELD_NS),
}
READ_CYCLES = 50

# ---------------------------------------------------------------- comparator
OFFSET_COPIES = 16
RAMP_FROM, RAMP_TO, RAMP_US = 0.36, 0.44, 16
SETTLE_US = 2
OVERDRIVE = 0.01
# a competing count's trial at tt, 20 to 40 clocks
TRIAL_CLOCKS = 30
NOISE_FROM_HZ = 100e3


# ---------------------------------------------------------------- driver ports
DRIVER_INPUTS = ([f"sel{k}" for k in range(1, 7)] + [f"selb{k}" for k in range(1, 7)]
                 + [f"park{k}" for k in range(2, 7)] + [f"parkb{k}" for k in range(2, 7)])
DRIVER_OUTPUTS = ([f"tn{k}" for k in range(1, 7)] + [f"tp{k}" for k in range(1, 7)]
                  + [f"pk{k}" for k in range(2, 7)] + [f"pkb{k}" for k in range(2, 7)])
WIDE_INPUTS = ["parkw1", "parkw2", "parkw3", "parkwb1", "parkwb2", "parkwb3"]
WIDE_OUTPUTS = ["pw1", "pw2", "pw3", "pwb1", "pwb2", "pwb3"]


# ---------------------------------------------------------------- match
def match_of(range_name):
    """Series inductance (H) and resistance (ohm) of a range's L-match file."""
    text = (ROOT / "benches" / RANGES[range_name]["match"]).read_text()
    found = {}
    for name in ("Lmatch", "Rmatch"):
        line = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
        if not line:
            raise BenchError(f"no {name} in {RANGES[range_name]['match']}")
        found[name] = spice_number(line.group(1))
    return found["Lmatch"], found["Rmatch"]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", text.strip(), flags=re.IGNORECASE)
    if not found:
        raise BenchError(f"cannot read {text!r} as a number")
    return float(found.group(1)) * scale.get((found.group(2) or "").lower(), 1.0)


# ---------------------------------------------------------------- array
def held_point(range_name, count, dbm, level, vdd, held_ns):
    """Array current, its drift, pin amplitude, R_in and C_in with V_RF held at a level."""
    settings = dict(RANGES[range_name], dbm=dbm)
    lines = array_circuit(settings, count, vdd, level)
    lines = [line for line in lines if not line.startswith(("Rload", "Vload", "Cpce"))]
    lines = [line.replace("XARR pin vrf ", "XARR pin vrfarray ") for line in lines]
    if not any(line.startswith("XARR pin vrfarray ") for line in lines):
        raise BenchError("the array's instance line has changed; cannot sense its current")

    # The array alone is sensed, so the limiter, discharge switches and VMAX
    # selector on V_RF stay outside the fit.
    tag = f"held_{range_name}{count}_{level * 1e3:.0f}mv"
    lines += ["Vsense vrfarray vrf 0", f"Vhold vrf 0 {level:.4f}"]
    body = lines + [".control", "set num_threads=1", "set wr_singlescale",
                    "save i(Vsense) v(pin) i(Vpin)",
                    f"tran {STEP_PS}p {held_ns}n 0 {STEP_PS}p",
                    f"wrdata {tag}.txt i(Vsense) v(pin) i(Vpin)", ".endc"]
    folder, _ = run_deck(tag, "\n".join(body))
    record = measure.read_wrdata(folder / f"{tag}.txt", ["iarray", "vpin", "ipin"])

    t = record["t"]
    span = READ_CYCLES / F_RF
    current = measure.mean_power(t, np.ones_like(t), record["iarray"], F_RF, READ_CYCLES)
    earlier = t <= t[-1] - span + 0.5 * STEP_PS * 1e-12
    drift = current - measure.mean_power(t[earlier], np.ones(earlier.sum()), record["iarray"][earlier],
                                         F_RF, READ_CYCLES)
    admittance = measure.input_admittance(t, record["vpin"], record["ipin"], F_RF, READ_CYCLES)
    r_in, c_in = measure.parallel_rc(admittance, F_RF)
    grid = np.linspace(t[-1] - span, t[-1], 40 * READ_CYCLES + 1)[:-1]
    v_a = abs(2 * np.mean(np.interp(grid, t, record["vpin"]) * np.exp(-2j * math.pi * F_RF * grid)))
    return dict(v_rf=level, current=current, drift=drift, v_a=v_a, r_in=r_in, c_in=c_in)


def held_points(range_name, vdd):
    plan = FIT[range_name]
    anchor = start_state(plan["count"])["vrf"]
    return plan["count"], [held_point(range_name, plan["count"], plan["dbm"], anchor * share, vdd,
                                      plan["held_ns"]) for share in plan["levels"]]


def fit_range(range_name, vdd):
    count, points = held_points(range_name, vdd)
    for name, point in zip(("upper", "lower"), points):
        print(f"{range_name}_{name}_vrf_v = {point['v_rf']:.4f}")
        print(f"{range_name}_{name}_iarray_ua = {point['current'] * 1e6:.4f}")
        print(f"{range_name}_{name}_drift_ua = {point['drift'] * 1e6:.4f}")
        print(f"{range_name}_{name}_va_v = {point['v_a']:.4f}")
        print(f"{range_name}_{name}_rin_kohm = {point['r_in'] / 1e3:.4f}")
    v_th, v_ov = model.fit_stage(count, [(p["v_rf"], p["current"], p["v_a"]) for p in points])
    alpha, g_loss = model.fit_input(count, [(p["current"], p["v_a"], p["r_in"]) for p in points])
    match_h, match_ohm = match_of(range_name)
    figures = dict(fit_count=count, fit_dbm=FIT[range_name]["dbm"], v_th_v=v_th, v_ov_v=v_ov,
                   alpha=alpha, g_loss_s=g_loss, c_in_f=float(np.mean([p["c_in"] for p in points])),
                   match_h=match_h, match_ohm=match_ohm)
    residual = max(abs(p["v_rf"] - model.output_voltage(count, p["v_a"], v_th, v_ov, p["current"]))
                   for p in points)
    print(f"{range_name}_vth_v = {v_th:.4f}")
    print(f"{range_name}_vov_v = {v_ov:.4f}")
    print(f"{range_name}_fit_residual_mv = {residual * 1e3:.2f}")
    print(f"{range_name}_alpha = {alpha:.4f}")
    print(f"{range_name}_rloss_kohm = {1e-3 / g_loss:.4f}")
    print(f"{range_name}_cin_pf = {figures['c_in_f'] * 1e12:.4f}")
    return figures


# ---------------------------------------------------------------- comparator
def run_checked(tag, body, names):
    """Run a deck and read the 'name = value' lines that it echoes."""
    _, log = run_deck(tag, body)
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
        if not found:
            raise BenchError(f"{tag}: {name} was not measured; see {tag}.log")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{tag}: {name} reads {found[-1]!r}; see {tag}.log") from None
    return values


def comparator_delay(vdd):
    """Rise and fall delay for 10 mV overdrive at the 0.4 V tap, and the settled bias."""
    start = SETTLE_US * 1e-6
    low, high = 0.4 - 10 * OVERDRIVE, 0.4 + OVERDRIVE
    wave = (f"pwl(0 {low} {start:.3e} {low} {start + 1e-9:.4e} {high} {2 * start:.3e} {high} "
            f"{2 * start + 1e-9:.4e} {0.4 - OVERDRIVE} {3 * start:.3e} {0.4 - OVERDRIVE})")
    body = "\n".join([
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Xbias en pbias vdd 0 bayrex_bias",
        "Vthr thr 0 0.4",
        f"Vtap tap 0 {wave}",
        "Xcmp tap thr out en pbias vdd 0 bayrex_comp",
        "Cout out 0 5f",
        ".control", "set num_threads=1",
        f"tran 1n {3 * SETTLE_US}u",
        f"meas tran rise trig at={start:.3e} targ v(out) val={vdd / 2} rise=1 td={start:.3e}",
        f"meas tran fall trig at={2 * start:.3e} targ v(out) val={vdd / 2} fall=1 td={2 * start:.3e}",
        f"meas tran pbias_v find v(pbias) at={start:.3e}",
        "echo comp_rise_s = $&rise", "echo comp_fall_s = $&fall", "echo pbias_v = $&pbias_v",
        ".endc"])
    return run_checked("comp_delay", body, ["comp_rise_s", "comp_fall_s", "pbias_v"])


def comparator_offset(vdd):
    """Input-referred offset, one standard deviation, over copies with mismatch drawn."""
    start = SETTLE_US * 1e-6
    stop = start + RAMP_US * 1e-6
    lines = [
        # mismatch is drawn for this deck alone, from the run's fixed seed
        ".param MC_MM_SWITCH=1",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Xbias en pbias vdd 0 bayrex_bias",
        "Vthr thr 0 0.4",
        f"Vtap tap 0 pwl(0 {RAMP_FROM} {start:.3e} {RAMP_FROM} {stop:.3e} {RAMP_TO})",
    ]
    lines += [f"Xcmp{k} tap thr out{k} en pbias vdd 0 bayrex_comp\nCout{k} out{k} 0 5f"
              for k in range(OFFSET_COPIES)]
    lines += [".control", "set num_threads=1", f"tran 5n {stop * 1e6:.3f}u"]
    for k in range(OFFSET_COPIES):
        lines += [f"meas tran trip{k} find v(tap) when v(out{k})={vdd / 2} rise=1 td={start:.3e}",
                  f"echo trip{k}_v = $&trip{k}"]
    lines.append(".endc")
    values = run_checked("comp_offset", "\n".join(lines), [f"trip{k}_v" for k in range(OFFSET_COPIES)])
    trips = np.array(list(values.values()))
    if np.any(trips <= RAMP_FROM) or np.any(trips >= RAMP_TO):
        raise BenchError(f"a comparator copy tripped outside the ramp: {trips}")
    return float(np.std(trips, ddof=1)), float(np.mean(trips) - 0.4)


def comparator_noise(vdd, pbias):
    """Input-referred noise (V rms) of a balanced comparator, its first stage read by .noise.

    The output noise of the first stage is integrated from 100 kHz to 1 GHz
    and referred to the input through its gain at 100 kHz. Noise below
    100 kHz moves slower than a 64-clock trial and acts as offset. KLU gives
    wrong .noise results, so the deck uses the Sparse solver.
    """
    body = "\n".join([
        ".options sparse",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Xbias en pbias vdd 0 bayrex_bias",
        f".nodeset v(pbias)={pbias:.4f}",
        "Vthr thr 0 0.4",
        "Vtap tap 0 dc 0.4 ac 1",
        "Xcmp tap thr out en pbias vdd 0 bayrex_comp",
        "Cout out 0 5f",
        ".control", "set num_threads=1",
        "op",
        "let first_v = v(xcmp.first)",
        "let mirror_v = v(xcmp.mirror)",
        "echo first_v = $&first_v",
        "echo mirror_v = $&mirror_v",
        f"noise v(xcmp.first) Vtap dec 20 {NOISE_FROM_HZ:g} 1g",
        "setplot noise1",
        "let gain0 = sqrt(onoise_spectrum[0] / inoise_spectrum[0])",
        "echo gain0 = $&gain0",
        "setplot noise2",
        "let onoise_v = onoise_total",
        "echo onoise_v = $&onoise_v",
        ".endc"])
    values = run_checked("comp_noise", body, ["gain0", "onoise_v", "first_v", "mirror_v"])
    if not (values["gain0"] > 1 and values["onoise_v"] > 0):
        raise BenchError(f"comparator noise run out of range: {values}")
    return values["onoise_v"] / values["gain0"], values["gain0"]


# ---------------------------------------------------------------- discharge
def discharge_resistance(vdd):
    """On-resistance of each range's switch at the middle of its window, driven by bayrex_driver."""
    lines = [f"Vdd vdd 0 {vdd}"]
    for name in model.COUNTS:
        level = sum(model.WINDOW_V[name]) / 2
        disl, dish = (vdd, 0) if name == "low" else (0, vdd)
        inputs = " ".join(f"{node}{name}" for node in DRIVER_INPUTS)
        outputs = " ".join(f"{node}{name}" for node in DRIVER_OUTPUTS)
        wide = " ".join(f"{node}{name}" for node in WIDE_INPUTS + WIDE_OUTPUTS)
        lines += [f"Vrf{name} vrf{name} 0 {level:.4f}",
                  f"Vdisli{name} disli{name} 0 {disl}",
                  f"Vdishi{name} dishi{name} 0 {dish}",
                  f"XDRV{name} {inputs} disli{name} dishi{name} disl{name} dish{name}",
                  f"+ {outputs} vdd vdd 0 {wide} bayrex_driver",
                  f"Xdis{name} vrf{name} disl{name} dish{name} 0 bayrex_discharge"]
        # every count and park input idle: selects and parks low, complements high
        for node in DRIVER_INPUTS + WIDE_INPUTS:
            lines.append(f"V{node}{name} {node}{name} 0 {vdd if 'b' in node[3:] else 0}")
    lines += [".control", "set num_threads=1", "op"]
    for name in model.COUNTS:
        lines += [f"let r_{name} = -v(vrf{name}) / i(Vrf{name})", f"echo r_{name} = $&r_{name}"]
    lines.append(".endc")
    values = run_checked("discharge", "\n".join(lines), [f"r_{name}" for name in model.COUNTS])
    for name, value in values.items():
        if not value > 0:
            raise BenchError(f"discharge resistance {name} reads {value}")
    return {name: values[f"r_{name}"] for name in model.COUNTS}


# ---------------------------------------------------------------- bench
def comparator_figures(vdd):
    delay = comparator_delay(vdd)
    offset, systematic = comparator_offset(vdd)
    noise, gain = comparator_noise(vdd, delay["pbias_v"])

    # The jitter is read at the tap's slope in a typical trial, the ladder's
    # 0.2 V window crossed in 30 clocks, so that it does not depend on
    # whether a count reaches the window.
    slope = (model.LADDER_V[1] - model.LADDER_V[0]) / (TRIAL_CLOCKS * model.CLOCK_S)
    jitter = noise / slope
    print(f"comp_delay_rise_ns = {delay['comp_rise_s'] * 1e9:.2f}")
    print(f"comp_delay_fall_ns = {delay['comp_fall_s'] * 1e9:.2f}")
    print(f"comp_offset_sigma_mv = {offset * 1e3:.3f}")
    print(f"comp_offset_mean_mv = {systematic * 1e3:.3f}")
    print(f"comp_gain_first = {gain:.2f}")
    print(f"comp_noise_estimate_uv = {noise * 1e6:.1f}")
    # ngspice has no periodic noise and its devices are silent in transient
    print(f"comp_jitter_estimate_ns = {jitter * 1e9:.3f}")
    return dict(delay_s=max(delay["comp_rise_s"], delay["comp_fall_s"]), offset_v=offset,
                noise_v=noise, jitter_s=jitter, jitter_slope_v_per_s=slope)


def search_figures(fit):
    for name in fit.stages:
        settings = RANGES[name]
        dbm, load, c_store = settings["dbm"], settings["load"], settings["c_store"]
        best = fit.best_count(name, dbm, load)
        picked = fit.picked_count(name, dbm, load, c_store)
        scores = fit.scores(name, fit.sources(name, dbm), load, c_store)
        print(f"{name}_best_count = {best}")
        print(f"{name}_picked_count = {picked}")
        for count in settings["counts"]:
            print(f"{name}_score{count} = {scores[count]}")
        print(f"{name}_wrong_lock_odds = {fit.wrong_lock_odds(name, dbm, load, c_store):.4f}")


def sweep_table(fit, folder):
    """PCE of every range and count from -20 to 0 dBm, into the run folder."""
    lines = ["range count " + " ".join(f"{dbm}dBm" for dbm in model.SWEEP_DBM)]
    sweep = {}
    for name in fit.stages:
        sweep[name] = fit.sweep(name, RANGES[name]["load"])
        for count, values in sweep[name].items():
            lines.append(f"{name} {count} " + " ".join(f"{100 * value:.3f}" for value in values))
    (folder / "model_sweep.txt").write_text("\n".join(lines) + "\n")
    return {name: {str(count): [round(value, 6) for value in values] for count, values in table.items()}
            for name, table in sweep.items()}


def agreement(fit, vdd):
    """Model against the extracted array at -10 dBm, low range, best count."""
    settings = dict(RANGES["low"], dbm=AGREEMENT_DBM)
    best = fit.best_count("low", AGREEMENT_DBM, settings["load"])
    v_model, _, _ = fit.stages["low"].loaded(best, AGREEMENT_DBM, settings["load"])
    pce_model = fit.pce("low", best, AGREEMENT_DBM, settings["load"])

    # One window from the model's V_RF, as in the lock benches, to keep the
    # CPU time: the transistor PCE of this single run is not shown settled.
    result = pce_at(settings, best, vdd, f"agree{best}", windows=1, v_start=v_model)
    pce_array = result["pce"]
    print(f"agree_count = {best}")
    print(f"model_vrf_v = {v_model:.4f}")
    print(f"array_vrf_v = {result['vrf']:.4f}")
    print(f"model_pce_pct = {100 * pce_model:.3f}")
    print(f"array_pce_pct = {100 * pce_array:.3f}")
    print(f"array_rin_kohm = {result['rin'] / 1e3:.3f}")
    print(f"pce_error_pp = {abs(100 * (pce_model - pce_array)):.3f}")


def bench(full):
    folder, _, _, vdd = environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set; run through signoff")
    ranges = tuple(model.COUNTS) if full else ("low",)
    figures = {name: fit_range(name, vdd) for name in ranges}
    figures["comparator"] = comparator_figures(vdd)
    figures["discharge_ohm"] = discharge_resistance(vdd)
    for name, value in figures["discharge_ohm"].items():
        print(f"discharge_{name}_kohm = {value / 1e3:.3f}")
    fit = model.Fit(corner, figures, ranges)
    search_figures(fit)
    figures["sweep_pce"] = sweep_table(fit, pathlib.Path(folder))
    if full:
        (pathlib.Path(folder) / "model_fit.json").write_text(json.dumps({corner: figures}, indent=1) + "\n")
    else:
        agreement(fit, vdd)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


# ---------------------------------------------------------------- merge
HEADER = ("generated by make model-fit: python3 benches/model.py --full through signoff sim "
          "(benches/model_fit.toml) at each corner, joined by benches/model.py --merge; do not edit")


def merge(target, sources):
    corners = {}
    for source in sources:
        data = json.loads(pathlib.Path(source).read_text())
        if len(data) != 1:
            raise BenchError(f"{source} holds {len(data)} corners, not one")
        corners.update(data)
    pathlib.Path(target).write_text(json.dumps({"about": HEADER, "corners": corners}, indent=1) + "\n")
    print(f"wrote {target}: {', '.join(sorted(corners))}")


# ---------------------------------------------------------------- entry
def main(argv):
    try:
        if argv[1:2] == ["--merge"] and len(argv) > 3:
            merge(argv[2], argv[3:])
        elif len(argv) == 1 or argv[1:] == ["--full"]:
            bench(full=len(argv) == 2)
        else:
            print("usage: model.py [--full] | model.py --merge OUT FIT...", file=sys.stderr)
            return 2
    except (BenchError, MeasureError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
