#!/usr/bin/env python3
"""Whole-column benches: writes benches/{read,cal,cal_fail,enrol}.sp and turns their waveforms into figures.

    column_benches.py write            rewrite the four decks
    column_benches.py figures BENCH    figures of one run, from $SIGNOFF_DIR
"""
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import puf_measure as pm

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 50e-9                 # 20 MHz
READ_CYCLES = 2                # a read holds its word line two cycles
DECISION = 1.5 * PERIOD        # from a read's edge to the latch's decision
FIRST_EDGE = 25e-9             # first rising CLK edge
EDGE = 0.2e-9                  # bench edges
PRINT_STEP = 0.5e-9
# Between edges the bit lines settle slowly, and a 2 ns cap on the step left the read figures
# at tt within 0.003 mV of the 0.5 ns cap while taking a third fewer points.
LARGEST_STEP = 2e-9
RESET_CYCLES = 3
CAL_CYCLES = 58                # reset release to the first read, three cycles after CAL_DONE
END_CHECK_CYCLES = 6           # three more reads when the code lands on an end
ENROL_CYCLES = 66              # ENROL's edge to ENROL_DONE: 32 reads of two cycles, start and end
KEY_CYCLES = 49                # KEYRD's edge to KEY_VALID with every cell kept, three cycles a cell
SKEW_CODE = {"none": 0, "plus": 1, "minus": 2}
WAVES = ["clk", "rst_n", "cal_done", "cal_fail", "refused", "dvalid", "dout", "lclk", "sa", "bla", "blb"] + [
    f"wl{cell}" for cell in range(16)]
ENROL_WAVES = (["clk", "cal_done", "lclk", "enrol_done", "key_valid"] + [f"mask{cell}" for cell in range(16)]
               + [f"key{cell}" for cell in range(16)] + ["cal_fail"])


def edge(n):
    return FIRST_EDGE + n * PERIOD


@dataclass
class Read:
    cell: int
    skew: str = "none"
    gates_mv: float = 0.0      # GA - GB added by the bench
    common_mv: float = 0.0     # added to both GA and GB
    judged: bool = True
    expected: int | None = None


@dataclass
class Phase:
    bench_na: float                        # drawn from BLA (positive) or BLB (negative) throughout
    reads: list = field(default_factory=list)
    failing: bool = False                  # CAL_FAIL expected, and every read refused


# SCHEDULES

def read_schedule():
    reads = []
    for cell in range(16):
        for sign in (+1, -1):
            if cell < 4:
                strong = (cell + 8) % 16
                reads.append(Read(strong, gates_mv=-150.0 * sign, judged=False))
            reads.append(Read(cell, gates_mv=3.0 * sign, expected=int(sign > 0)))
    for k, read in enumerate(reads):
        read.common_mv = 120.0 if k % 2 == 0 else -120.0
    return [Phase(0.0, reads)]


def enrol_offsets():
    return [(+60.0, -10.0, -60.0, +10.0)[cell % 4] for cell in range(16)]


def enrol_timeline():
    """Rising edges of the ENROL and KEYRD pulses, and the last edge of the run."""
    enrol = RESET_CYCLES + CAL_CYCLES
    key = enrol + ENROL_CYCLES + 2
    return enrol, key, key + KEY_CYCLES + 2


RAMP_CELL = 5
RAMP_HALF_MV = 2.25
RAMP_STEP_MV = 0.25
# A current drawn from one bit line stands for the amplifier's offset, since the exchanged
# searches cancel anything put at the reference pair's gates. 72 nA on one side is about an
# LSB (one unit moved from IDB to IDA), so these are about +6 and -9 mV at the gates, and the
# failing one lies well past the end of the range.
BENCH_NA = (400.0, -600.0)
FAILING_NA = 2500.0


def cal_schedule():
    phases = []
    steps = int(round(2 * RAMP_HALF_MV / RAMP_STEP_MV)) + 1
    for bench in BENCH_NA:
        ramp = np.linspace(-RAMP_HALF_MV, RAMP_HALF_MV, steps)
        phases.append(Phase(bench, [Read(RAMP_CELL, gates_mv=float(v)) for v in ramp]))
    return phases


def cal_fail_schedule():
    """One calibration past the range, then two raw reads that must be refused."""
    return [Phase(FAILING_NA, [Read(RAMP_CELL, judged=False)] * 2, failing=True)]


SCHEDULES = {"read": read_schedule, "cal": cal_schedule, "cal_fail": cal_fail_schedule}
BENCHES = ["read", "cal", "cal_fail", "enrol"]

TITLES = {
    "read": "bakpuf read: +3 mV and -3 mV at each cell's gates after calibration",
    "cal": "bakpuf cal: calibration against a bench current on one bit line",
    "cal_fail": "bakpuf cal_fail: calibration against a bench current past the trim range",
    "enrol": "bakpuf enrol: enrolment and key read-out of cells with known bench offsets",
}


# TIMELINE

def timeline(phases):
    """Rising edges of reset release and of each read, per phase."""
    plan = []
    n = RESET_CYCLES
    for phase in phases:
        release = n
        first = release + CAL_CYCLES + (END_CHECK_CYCLES if phase.failing else 0)
        plan.append((release, [first + READ_CYCLES * k for k in range(len(phase.reads))]))
        n = first + READ_CYCLES * len(phase.reads) + 2 + RESET_CYCLES
    return plan, n


class Pwl:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level != self.points[-1][1]:
            self.points.append((time, self.points[-1][1]))
            self.points.append((time + EDGE, level))


def stimulus(phases):
    plan, cycles = timeline(phases)
    controls = {name: Pwl(0) for name in
                ["rst_n", "rd", "addr0", "addr1", "addr2", "addr3", "skew0", "skew1"]}
    controls["en"] = Pwl(1)
    gate_a, gate_b = Pwl(0.0), Pwl(0.0)
    bench_a, bench_b = Pwl(max(phases[0].bench_na, 0.0)), Pwl(max(-phases[0].bench_na, 0.0))
    for phase, (release, read_edges) in zip(phases, plan):
        # reset: low from the previous phase's end, high half a cycle before the release edge
        controls["rst_n"].set(edge(release - RESET_CYCLES) - PERIOD / 2, 0)
        bench_a.set(edge(release - RESET_CYCLES), max(phase.bench_na, 0.0))
        bench_b.set(edge(release - RESET_CYCLES), max(-phase.bench_na, 0.0))
        controls["rst_n"].set(edge(release) - PERIOD / 2, 1)
        for read, n in zip(phase.reads, read_edges):
            launch = edge(n) - PERIOD / 2
            controls["rd"].set(launch, 1)
            for bit in range(4):
                controls[f"addr{bit}"].set(launch, (read.cell >> bit) & 1)
            code = SKEW_CODE[read.skew]
            controls["skew0"].set(launch, code & 1)
            controls["skew1"].set(launch, code >> 1)
            gate_a.set(edge(n), read.common_mv + read.gates_mv / 2)
            gate_b.set(edge(n), read.common_mv - read.gates_mv / 2)
        controls["rd"].set(edge(read_edges[-1]) + PERIOD / 2, 0)
    return controls, (gate_a, gate_b, bench_a, bench_b), edge(cycles)


def enrol_stimulus():
    """Reset release, then one cycle of ENROL after calibration and one of KEYRD after ENROL_DONE."""
    controls = {name: Pwl(0) for name in
                ["rst_n", "rd", "addr0", "addr1", "addr2", "addr3", "skew0", "skew1", "enrol", "keyrd"]}
    controls["en"] = Pwl(1)
    controls["rst_n"].set(edge(RESET_CYCLES) - PERIOD / 2, 1)
    enrol, key, last = enrol_timeline()
    for name, n in (("enrol", enrol), ("keyrd", key)):
        controls[name].set(edge(n) - PERIOD / 2, 1)
        controls[name].set(edge(n) + PERIOD / 2, 0)
    return controls, edge(last)


def gate_sources(bench):
    """The bench's offsets at the column gates: by schedule, or for enrolment by the word line in use."""
    if bench == "enrol":
        controls, stop = enrol_stimulus()
        lines = [f"bgate_a gac ga v={offset_expression(+0.5)}",
                 f"bgate_b gbc gb v={offset_expression(-0.5)}",
                 "vref_a gra gr 0",
                 "vref_b grb gr 0"]
        return controls, lines, stop
    controls, (gate_a, gate_b, bench_a, bench_b), stop = stimulus(SCHEDULES[bench]())
    lines = [f"vgate_a gac ga {millivolts(gate_a)}",
             f"vgate_b gbc gb {millivolts(gate_b)}",
             "vref_a gra gr 0",
             "vref_b grb gr 0"]
    if bench in ("cal", "cal_fail"):
        lines += [f"ibench_a xdut.bla 0 {nanoamps(bench_a)}",
                  f"ibench_b xdut.blb 0 {nanoamps(bench_b)}"]
    return controls, lines, stop


def offset_expression(share):
    """Each cell's offset times its word-line input in supply units, so a selected cell sees its own."""
    terms = [f"{share * offset * 1e-3:+.4g}*v(wlin{cell})" for cell, offset in enumerate(enrol_offsets())]
    rows = [" ".join(terms[k:k + 4]) for k in range(0, len(terms), 4)]
    return "(" + "\n+ ".join(rows) + ")/{vdd}"


def controller(bench):
    """The controller's instance. The enrol bench feeds MASK back to MASK_IN, as the system that
    stores the mask would, and the other benches hold the commands low. LOCK is low in every bench."""
    if bench == "enrol":
        commands = ["enrol", "keyrd", "0"] + [f"mask{i}" for i in range(16)]
    else:
        commands = ["0"] * 19
    inputs = ["clk", "rst_n", "en", "rd", "addr0", "addr1", "addr2", "addr3", "skew0", "skew1"] + commands + ["sa"]
    outputs = (["norm", "skp", "skn"] + [f"wlin{i}" for i in range(18)] + [f"code{i}" for i in range(5)]
               + ["cal", "end", "lclk", "dout", "dvalid", "cal_done"] + [f"mask{i}" for i in range(16)]
               + ["enrol_done"] + [f"key{i}" for i in range(16)] + ["key_valid", "refused", "cal_fail"])
    return wrapped_line("xctrl", inputs + outputs + ["vdd", "0", "puf_ctrl_cosim"])


def wrapped_line(first, words):
    rows = [" ".join(words[k:k + 12]) for k in range(0, len(words), 12)]
    return first + " " + "\n+ ".join(rows)


def deck(bench):
    controls, gates, stop = gate_sources(bench)
    wlin = " ".join(f"wlin{i}" for i in range(18))
    code = " ".join(f"code{i}" for i in range(5))
    if bench == "enrol":
        waves = ["v(clk)", "v(cal_done)", "v(lclk)", "v(enrol_done)", "v(key_valid)"] + [
            f"v(mask{i})" for i in range(16)] + [f"v(key{i})" for i in range(16)] + ["v(cal_fail)"]
    else:
        waves = ["v(clk)", "v(rst_n)", "v(cal_done)", "v(cal_fail)", "v(refused)", "v(dvalid)", "v(dout)",
                 "v(lclk)", "v(sa)", "v(xdut.bla)", "v(xdut.blb)"] + [f"v(xdut.wl{i})" for i in range(16)]
    lines = [
        TITLES[bench],
        "* Written by scripts/column_benches.py from its schedule; edit that, not this deck.",
        ".include benches/bakpuf_harness.sp",
        ".include benches/puf_ctrl_cosim.sp",
        '.model puf_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/puf_ctrl_cosim.vvp"]',
        "",
        "* SUPPLY AND BIAS",
        "vsupply vdd_source 0 {vdd}",
        "rsupply vdd_source vdd 0.5",
        "ibias vdd ibias 10u",
        "rbias_source vdd ibias 1g",
        "",
        *clock_and_controls(controls),
        "",
        "* CONTROLLER",
        controller(bench),
        "",
        "* COLUMN WITH BENCH OFFSETS",
        f"xdut vdd 0 ibias en norm skp skn {wlin} {code} cal end lclk sa ga gb gr gac gbc gra grb bakpuf_harness",
        *gates,
        "",
        ".control",
        "set num_threads=1",
        wrapped_line("save", waves),
        f"tran {PRINT_STEP * 1e9:g}n {stop * 1e9:.1f}n 0 {LARGEST_STEP * 1e9:g}n",
        wrapped_line("wrdata waves.txt", waves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_and_controls(controls):
    """The bench clock and each control's PWL source, every one behind 100 Ohm."""
    lines = [
        "* CLOCK AND CONTROLS",
        f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
        f"{(PERIOD / 2 - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)",
        "rclk clk_source clk 100",
    ]
    for name, pwl in controls.items():
        lines.append(f"v{name} {name}_source 0 {scaled(pwl)}")
        lines.append(f"r{name} {name}_source {name} 100")
    return lines


def wrapped(pairs):
    rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def scaled(pwl):
    return wrapped([f"{t * 1e9:.3f}n {'{vdd}' if v else '0'}" for t, v in pwl.points])


def millivolts(pwl):
    return wrapped([f"{t * 1e9:.3f}n {v:.4f}m" for t, v in pwl.points])


def nanoamps(pwl):
    return wrapped([f"{t * 1e9:.3f}n {v:.4f}n" for t, v in pwl.points])


# FIGURES

def read_results(directory, bench):
    """Each read's result and timing, matched in order with the schedule."""
    phases = SCHEDULES[bench]()
    plan, _ = timeline(phases)
    time, wave = pm.read_wrdata(Path(directory) / "waves.txt", WAVES)
    vdd = float(np.max(wave["clk"]))
    scheduled = [n for phase, (_, edges) in zip(phases, plan) if not phase.failing for n in edges]
    refused = [n for phase, (_, edges) in zip(phases, plan) if phase.failing for n in edges]
    # DVALID is sampled once a cycle, half a cycle after each edge
    cycles = np.arange(int((time[-1] - FIRST_EDGE) / PERIOD))
    valid = pm.logic(pm.sample(time, wave["dvalid"], edge(cycles) + PERIOD / 2), vdd)
    answered = set((cycles[valid == 1] - READ_CYCLES).tolist())
    served = answered & set(refused)
    if answered - served != set(scheduled):
        raise pm.MeasureError(f"{len(answered)} reads came back, {len(scheduled)} were made, "
                              f"{len(answered ^ set(scheduled))} cycles differ")
    results = []
    flat = [(phase, read) for phase in phases if not phase.failing for read in phase.reads]
    for (phase, read), n in zip(flat, scheduled):
        bit = int(pm.logic(pm.sample(time, wave["dout"], edge(n + READ_CYCLES) + PERIOD / 2), vdd)[0])
        word_line = wave[f"wl{read.cell}"]
        wl_high = float(np.max(word_line))
        if pm.sample(time, word_line, edge(n) + PERIOD / 2)[0] < wl_high / 2:
            raise pm.MeasureError(f"cell {read.cell} was not selected for the read at edge {n}")
        # a cell read again keeps its word line high, so its read starts with the gate step
        rises = pm.crossings(time, word_line, wl_high / 2, rising=True)
        rises = rises[(rises > edge(n) - 1e-9) & (rises < edge(n) + PERIOD / 2)]
        selected = rises[0] if rises.size else edge(n)
        decided = pm.crossings(time, wave["sa"], vdd / 2, rising=bool(bit))
        decided = decided[(decided > edge(n) + DECISION) & (decided < edge(n + READ_CYCLES))]
        results.append({"phase": phase, "read": read, "bit": bit, "edge": n,
                        "t_select": selected,
                        "t_decided": decided[0] if decided.size else None})
    return results, time, wave, plan, vdd, phases, len(served)


def read_figures(directory):
    results, time, wave, _, vdd, _, _ = read_results(directory, "read")
    judged = [r for r in results if r["read"].judged]
    errors = sum(r["bit"] != r["read"].expected for r in judged)
    times = []
    for r in judged:
        # the latch output moves only when the bit differs from the last one: otherwise
        # it settled at the evaluation edge, the latest instant it can be taken from
        end = r["t_decided"] if r["t_decided"] is not None else edge(r["edge"]) + DECISION
        times.append(end - r["t_select"])
    margin = decision_margin(time, wave, judged, vdd)
    bl_mean = 0.5 * (wave["bla"] + wave["blb"])
    in_reads = np.zeros_like(time, dtype=bool)
    for r in judged:
        in_reads |= (time > edge(r["edge"])) & (time < edge(r["edge"]) + DECISION)
    return {"sign_errors": errors, "t_read_ns": max(times) * 1e9,
            "bl_common_min_v": float(np.min(bl_mean[in_reads])),
            "bl_decision_min_mv": margin * 1e3,
            "bl_common_decision_min_v": decision_common(time, wave, judged, vdd)}


def decision_times(time, wave, reads, vdd):
    """Instant of each read's decision, where LCLK falls through half the supply in the read."""
    falls = pm.crossings(time, wave["lclk"], vdd / 2, rising=False)
    times = []
    for r in reads:
        start = edge(r["edge"])
        decision = falls[(falls > start) & (falls < start + READ_CYCLES * PERIOD)]
        if decision.size != 1:
            raise pm.MeasureError(f"{decision.size} latch decisions in the read at edge {r['edge']}")
        times.append(decision[0])
    if not times:
        raise pm.MeasureError("no read to take the decision of")
    return np.array(times)


def decision_margin(time, wave, reads, vdd):
    """Smallest bit-line difference at the latch's decision over the reads, signed so that a
    difference the right way for the read's expected bit is positive.

    DOUT is 1 when side A conducts more, which pulls BLA below BLB.
    """
    differences = pm.sample(time, wave["blb"] - wave["bla"], decision_times(time, wave, reads, vdd))
    signs = np.array([1.0 if r["read"].expected else -1.0 for r in reads])
    return float(np.min(signs * differences))


def decision_common(time, wave, reads, vdd):
    """Lowest bit-line common mode at the latch's decision over the reads."""
    common = 0.5 * (wave["bla"] + wave["blb"])
    return float(np.min(pm.sample(time, common, decision_times(time, wave, reads, vdd))))


def ramp_residual(inputs, bits):
    """Flip point of a rising ramp, which a cell's read after calibration scores against zero.

    A ramp that never flips puts the flip point beyond its end, so the residual is given as
    half a step past that end, a bound on its size that keeps its sign.
    """
    if len(inputs) < 2 or len(inputs) != len(bits):
        raise pm.MeasureError("a ramp needs two or more reads, one input each")
    if len(set(bits)) == 1 and bits[0] in (0, 1):
        step = inputs[1] - inputs[0]
        beyond = inputs[-1] + step / 2 if bits[0] == 0 else inputs[0] - step / 2
        print(f"ramp from {inputs[0]:g} to {inputs[-1]:g} mV never flipped: residual is a bound")
        return beyond
    return pm.flip_point(inputs, bits)


def cal_figures(directory, bench="cal"):
    """The calibration's cycles and a cell's flip point against zero after each calibration in
    range, and for every phase whether CAL_FAIL and REFUSED came as expected. A read served
    while CAL_FAIL is set counts as a status error."""
    results, time, wave, plan, vdd, phases, served = read_results(directory, bench)
    done = pm.crossings(time, wave["cal_done"], vdd / 2, rising=True)
    cycles, residuals, status_errors = [], [], served
    for phase, (release, read_edges) in zip(phases, plan):
        after = done[done > edge(release) - PERIOD / 2]
        if after.size == 0:
            raise pm.MeasureError(f"calibration after edge {release} never finished")
        cycles.append(int(np.ceil((after[0] - edge(release)) / PERIOD - 1e-3)))
        failed = int(pm.logic(pm.sample(time, wave["cal_fail"], after[0] + PERIOD / 2), vdd)[0])
        refused = int(pm.logic(pm.sample(time, wave["refused"], edge(read_edges[-1] + 1) + PERIOD / 2), vdd)[0])
        status_errors += (failed != phase.failing) + (refused != phase.failing)
        if not phase.failing:
            ramp = [r for r in results if r["phase"] is phase]
            residuals.append(ramp_residual([r["read"].gates_mv for r in ramp], [r["bit"] for r in ramp]))
    if not residuals:
        return {"cycles": max(cycles), "status_errors": status_errors}
    return {"cycles": max(cycles), "offset_abs_mv": pm.worst_abs(residuals),
            "residual_first_mv": residuals[0], "residual_second_mv": residuals[1],
            "status_errors": status_errors}


def enrol_words(time, wave):
    """MASK when ENROL_DONE rises and KEY when KEY_VALID rises, as bits by cell, after checking that
    the enrolment made 32 latch decisions and the key read one for each kept cell."""
    enrol, key, _ = enrol_timeline()
    vdd = float(np.max(wave["clk"]))
    flags = {}
    for name, start, end in (("enrol_done", edge(enrol), edge(key)), ("key_valid", edge(key), time[-1])):
        rises = pm.crossings(time, wave[name], vdd / 2, rising=True)
        rises = rises[(rises > start) & (rises < end)]
        if rises.size == 0:
            raise pm.MeasureError(f"{name} never rose after its command")
        flags[name] = rises[0]
    words = {}
    for word, flag in (("mask", "enrol_done"), ("key", "key_valid")):
        at = flags[flag] + PERIOD / 4
        words[word] = [int(pm.logic(pm.sample(time, wave[f"{word}{cell}"], at), vdd)[0]) for cell in range(16)]
    falls = pm.crossings(time, wave["lclk"], vdd / 2, rising=False)
    enrol_reads = pm.count_between(falls, edge(enrol), flags["enrol_done"])
    key_reads = pm.count_between(falls, edge(key), flags["key_valid"])
    if enrol_reads != 32:
        raise pm.MeasureError(f"{enrol_reads} latch decisions in the enrolment, 32 expected")
    if key_reads != sum(words["mask"]):
        raise pm.MeasureError(f"{key_reads} latch decisions in the key read for {sum(words['mask'])} kept cells")
    cycles = {"enrol": round((flags["enrol_done"] - edge(enrol)) / PERIOD),
              "key": round((flags["key_valid"] - edge(key)) / PERIOD)}
    return words["mask"], words["key"], cycles


def mask_errors(mask, offsets, skew_mv=30.0):
    """Cells kept or dropped against their bench offset."""
    if len(mask) != len(offsets):
        raise pm.MeasureError("one mask bit per cell offset")
    return sum(bool(kept) != (abs(offset) > skew_mv) for kept, offset in zip(mask, offsets))


def key_errors(key, mask, offsets):
    """Key bits against the sign of each kept cell's offset; a dropped cell must read 0."""
    if not len(key) == len(mask) == len(offsets):
        raise pm.MeasureError("one key bit and one mask bit per cell offset")
    return sum(bit != (int(offset > 0) if kept else 0) for bit, kept, offset in zip(key, mask, offsets))


def enrol_figures(directory):
    time, wave = pm.read_wrdata(Path(directory) / "waves.txt", ENROL_WAVES)
    mask, key, cycles = enrol_words(time, wave)
    offsets = enrol_offsets()
    figures = {"mask_errors": mask_errors(mask, offsets), "kept_cells": sum(mask),
               "key_errors": key_errors(key, mask, offsets),
               "enrol_cycles": cycles["enrol"], "key_cycles": cycles["key"]}
    bits = "".join(str(bit) for bit in mask)
    word = "".join(str(bit) if kept else "-" for bit, kept in zip(key, mask))
    return figures, bits, word


def main(argv):
    if argv[1:] == ["write"]:
        for bench in BENCHES:
            (ROOT / "benches" / f"{bench}.sp").write_text(deck(bench))
        return 0
    if len(argv) == 3 and argv[1] == "figures" and argv[2] in BENCHES:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise SystemExit("SIGNOFF_DIR is not set")
        bench = argv[2]
        if bench == "enrol":
            figures, bits, key = enrol_figures(directory)
            print(f"mask by cell (1 kept):   {bits}")
            print(f"key by cell (- dropped): {key}")
        else:
            figures = {"read": read_figures, "cal": cal_figures,
                       "cal_fail": lambda run: cal_figures(run, "cal_fail")}[bench](directory)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    raise SystemExit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
