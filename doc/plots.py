#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  Datasheet plots from the model and the runs
# ---------------------------------------------------------------------------
"""Writes the datasheet's PNG plots into doc/.

    python3 doc/plots.py      (make plots)

The model curves come from bayrex/model_fit.json. The transistor points are
figures printed by the runs named beside them.
"""

import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from bayrex import model  # noqa: E402
from harvest import RANGES  # noqa: E402

DOC = ROOT / "doc"
CORNER = "tt"

# ---------------------------------------------------------------- transistor points
# Extracted array at tt, one 900 ns window at 40 ps, printed by the lock
# benches' PCE runs (signoff sim, design failures, entry 42).
ARRAY_PCE = {
    "low":  {6: 1.889, 5: 2.715, 4: 3.457},
    "high": {3: 5.086, 2: 9.571, 1: 29.415},
}
# Trial scores in half clocks at tt from the CI run of commit 9fe7df7
# (lock deck at 60 ps); 128 is the worst score.
ARRAY_SCORES = {
    "low":  {6: 128, 5: 128, 4: 128},
    "high": {3: 128, 2: 128, 1: 74},
}
COLOURS = {1: "#1f77b4", 2: "#ff7f0e", 3: "#2ca02c", 4: "#d62728", 5: "#9467bd", 6: "#8c564b"}


def pce_plot(fit, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=False)
    for axis, name in zip(axes, ("low", "high")):
        settings = RANGES[name]
        curves = fit.sweep(name, settings["load"])
        for count, values in curves.items():
            axis.plot(model.SWEEP_DBM, [100 * value for value in values],
                      color=COLOURS[count], label=f"{count} stages, model")
        for count, value in ARRAY_PCE[name].items():
            axis.plot(settings["dbm"], value, "o", color=COLOURS[count], markerfacecolor="none")
        axis.set_title(f"{name} range, {settings['load'] / 1e3:g} kohm")
        axis.set_xlabel("available power (dBm)")
        axis.set_ylabel("PCE (%)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    figure.suptitle("model at tt (lines), extracted array (circles)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def charge_plot(fit, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2))
    for axis, name in zip(axes, ("low", "high")):
        settings = RANGES[name]
        counts = model.COUNTS[name]
        scores = fit.scores(name, fit.sources(name, settings["dbm"]), settings["load"], settings["c_store"])
        positions = range(len(counts))
        axis.bar([p - 0.2 for p in positions], [scores[c] for c in counts], 0.4, label="model")
        axis.bar([p + 0.2 for p in positions], [ARRAY_SCORES[name][c] for c in counts], 0.4,
                 label="extracted array")
        axis.axhline(model.WORST_SCORE, color="k", linewidth=0.8, linestyle="--")
        axis.set_xticks(list(positions), [f"{c} stage" + ("s" if c > 1 else "") for c in counts])
        axis.set_ylabel("window time (half clocks)")
        axis.set_title(f"{name} range, {settings['dbm']:g} dBm, {settings['c_store'] * 1e12:g} pF")
        axis.set_ylim(0, 140)
        axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("charge time through the window at tt; 128 scores worst", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    fit = model.load_fit(CORNER)
    pce_plot(fit, DOC / "bayrex_pce.png")
    charge_plot(fit, DOC / "bayrex_charge.png")
    for name in ("low", "high"):
        settings = RANGES[name]
        best = fit.best_count(name, settings["dbm"], settings["load"])
        picked = fit.picked_count(name, settings["dbm"], settings["load"], settings["c_store"])
        value = fit.pce(name, best, settings["dbm"], settings["load"])
        print(f"{name}: best count {best} ({100 * value:.2f}%), picked {picked}"
              + ("" if math.isfinite(value) else " (no PCE)"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
