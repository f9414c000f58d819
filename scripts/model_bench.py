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
MISMATCH_DECK = ROOT / "benches" / "model_mismatch.sp"
CELL_PAIRS = 256
REFERENCE_PAIRS = 32
GATE_SOURCES = ("ega", "egb", "egra", "egrb")   # cells A and B, reference pairs A and B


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


def reference_share(deck):
    """How many times the reference pairs' gate difference goes into the cells', from the gains
    of the deck's four controlled sources on the one sweep."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise pm.MeasureError(f"{deck}: {error}") from error
    gains = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() not in GATE_SOURCES:
            continue
        name = words[0].lower()
        try:
            if len(words) != 6 or [word.lower() for word in words[3:5]] != ["delta", "0"] or name in gains:
                raise ValueError
            gains[name] = float(words[5])
        except ValueError as error:
            raise pm.MeasureError(f"{deck}: unreadable gate source {line!r}") from error
    missing = [name for name in GATE_SOURCES if name not in gains]
    if missing:
        raise pm.MeasureError(f"{deck}: no gate source {', '.join(missing)}")
    cells = gains["ega"] - gains["egb"]
    references = gains["egra"] - gains["egrb"]
    if not (np.isfinite(cells) and np.isfinite(references) and cells > 0 and references > 0):
        raise pm.MeasureError(f"{deck}: the gate sources do not split the sweep with one sign")
    return cells / references


def pair_mismatch(directory, share):
    """Gate-referred mismatch X of each cell pair and of each reference pair, in mV. The
    reference pairs saw the sweep divided by share."""
    try:
        cells = -cell_sigma.balance_points(*read_blocks(directory / "cells.txt", CELL_PAIRS))
        references = -cell_sigma.balance_points(*read_blocks(directory / "references.txt", REFERENCE_PAIRS))
    except ValueError as error:
        raise pm.MeasureError(str(error)) from error
    return cells, references / share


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
    """Flip points of the matched cell in mV as {(T, V): {step: flip}}, a step being the pair's
    dbeta/beta."""
    flips, undecided = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "agreement":
            continue
        try:
            if words[1] == "edge":
                raise pm.MeasureError(f"flip point at {' '.join(words[2:])} lies at the edge of its bracket")
            if words[1] == "undecided" and len(words) == 3:
                undecided = int(words[2])
            elif words[1] == "flip" and len(words) == 6:
                key = (float(words[2]), float(words[3]))
                step, flip = float(words[4]), float(words[5]) * 1e3
                if not (np.isfinite(step) and np.isfinite(flip)) or step in flips.get(key, {}):
                    raise ValueError
                flips.setdefault(key, {})[step] = flip
            else:
                raise ValueError
        except (ValueError, IndexError) as error:
            raise pm.MeasureError(f"garbled line: {line!r}") from error
    if undecided is None:
        raise pm.MeasureError("the count of undecided reads is missing")
    if undecided:
        raise pm.MeasureError(f"{undecided} reads left DOUT between logic levels")
    supplies = {supply for _, supply in flips}
    if len(supplies) != 1 or not supplies <= set(model.SUPPLIES_V):
        raise pm.MeasureError(f"flip points at supplies {sorted(supplies)}, expected one of {model.SUPPLIES_V}")
    if sorted(celsius for celsius, _ in flips) != sorted(model.TEMPERATURES_C):
        raise pm.MeasureError(f"flip points at {sorted(celsius for celsius, _ in flips)} C, "
                              f"expected {model.TEMPERATURES_C}")
    steps = [sorted(points) for points in flips.values()]
    if any(step != steps[0] for step in steps) or 0.0 not in steps[0] or len(steps[0]) < 2:
        raise pm.MeasureError("every temperature needs the zero step and the same other steps")
    return flips


def threshold_errors(flips, parameters):
    """Shift of the flip point by each step against the model's, which is -X for a cell with
    (dbeta/beta) = step and nothing else. Rows of T, V, step and the two shifts, in mV."""
    rows = []
    for (celsius, supply), points in sorted(flips.items()):
        point = (model.TEMPERATURES_C.index(celsius), model.SUPPLIES_V.index(supply))
        for step, flip in sorted(points.items()):
            if step == 0:
                continue
            cell = {"dvth": np.zeros(1), "kappa": np.zeros(1), "beta": np.full(1, step), "nu": np.zeros(1)}
            predicted = -float(model.mismatch(cell, parameters, point)[0])
            rows.append((celsius, supply, step, flip - points[0.0], predicted))
    return rows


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
        cells, references = pair_mismatch(directory, reference_share(MISMATCH_DECK))
        text = run(directory, "model_column", glue("column over temperature and supply", "model_column.sp",
                                                   header, netlist))
        column = column_parameters(directory, text)
        text = run(directory, "model_agreement", glue("current-factor step on a matched cell", "model_agreement.sp",
                                                      header, netlist))
        flips = agreement(text)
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
    comparison = threshold_errors(flips, parameters)
    errors = [transistors - predicted for *_, transistors, predicted in comparison]
    (directory / "parameters.json").write_text(json.dumps(
        {field.name: np.asarray(getattr(parameters, field.name)).tolist()
         for field in dataclasses.fields(parameters)}, indent=1))

    # PARAMETERS
    print("model: every block simulated from its schematic at this corner, mismatch on for the pair run")
    print("       only; 1/f noise counted from "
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
    print("  agreement: flip point's shift on a matched cell for a step of dbeta/beta, DAC at code 16")
    for celsius, supply, step, transistors, predicted in comparison:
        print(f"  agreement at {celsius:g} C, {supply:g} V, step {100 * step:+g} %: transistors {transistors:+.3f} mV, "
              f"model {predicted:+.3f} mV, difference {transistors - predicted:+.3f} mV")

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
