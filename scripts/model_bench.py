#!/usr/bin/env python3
import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_sigma
import puf_measure as pm
import puf_model as model
import trim_bench

ROOT = Path(__file__).resolve().parents[1]
CELLS = trim_bench.CELLS + ("puf_cell",)

MISMATCH_SEED = 1
AGREEMENT_SEED = 11
CELL_PAIRS = 256
REFERENCE_PAIRS = 32
REFERENCE_SHARE = 40             # the reference pairs see a fortieth of the cells' sweep
AGREEMENT_CELLS = 16


# DECKS

def glue(title, body, header, netlist, mismatch_seed=None):
    """Top deck: the signoff header and netlist, and for a mismatch run the seed ahead of the
    header (ngspice keeps the first seed it reads) and the mismatch switch after it."""
    lines = [f"bakpuf model: {title}"]
    if mismatch_seed is not None:
        lines.append(f".option seed={mismatch_seed}")
    lines.append(f".include {Path(header).resolve()}")
    if mismatch_seed is not None:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".include {Path(netlist).resolve()}", f".include {ROOT / 'benches' / body}", ".end"]
    return "\n".join(lines) + "\n"


def run(directory, name, text):
    (directory / f"{name}.sp").write_text(text)
    with open(directory / f"{name}.log", "w") as log, open(directory / f"{name}.err", "w") as notes:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log, stderr=notes)
    text = (directory / f"{name}.log").read_text(errors="replace")
    errors = (trim_bench.simulation_errors(text)
              + trim_bench.simulation_errors((directory / f"{name}.err").read_text(errors="replace")))
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise pm.MeasureError(f"ngspice failed in {name} ({reason}), see {directory / (name + '.log')}")
    return text


# PAIR MISMATCH

def read_blocks(path, count):
    """Sweeps that ngspice appended one after another, as the sweep and one imbalance per pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise pm.MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] % count or not np.all(np.isfinite(data)):
        raise pm.MeasureError(f"{path}: expected {count} sweeps of two finite columns")
    blocks = data.reshape(count, -1, 2)
    if np.any(blocks[:, :, 0] != blocks[0, :, 0]):
        raise pm.MeasureError(f"{path}: the sweeps differ")
    return blocks[0, :, 0], blocks[:, :, 1].T


def pair_mismatch(directory):
    """Gate-referred mismatch X of each cell pair and of each reference pair, in mV."""
    try:
        cells = -cell_sigma.balance_points(*read_blocks(directory / "cells.txt", CELL_PAIRS))
        references = -cell_sigma.balance_points(*read_blocks(directory / "references.txt", REFERENCE_PAIRS))
    except ValueError as error:
        raise pm.MeasureError(str(error)) from error
    return cells, references / REFERENCE_SHARE


# COLUMN OVER TEMPERATURE AND SUPPLY

def parse_points(text, tag):
    """Lines 'tag T V name value' as {(T, V): {name: value}}."""
    points = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            if len(words) != 5:
                raise ValueError
            key = (float(words[1]), float(words[2]))
            value = float(words[4])
        except ValueError as error:
            raise pm.MeasureError(f"garbled line: {line!r}") from error
        if not np.isfinite(value):
            raise pm.MeasureError(f"not a number: {line!r}")
        points.setdefault(key, {})[words[3]] = value
    return points


def column_parameters(directory, text):
    points = parse_points(text, "column")
    names = ("skew_v", "bitline_v", "cell_current_a", "cell_conductance_s", "gain",
             "crossing_code0_v", "crossing_code31_v")
    grid = (len(model.TEMPERATURES_C), len(model.SUPPLIES_V))
    table = {name: np.full(grid, np.nan) for name in
             ("skew_mv", "m_mv", "gain", "lsb_mv", "noise_preamp_mv", "noise_latch_mv", "noise_mv")}
    for t, celsius in enumerate(model.TEMPERATURES_C):
        for v, supply in enumerate(model.SUPPLIES_V):
            point = points.get((celsius, supply), {})
            missing = [name for name in names if name not in point]
            if missing:
                raise pm.MeasureError(f"{', '.join(missing)} missing at {celsius:g} C, {supply:g} V")
            gain = abs(point["gain"])
            lsb = (point["crossing_code0_v"] - point["crossing_code31_v"]) / 31 * 1e3
            if gain < 1 or lsb <= 0 or point["cell_conductance_s"] <= 0:
                raise pm.MeasureError(f"implausible gain, LSB or conductance at {celsius:g} C, {supply:g} V")
            label = f"{celsius:g}_{supply:g}"
            preamp = pm.integrated_rms(directory / f"noise_preamp_{label}.txt") / gain
            latch = pm.integrated_rms(directory / f"noise_latch_{label}.txt", 1 / (2 * pm.DECISION_NS * 1e-9)) / gain
            table["skew_mv"][t, v] = point["skew_v"] * 1e3
            table["m_mv"][t, v] = point["cell_current_a"] / point["cell_conductance_s"] * 1e3
            table["gain"][t, v] = gain
            table["lsb_mv"][t, v] = lsb
            table["noise_preamp_mv"][t, v] = preamp * 1e3
            table["noise_latch_mv"][t, v] = latch * 1e3
            table["noise_mv"][t, v] = np.hypot(preamp, latch) * 1e3
    return table


# AGREEMENT

def agreement(text):
    """Flip points of the reference pair and of each cell, and each cell's DC balance, in mV."""
    flips, balances, code, undecided = {}, {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "agreement":
            continue
        try:
            if words[1] == "edge":
                raise pm.MeasureError(f"flip point {words[2]} lies at the edge of its bracket")
            if words[1] == "search_code" and len(words) == 3:
                code = int(float(words[2]))
            elif words[1] == "undecided" and len(words) == 3:
                undecided = int(float(words[2]))
            elif words[1] in ("flip", "balance") and len(words) == 4:
                target = {"flip": flips, "balance": balances}[words[1]]
                target[int(float(words[2]))] = float(words[3]) * 1e3
            else:
                raise ValueError
        except (ValueError, IndexError) as error:
            raise pm.MeasureError(f"garbled line: {line!r}") from error
    if code is None or undecided is None:
        raise pm.MeasureError("the search code or the count of undecided reads is missing")
    if undecided:
        raise pm.MeasureError(f"{undecided} reads left DOUT between logic levels")
    if sorted(flips) != list(range(AGREEMENT_CELLS + 2)) or sorted(balances) != list(range(AGREEMENT_CELLS)):
        raise pm.MeasureError("flip points or balances are missing")
    straight, exchanged = flips[0], flips[1]
    cells = np.array([flips[k + 2] for k in range(AGREEMENT_CELLS)])
    x = -np.array([balances[k] for k in range(AGREEMENT_CELLS)])
    return code, straight, exchanged, cells, x


def threshold_errors(straight, exchanged, flips, x):
    """Transistor flip points against the model's -X_i - r. The search leaves the cells
    r = (exchanged - straight) / 2, as in the trim bench."""
    r = (exchanged - straight) / 2
    return r, np.asarray(flips) - (-np.asarray(x) - r)


# REPORT

def print_grid(name, unit, values):
    for t, celsius in enumerate(model.TEMPERATURES_C):
        cells = ", ".join(f"{values[t, v]:.4g} at {supply:g} V" for v, supply in enumerate(model.SUPPLIES_V))
        print(f"  {name} ({unit}) at {celsius:g} C: {cells}")


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        missing = [cell for cell in CELLS if cell not in trim_bench.subcircuits(Path(netlist).read_text())]
        if missing:
            raise pm.MeasureError(f"{netlist} has no schematic of {', '.join(missing)}")

        text = run(directory, "model_mismatch", glue("pair mismatch", "model_mismatch.sp", header, netlist,
                                                     MISMATCH_SEED))
        cells, references = pair_mismatch(directory)
        text = run(directory, "model_column", glue("column over temperature and supply", "model_column.sp",
                                                   header, netlist))
        column = column_parameters(directory, text)
        text = run(directory, "model_agreement", glue("thresholds after trim", "model_agreement.sp", header,
                                                      netlist, AGREEMENT_SEED))
        code, straight, exchanged, flips, x = agreement(text)
    except pm.MeasureError as error:
        raise SystemExit(f"model: {error}")

    enrol = model.ENROL_POINT
    try:
        parameters = model.Parameters(
            sigma_vth_mv=float(np.std(cells, ddof=1)),
            sigma_reference_mv=float(np.std(references, ddof=1)),
            skew_mv=float(column["skew_mv"][enrol]),
            m_mv=column["m_mv"], lsb_mv=column["lsb_mv"], noise_mv=column["noise_mv"],
            sigma_beta=model.SIGMA_BETA, sigma_kappa_mv_per_k=model.drift_bound_mv_per_k(np.std(cells, ddof=1)),
            sigma_nu_per_k=model.SIGMA_NU_PER_K)
    except model.ModelError as error:
        raise SystemExit(f"model: {error}")
    r, errors = threshold_errors(straight, exchanged, flips, x)
    (directory / "parameters.json").write_text(json.dumps(
        {field.name: np.asarray(getattr(parameters, field.name)).tolist()
         for field in dataclasses.fields(parameters)}, indent=1))

    # PARAMETERS
    print("model: every block simulated from its schematic at this corner, mismatch on for the pair and")
    print("       agreement runs only; 1/f noise counted from "
          f"{pm.NOISE_LOW_HZ:g} Hz, latch noise up to 1/(2 x {pm.DECISION_NS:g} ns)")
    print(f"  sigma dVth of the cell pair: {parameters.sigma_vth_mv:.2f} mV ({CELL_PAIRS} pairs, seed {MISMATCH_SEED})")
    print(f"  sigma of the reference pair: {parameters.sigma_reference_mv:.3f} mV ({REFERENCE_PAIRS} pairs)")
    print(f"  skew s at 25 C, 1.8 V: {parameters.skew_mv:.2f} mV")
    print_grid("skew s", "mV", column["skew_mv"])
    print_grid("m(T, V)", "mV", column["m_mv"])
    print_grid("gain, gates to bit lines", "V/V", column["gain"])
    print_grid("trim LSB at the gates", "mV", column["lsb_mv"])
    print_grid("preamplifier noise at the gates", "mV rms", column["noise_preamp_mv"])
    print_grid("latch noise at the gates, an estimate", "mV rms", column["noise_latch_mv"])
    print(f"  ASSUMPTION sigma(dbeta/beta) = {100 * parameters.sigma_beta:.2f} % (A_beta {model.A_BETA_PCT_UM} %um, "
          "Pelgrom et al. 1989, not checked against the paper; the kit has none)")
    print(f"  ASSUMPTION sigma(kappa) = {parameters.sigma_kappa_mv_per_k:.4f} mV/K, which flips "
          f"{100 * model.UNSCREENED_FLIP_SHARE:g} % of unscreened cells over {model.EXCURSION_K:g} K as measured on a "
          "90 nm PUF (HINT D2.1, section 2.3.4; the kit has none)")
    print(f"  ASSUMPTION sigma(nu) = {1e6 * parameters.sigma_nu_per_k:.0f} ppm/K of dbeta/beta (the kit has none)")
    print(f"  agreement: search code {code}, residual r = {r:.3f} mV, seed {AGREEMENT_SEED}")
    for k in range(AGREEMENT_CELLS):
        print(f"  cell {k:2d}: X = {x[k]:8.3f} mV, flip = {flips[k]:8.3f} mV, "
              f"-X - r = {-x[k] - r:8.3f} mV, difference = {errors[k]:+.3f} mV")

    peak_kappa = model.drift_bound_mv_per_k(parameters.sigma_vth_mv, model.UNSCREENED_FLIP_SHARE_PEAK)
    try:
        gating = model.simulate(parameters)
        kit_only = model.simulate(parameters.kit_only())
        beta_doubled = model.simulate(dataclasses.replace(parameters, sigma_beta=2 * parameters.sigma_beta,
                                                          sigma_nu_per_k=2 * parameters.sigma_nu_per_k))
        peak = model.simulate(dataclasses.replace(parameters, sigma_kappa_mv_per_k=peak_kappa))
        sweep = model.kappa_sweep(parameters)
        break_even = model.break_even(parameters, sweep)
    except model.ModelError as error:
        raise SystemExit(f"model: {error}")
    (directory / "kappa_sweep.json").write_text(json.dumps(
        {**sweep, "gating_mv_per_k": parameters.sigma_kappa_mv_per_k, "break_even_mv_per_k": break_even}, indent=1))

    for (celsius, supply), rate in gating["rates"].items():
        print(f"  flip rate at {celsius:g} C, {supply:g} V: {100 * rate:.4f} % with the assumptions, "
              f"{100 * kit_only['rates'][(celsius, supply)]:.4f} % kit only")
    above = sum(rate > model.BER_LIMIT for rate in gating["ber_by_array"])
    print(f"  worst point of each of {len(model.ARRAY_SEEDS)} arrays (%): "
          + ", ".join(f"{100 * rate:.3f}" for rate in gating["ber_by_array"])
          + f"; {above} above {100 * model.BER_LIMIT:g} %")
    print(f"  bit error rate against sigma(kappa), {len(sweep['seeds'])} arrays each, pooled and worst array:")
    for value, pooled, single in zip(sweep["sigma_kappa_mv_per_k"], sweep["ber"], sweep["ber_worst_array"]):
        print(f"    {value:.3f} mV/K: {100 * pooled:.4f} %, {100 * single:.4f} %")
    if break_even is None:
        print(f"  the pooled bit error rate does not cross {100 * model.BER_LIMIT:g} % within the sweep")
    print(f"  SENSITIVITY {100 * beta_doubled['ber']:.4f} % with sigma(dbeta/beta) and sigma(nu) doubled")
    print(f"  SENSITIVITY {100 * peak['ber']:.4f} % with sigma(kappa) = {peak_kappa:.4f} mV/K from the largest "
          f"error of the same section, {100 * model.UNSCREENED_FLIP_SHARE_PEAK:g} %")

    # FIGURES
    print(f"sigma_x_mv = {parameters.sigma_vth_mv:.6g}")
    print(f"skew_mv = {parameters.skew_mv:.6g}")
    print(f"noise_mv = {parameters.noise_mv.max():.6g}")
    print(f"lsb_mv = {parameters.lsb_mv[enrol]:.6g}")
    print(f"search_residual_mv = {r:.6g}")
    print(f"sigma_kappa_mv_per_k = {parameters.sigma_kappa_mv_per_k:.6g}")
    if break_even is not None:
        print(f"sigma_kappa_break_even_mv_per_k = {break_even:.6g}")
    print(f"keep_pct = {100 * gating['keep']:.6g}")
    print(f"ber_pct = {100 * gating['ber']:.6g}")
    print(f"ber_worst_array_pct = {100 * gating['ber_worst_array']:.6g}")
    print(f"ber_kit_only_pct = {100 * kit_only['ber']:.6g}")
    print(f"ber_beta_doubled_pct = {100 * beta_doubled['ber']:.6g}")
    print(f"corr_abs_mean = {abs(gating['icc']):.6g}")
    print(f"corr_icc = {gating['icc']:.6g}")
    print(f"corr_icc_se = {gating['icc_se']:.6g}")
    print(f"threshold_err_mv = {pm.worst_abs(errors):.6g}")


if __name__ == "__main__":
    main()
