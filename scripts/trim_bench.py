#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import puf_measure as pm

CELLS = ("bias", "skew_ladder", "gate_ota", "puf_refpair", "sa_preamp", "trim_dac", "sa_latch")

CODES = 32
START_CODE = 16
EXCHANGED_CODES = (0, START_CODE, CODES - 1)
BRACKET_MV = 40.0                                 # the deck's bisection: 10 steps over +-40 mV
STEPS = 10

LATCH_SPLIT_V = 0.1                               # the noise latch's outputs apart, at most
START_UPS = 2000                                  # seeded start-ups replayed with read noise
RESIDUAL_QUANTILE = 99.0                          # percent of start-ups that search_residual covers
JOBS = ("straight", "exchanged", "cal")           # the deck's connection numbers
CROSSINGS = ("dc_straight", "dc_exchanged")
FAILURE = re.compile(r"error|fail|interrupt|could not|unknown|no such|not available|too small|singular|abort",
                     re.IGNORECASE)


# DECK

DECK = Path(__file__).resolve().parent.parent / "benches" / "trim.sp"
LATCH_DECK = DECK.with_name("trim_latch.sp")                # loaded by the deck as a second circuit


def subcircuits(netlist_text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text,
                                                   re.IGNORECASE | re.MULTILINE)}


def run_folder(directory, header, netlist):
    """Links the deck's include names in the run folder to the header and the netlist that
    signoff supplies, which must hold every block the deck places as its own schematic. A block
    that is only available inside a drawn cell fails the bench rather than being taken from
    elsewhere."""
    netlist = Path(netlist).resolve()
    missing = [cell for cell in CELLS if cell not in subcircuits(netlist.read_text())]
    if missing:
        raise pm.MeasureError(f"{netlist} has no schematic of {', '.join(missing)}")
    for name, target in (("models.spice", Path(header).resolve()), ("blocks.spice", netlist)):
        link = directory / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
    for deck in (DECK, LATCH_DECK):
        (directory / deck.name).write_text(deck.read_text())


# RESULTS

def simulation_errors(log_text):
    return [line for line in log_text.splitlines()
            if FAILURE.search(line) and not line.startswith(("flip ", "crossing "))]


def parse_flips(log_text):
    """Flip points in mV: one per code for each drain connection, and the straight one with CAL high at the start code."""
    flips = {"straight": np.full(CODES, np.nan), "exchanged": np.full(CODES, np.nan), "cal": np.nan,
             "dc_straight": np.nan, "dc_exchanged": np.nan, "gain": np.nan, "latch_split": np.nan}
    undecided = None
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] not in ("flip", "crossing", "undecided", "gain", "latch_split") or words[1:2] == ["="]:
            continue
        try:
            if words[0] == "undecided" and len(words) == 2:
                undecided = int(float(words[1]))
                continue
            if words[0] in ("gain", "latch_split") and len(words) == 2:
                flips[words[0]] = float(words[1])
                continue
            if words[0] == "flip" and len(words) == 4:
                connection, code, value = JOBS[int(float(words[1]))], int(float(words[2])), float(words[3]) * 1e3
            elif words[0] == "crossing" and len(words) == 3:
                connection, code, value = CROSSINGS[int(float(words[1]))], START_CODE, float(words[2]) * 1e3
            else:
                raise ValueError
        except (ValueError, IndexError) as error:
            raise pm.MeasureError(f"garbled line: {line!r}") from error
        if connection in ("cal", "dc_straight", "dc_exchanged") and code == START_CODE:
            flips[connection] = value
        elif connection in ("straight", "exchanged") and 0 <= code < CODES:
            flips[connection][code] = value
        else:
            raise pm.MeasureError(f"garbled line: {line!r}")

    every = np.concatenate([flips["straight"], flips["exchanged"][list(EXCHANGED_CODES)],
                            [flips["cal"], flips["dc_straight"], flips["dc_exchanged"]]])
    if np.any(np.isnan(every)):
        raise pm.MeasureError(f"{int(np.isnan(every).sum())} flip points missing")
    if np.any(np.abs(every) > BRACKET_MV * (1 - 2.0 ** (1 - STEPS))):
        raise pm.MeasureError("a flip point lies at the edge of the bracket")
    if not flips["gain"] > 1:
        raise pm.MeasureError("the preamplifier's gain is missing or not above 1")
    if not flips["latch_split"] <= LATCH_SPLIT_V:
        raise pm.MeasureError("the evaluating latch is missing or not near its balanced point")
    if undecided is None:
        raise pm.MeasureError("the count of undecided reads is missing")
    if undecided:
        raise pm.MeasureError(f"{undecided} reads left DOUT between logic levels")
    return flips


def read_noise_mv(directory, gain):
    """rms noise of one read at the gates in mV, taken as the model takes it: the
    preamplifier's output noise and the latch's input noise up to 1/(2 x the decision time),
    each referred to the gates by the preamplifier's gain."""
    preamp = pm.integrated_rms(directory / "noise_preamp.txt") / gain
    latch = pm.integrated_rms(directory / "noise_latch.txt", 1 / (2 * pm.DECISION_NS * 1e-9)) / gain
    return {"noise_preamp_mv": preamp * 1e3, "noise_latch_mv": latch * 1e3,
            "read_noise_mv": np.hypot(preamp, latch) * 1e3}


def trim_figures(flips, noise_mv, seed=1):
    """Offsets in mV that a matched cell sees at each code, and the figures taken from them.

    With a the offset that the amplifier and DAC leave for a matched cell (positive favours
    side A) and x the reference pair's own, the straight flip point is -(x + a) and the
    exchanged one, through the second cascode pair, is a - x. x does not depend on the code
    (within 0.04 mV over every code in 12 mismatch samples at slow_cold), so the pair is read
    exchanged at three codes only and their spread is reported. The two cascode pairs differ
    by their own mismatch, which enters x and the exchanged x alike at the pair's output
    resistance, and the mean of the two stands for both.
    """
    straight, exchanged = flips["straight"], flips["exchanged"]
    reference_pairs = np.array([-(straight[code] + exchanged[code]) / 2 for code in EXCHANGED_CODES])
    reference_pair = float(np.mean(reference_pairs))
    offset = -straight - reference_pair

    # The searches read the pair at zero input with CAL high, straight and then exchanged, and
    # CAL only adds a fixed current on side B, so its shift at the start code holds for every
    # code. The mean of the two codes is applied with CAL as its last bit.
    cal_shift = flips["cal"] - straight[START_CODE]
    seen_straight = -straight - cal_shift
    seen_exchanged = -straight - 2 * reference_pair - cal_shift

    def residual(first, second):
        return offset[(first + second + 1) // 2] - (cal_shift if (first + second) % 2 else 0.0)

    first = pm.replay_search(seen_straight)
    second = pm.replay_search(seen_exchanged)
    searched = (first + second + 1) // 2

    # Every start-up draws its own read noise, so each sample's residual is a spread over
    # seeded start-ups, and the row holds the quantile that RESIDUAL_QUANTILE of them stay within.
    rng = np.random.default_rng(seed)
    noisy = np.array([residual(pm.replay_noisy_search(seen_straight, noise_mv, rng),
                               pm.replay_noisy_search(seen_exchanged, noise_mv, rng))
                      for _ in range(START_UPS)])

    # The DC crossing of the bit lines leaves out the latch, so the rest of the offset at the
    # start code is the latch's, referred to the gates through the preamplifier.
    preamp = (flips["dc_exchanged"] - flips["dc_straight"]) / 2

    best = int(np.argmin(np.abs(offset)))
    steps = np.diff(offset)
    return {
        "offset_after_abs_mv": abs(offset[best]),
        "offset_before_abs_mv": abs(0.5 * (offset[START_CODE - 1] + offset[START_CODE])),
        "offset_before_mv": 0.5 * (offset[START_CODE - 1] + offset[START_CODE]),
        "search_residual_abs_mv": float(np.percentile(np.abs(noisy), RESIDUAL_QUANTILE)),
        "search_residual_rms_mv": float(np.sqrt(np.mean(noisy ** 2))),
        "search_residual_worst_mv": float(np.max(np.abs(noisy))),
        "search_residual_noiseless_abs_mv": abs(residual(first, second)),
        "best_code": best,
        "search_code": searched,
        "search_codes_apart": abs(first - second),
        "lsb_mv": (offset[-1] - offset[0]) / (CODES - 1),
        "step_min_mv": steps.min(),
        "step_max_mv": steps.max(),
        "range_low_mv": offset[0],
        "range_high_mv": offset[-1],
        "reference_pair_mv": reference_pair,
        "reference_pair_spread_mv": float(np.ptp(reference_pairs)),
        "cal_shift_mv": cal_shift,
        "offset_preamp_mv": preamp,
        "offset_latch_mv": offset[START_CODE] - preamp,
        "range_near_mv": min(-offset[0], offset[-1]),
    }


def write_table(path, flips, reference_pair):
    offset = -flips["straight"] - reference_pair
    rows = ["code,straight_mv,exchanged_mv,offset_mv"]
    rows += [f"{code},{flips['straight'][code]:.5f},{flips['exchanged'][code]:.5f},{offset[code]:.5f}"
             for code in range(CODES)]
    path.write_text("\n".join(rows) + "\n")


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    try:
        run_folder(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except pm.MeasureError as error:
        raise SystemExit(f"trim: {error}")
    print("trim: reference pair, preamplifier, DAC and latch simulated from their schematics")

    # ngspice writes its notes to stderr unbuffered, and they split the echoed flip lines when
    # both streams share one file, so the two are kept apart and both are scanned.
    with open(directory / "trim.log", "w") as log, open(directory / "trim.err", "w") as notes:
        run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=directory, stdout=log, stderr=notes)
    text = (directory / "trim.log").read_text(errors="replace")
    errors = simulation_errors(text) + simulation_errors((directory / "trim.err").read_text(errors="replace"))
    if run.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {run.returncode}"
        raise SystemExit(f"ngspice failed ({reason}), see {directory / 'trim.log'}")

    try:
        flips = parse_flips(text)
        noise = read_noise_mv(directory, flips["gain"])
        figures = {**trim_figures(flips, noise["read_noise_mv"]), **noise, "gain": flips["gain"]}
    except pm.MeasureError as error:
        raise SystemExit(f"trim: {error}, see {directory / 'trim.log'}")
    write_table(directory / "trim.csv", flips, figures["reference_pair_mv"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
