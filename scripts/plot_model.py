#!/usr/bin/env python3
"""Kept share and bit error rate against the skew, the flip rate against temperature, and the
bit error rate against sigma(kappa).

    plot_model.py PARAMETERS.json OUTPUT.png

PARAMETERS.json is the file that the model bench writes into its run folder, and the sweep of
sigma(kappa) is read from kappa_sweep.json beside it.
"""
import dataclasses
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import puf_model as model

SKEWS_MV = np.arange(10.0, 62.0, 5.0)


def sweep(parameters):
    keep, ber, ber_kit = [], [], []
    for skew in SKEWS_MV:
        varied = dataclasses.replace(parameters, skew_mv=float(skew))
        full = model.simulate(varied)
        keep.append(100 * full["keep"])
        ber.append(100 * full["ber"])
        ber_kit.append(100 * model.simulate(varied.kit_only())["ber"])
    return np.array(keep), np.array(ber), np.array(ber_kit)


def read_kappa_sweep(path):
    try:
        values = json.loads(Path(path).read_text())
        table = {name: np.asarray(values[name], dtype=float)
                 for name in ("sigma_kappa_mv_per_k", "ber", "ber_worst_array")}
        gating = float(values["gating_mv_per_k"])
        arrays = len(values["seeds"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise model.ModelError(f"{path}: {error}") from error
    if len({column.shape for column in table.values()}) != 1 or table["ber"].size < 2:
        raise model.ModelError(f"{path}: the sweep's columns differ in length or are too short")
    return table, gating, values.get("break_even_mv_per_k"), arrays


def main(source, output):
    parameters = model.load_parameters(source)
    kappa, gating, break_even, arrays = read_kappa_sweep(Path(source).with_name("kappa_sweep.json"))
    keep, ber, ber_kit = sweep(parameters)
    rates = model.simulate(parameters)["rates"]

    figure, (left, right, drift) = plt.subplots(1, 3, figsize=(12, 3.4), dpi=110)
    left.plot(SKEWS_MV, keep, color="tab:blue", marker="o", ms=3)
    left.axhline(65, color="tab:blue", lw=0.6, ls="--")
    left.axvline(parameters.skew_mv, color="gray", lw=0.6)
    left.set_xlabel("skew s (mV)")
    left.set_ylabel("cells kept (%)", color="tab:blue")
    left.grid(alpha=0.3)
    errors = left.twinx()
    floor = 1e-3              # a rate of zero is drawn here, below one flip in the 16 arrays
    errors.semilogy(SKEWS_MV, np.maximum(ber, floor), color="tab:red", marker="s", ms=3,
                    label="with the assumptions")
    errors.semilogy(SKEWS_MV, np.maximum(ber_kit, floor), color="tab:red", ls=":", marker="s", ms=3,
                    mfc="none", label="kit data alone")
    errors.axhline(1, color="tab:red", lw=0.6, ls="--")
    errors.set_ylabel(f"worst bit error rate (%, floor {floor:g})", color="tab:red")
    errors.legend(fontsize=7, loc="center right")
    left.set_title("4096-cell arrays, 16 seeds, enrolled at tt, 1.8 V, 25 C", fontsize=8)

    for supply in model.SUPPLIES_V:
        values = [100 * rates[(celsius, supply)] for celsius in model.TEMPERATURES_C]
        right.semilogy(model.TEMPERATURES_C, np.maximum(values, floor), marker="o", ms=3,
                       label=f"{supply:g} V")
    right.axhline(1, color="tab:red", lw=0.6, ls="--")
    right.set_xlabel("temperature (C)")
    right.set_ylabel(f"flip rate of kept cells (%, floor {floor:g})")
    right.set_title(f"s = {parameters.skew_mv:.1f} mV, with the assumptions", fontsize=8)
    right.legend(fontsize=7)
    right.grid(alpha=0.3, which="both")

    drift.semilogy(kappa["sigma_kappa_mv_per_k"], np.maximum(100 * kappa["ber"], floor), color="tab:red",
                   marker="s", ms=3, label="pooled")
    drift.semilogy(kappa["sigma_kappa_mv_per_k"], np.maximum(100 * kappa["ber_worst_array"], floor),
                   color="tab:red", ls=":", marker="s", ms=3, mfc="none", label="worst array")
    drift.axhline(1, color="tab:red", lw=0.6, ls="--")
    drift.axvline(gating, color="gray", lw=0.6)
    drift.annotate(f"gating {gating:.3f} mV/K", (gating, floor), xytext=(3, 3), textcoords="offset points",
                   fontsize=7)
    if break_even is not None:
        drift.axvline(break_even, color="tab:red", lw=0.6, ls=":")
        drift.annotate(f"1 % at {break_even:.3f} mV/K", (break_even, 1), xytext=(3, -10),
                       textcoords="offset points", fontsize=7)
    drift.set_xlabel("sigma(kappa) (mV/K)")
    drift.set_ylabel(f"worst bit error rate (%, floor {floor:g})")
    drift.set_title(f"{arrays} arrays at each value, the rest as gated", fontsize=8)
    drift.legend(fontsize=7, loc="upper left")
    drift.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except model.ModelError as error:
        sys.exit(f"plot_model: {error}")
