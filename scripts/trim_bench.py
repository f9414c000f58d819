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
BRACKET_MV = 40.0
STEPS = 10
FALL_NS = 1.0
SAMPLE_NS = 5.0
STEP_NS = 0.2

CONNECTIONS = ("straight", "exchanged", "cal", "dc_straight", "dc_exchanged")
FAILURE = re.compile(r"error|fail|interrupt|could not|unknown|no such|not available|too small|singular|abort",
                     re.IGNORECASE)


# DECK

def subcircuits(netlist_text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text,
                                                   re.IGNORECASE | re.MULTILINE)}


def includes(header, netlist):
    """Include lines for the header and the netlist that signoff supplies, which must hold every
    block the deck places as its own schematic. A block that is only available inside a drawn
    cell fails the bench rather than being taken from elsewhere."""
    netlist = Path(netlist).resolve()
    missing = [cell for cell in CELLS if cell not in subcircuits(netlist.read_text())]
    if missing:
        raise pm.MeasureError(f"{netlist} has no schematic of {', '.join(missing)}")
    return [f".include {Path(header).resolve()}", f".include {netlist}"]


def bisection_setup(connection, code, vdd):
    """Control lines that set the drain connection, CAL and the code."""
    straight = connection != "exchanged"
    lines = [f"alter rstraight_a {1 if straight else 1e12:g}", f"alter rstraight_b {1 if straight else 1e12:g}",
             f"alter rexchange_a {1e12 if straight else 1:g}", f"alter rexchange_b {1e12 if straight else 1:g}",
             f"alter vcal dc = {vdd if connection == 'cal' else 0:g}"]
    return lines + [f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(5)]


def bisection(connection, code, vdd):
    """Control lines that bisect the differential gate input to the flip point at one setting."""
    straight = connection != "exchanged"
    lines = bisection_setup(connection, code, vdd)

    # DOUT high means side A is ahead. Straight, the flip point then lies below the trial
    # input, and exchanged, above it.
    above, below = ("hi", "lo") if straight else ("lo", "hi")
    lines += [
        "setplot const",
        f"let lo = {-BRACKET_MV:g}m",
        f"let hi = {BRACKET_MV:g}m",
        "let step = 0",
        f"while step < {STEPS}",
        "  let mid = (lo + hi) / 2",
        "  let half = mid / 2",
        "  let minus_half = -half",
        "  alter vgra dc = $&half",
        "  alter vgrb dc = $&minus_half",
        f"  tran {STEP_NS:g}n {SAMPLE_NS + 1:g}n",
        f"  meas tran decision find v(dout) at={SAMPLE_NS:g}n",
        "  if decision > const.vhigh",
        f"    let const.{above} = const.mid",
        "  else",
        "    if decision > const.vlow",
        "      let const.undecided = const.undecided + 1",
        "    end",
        f"    let const.{below} = const.mid",
        "  end",
        "  let const.step = const.step + 1",
        "  destroy all",
        "  setplot const",
        "end",
        "let flip = (lo + hi) / 2",
        f"echo \"flip {connection} {code} $&flip\"",
    ]
    return lines


def static_flip(connection, vdd):
    """Control lines that find, at the start code, the input where the bit lines cross in DC,
    which is the preamplifier's and DAC's share of the flip point without the latch."""
    lines = bisection_setup(connection, START_CODE, vdd)
    lines += [
        "alter vgrb dc = 0",
        f"dc vgra {-BRACKET_MV:g}m {BRACKET_MV:g}m 0.25m",
        "let difference = v(bla) - v(blb)",
        "meas dc crossing when difference=0",
        f"echo \"flip dc_{connection} {START_CODE} $&crossing\"",
        "destroy all",
        "setplot const",
    ]
    return lines


def deck(header, netlist, vdd):
    lines = ["bakpuf trim: reference pair, preamplifier, DAC and latch"]
    lines += includes(header, netlist)
    lines += [
        "",
        "* SUPPLY AND BIAS",
        "vsupply vdd 0 {vdd}",
        "ibias vdd ibias 10u",
        "ven en 0 {vdd}",
        "xbias ibias en nbias pbias il vdd 0 bias",
        "xladder il vcasc tp vc tn 0 skew_ladder",
        "xota vc gl gl nbias vdd 0 gate_ota",
        "",
        "* REFERENCE PAIR, DRAINS STRAIGHT OR EXCHANGED",
        "vgra gra gl dc 0",
        "vgrb grb gl dc 0",
        "xref drain_a drain_b gra grb vcasc cs 0 puf_refpair",
        "rstraight_a drain_a bla 1",
        "rstraight_b drain_b blb 1",
        "rexchange_a drain_a blb 1e12",
        "rexchange_b drain_b bla 1e12",
        "",
        "* SENSE AMPLIFIER",
        "xpre bla blb cs nbias vdd 0 sa_preamp",
        "xdac bla blb code0 code1 code2 code3 code4 cal nbias vdd 0 trim_dac",
        "vcal cal 0 dc 0",
    ]
    lines += [f"vcode{bit} code{bit} 0 dc 0" for bit in range(5)]

    # Every transient starts from the operating point with the latch in reset, so the bit
    # lines are settled when LCLK falls and a short lead-in is enough.
    lines += [
        f"vlclk lclk_source 0 pulse({{vdd}} 0 {FALL_NS:g}n 0.2n 0.2n 100n 200n)",
        "rlclk lclk_source lclk 100",
        "xlatch bla blb lclk dout vdd 0 sa_latch",
        "",
        ".options noinit",
        "",
        ".control",
        "set num_threads=1",
        f"let vhigh = {0.7 * vdd:g}",
        f"let vlow = {0.3 * vdd:g}",
        "let undecided = 0",
    ]
    for code in range(CODES):
        lines += bisection("straight", code, vdd)
    for code in EXCHANGED_CODES:
        lines += bisection("exchanged", code, vdd)
    lines += bisection("cal", START_CODE, vdd)
    for connection in ("straight", "exchanged"):
        lines += static_flip(connection, vdd)
    lines += ["setplot const", "echo \"undecided $&undecided\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

def simulation_errors(log_text):
    return [line for line in log_text.splitlines() if FAILURE.search(line) and not line.startswith("flip ")]


def parse_flips(log_text):
    """Flip points in mV: one per code for each drain connection, and the straight one with CAL high at the start code."""
    flips = {"straight": np.full(CODES, np.nan), "exchanged": np.full(CODES, np.nan), "cal": np.nan,
             "dc_straight": np.nan, "dc_exchanged": np.nan}
    undecided = None
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] not in ("flip", "undecided"):
            continue
        try:
            if words[0] == "undecided" and len(words) == 2:
                undecided = int(float(words[1]))
                continue
            if len(words) != 4 or words[1] not in CONNECTIONS:
                raise ValueError
            connection, code, value = words[1], int(words[2]), float(words[3]) * 1e3
        except ValueError as error:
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
    if undecided is None:
        raise pm.MeasureError("the count of undecided reads is missing")
    if undecided:
        raise pm.MeasureError(f"{undecided} reads left DOUT between logic levels")
    return flips


def trim_figures(flips):
    """Offsets in mV that a matched cell sees at each code, and the figures taken from them.

    With a the offset that the amplifier and DAC leave for a matched cell (positive favours
    side A) and x the reference pair's own, the straight flip point is -(x + a) and the
    exchanged one is a - x. The search reads the pair straight at zero input, so it nulls
    x + a and leaves a = -x to the cells. x does not depend on the code (within 0.04 mV over
    every code in 12 mismatch samples at slow_cold), so the drains are exchanged at three
    codes only and their spread is reported.
    """
    straight, exchanged = flips["straight"], flips["exchanged"]
    reference_pairs = np.array([-(straight[code] + exchanged[code]) / 2 for code in EXCHANGED_CODES])
    reference_pair = float(np.mean(reference_pairs))
    offset = -straight - reference_pair

    # The search reads the pair straight at zero input with CAL high, and CAL only adds a
    # fixed current on side B, so its shift at the start code holds for every code.
    cal_shift = flips["cal"] - straight[START_CODE]
    during_search = -straight - cal_shift
    searched = pm.replay_search(during_search)

    # The DC crossing of the bit lines leaves out the latch, so the rest of the offset at the
    # start code is the latch's, referred to the gates through the preamplifier.
    preamp = (flips["dc_exchanged"] - flips["dc_straight"]) / 2

    best = int(np.argmin(np.abs(offset)))
    steps = np.diff(offset)
    return {
        "offset_after_abs_mv": abs(offset[best]),
        "offset_before_abs_mv": abs(0.5 * (offset[START_CODE - 1] + offset[START_CODE])),
        "offset_before_mv": 0.5 * (offset[START_CODE - 1] + offset[START_CODE]),
        "search_residual_abs_mv": abs(offset[searched]),
        "best_code": best,
        "search_code": searched,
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
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    except pm.MeasureError as error:
        raise SystemExit(f"trim: {error}")
    (directory / "trim.sp").write_text(text)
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
        figures = trim_figures(flips)
    except pm.MeasureError as error:
        raise SystemExit(f"trim: {error}, see {directory / 'trim.log'}")
    write_table(directory / "trim.csv", flips, figures["reference_pair_mv"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
