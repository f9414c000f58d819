#!/usr/bin/env python3
import fcntl
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import column_benches as cb
import puf_measure as pm

ROOT = cb.ROOT
COSIM = ROOT / "build" / "cosim" / "puf_ctrl_cosim.vvp"
CTRL = ROOT / "build" / "ctrl" / "puf_ctrl.spice"
CTRL_RELEASE = 2               # reset release edge of the stand-alone controller
CTRL_CAL_LIMIT = 64            # release to CAL_DONE, as the logic bench allows
CTRL_SEARCH_CLOCKS = 18        # two searches of nine reads, and no end check for the deck's SA
CTRL_IDLE = (59, 65)           # edges with nothing pending after CAL_DONE
CTRL_READS = (65, 81)          # edges of 8 continuous reads
CTRL_CYCLES = 82
# At 1e-3 the two-search controller at transistor level loses its sequence (20 latch clocks and
# no CAL_DONE by edge 60), while 5e-4 gives the RTL's 18 clocks and CAL_DONE at edge 56.
CTRL_LOOSE_RELTOL = 5e-4       # the run through calibration, idle and reads
CTRL_TIGHT_CYCLES = 59         # end of the margin run at the bench's reltol, once CAL_DONE has had three cycles to fall again
PD_CYCLES = 20
PD_AVERAGE_CYCLES = 10         # last cycles of the power-down run

TIED_LOW = ["enrol", "keyrd", "lock"] + [f"mask_in{i}" for i in range(16)]
INPUTS = ["clk", "rst_n", "en", "rd", "addr0", "addr1", "addr2", "addr3", "skew0", "skew1"] + TIED_LOW + ["sa"]

# Any of these in an ngspice log voids the run.
FAILURE = re.compile(r"error|fatal|abort|too small|singular|no convergence|failed|cannot|can't"
                     r"|unknown|not found|undefined|transient op|warning: .*(gmin|source) stepping",
                     re.IGNORECASE)


# SCHEDULE

def schedule():
    return [cb.Phase(0.0, [cb.Read(cell) for cell in range(16)])]


def read_window():
    """Rising edges that open and close the continuous reads of all 16 cells."""
    plan, _ = cb.timeline(schedule())
    edges = plan[0][1]
    return edges[0], edges[-1] + cb.READ_CYCLES


# DECKS
# The decks under benches/ include their models, blocks and controller by fixed names in the
# run folder, which run_folder links to what signoff and the build provide.
DECKS = {name: ROOT / "benches" / f"supply_{name}.sp" for name in ("read", "ctrl", "powerdown")}


def expected_nodes(deck):
    """Nodes of the synthesised controller's instance in a deck, from its port list: inputs on
    the bench nets, outputs on their own name (ctrl) or behind the output buffers (powerdown)."""
    nodes = []
    for port in ctrl_ports():
        name = port.lower()
        if name in INPUTS:
            nodes.append("0" if name in TIED_LOW else name)
        elif name == "vdd":
            nodes.append("vdd_logic")
        elif name == "vss":
            nodes.append("0")
        else:
            nodes.append(name if deck == "ctrl" else f"q_{name}")
    return nodes


def ctrl_ports():
    text = CTRL.read_text()
    match = re.search(r"^\.subckt\s+puf_ctrl\s+(.*)$", text, re.M | re.I)
    if not match:
        raise pm.MeasureError(f"{CTRL}: no puf_ctrl subcircuit")
    return match.group(1).split()


def check_controller_instance(deck):
    """The deck's controller instance must follow the synthesised port order, which ngspice would
    otherwise take silently."""
    text = DECKS[deck].read_text()
    match = re.search(r"^xlogic\s+(.*?)\s+puf_ctrl\s*$", text, re.M)
    if not match:
        raise pm.MeasureError(f"{DECKS[deck].name}: no controller instance")
    if match.group(1).split() != expected_nodes(deck):
        raise pm.MeasureError(f"{DECKS[deck].name}: controller instance does not follow {CTRL.name}'s ports")


def used_cells(library, output):
    """Copies the standard cells that the controller uses, which parses far faster than the whole library."""
    used = set(re.findall(r"\s(sky130_fd_sc_hd__\w+)\s*$", CTRL.read_text(), re.M))
    text = Path(library).read_text()
    blocks = [match.group(0) for match in
              re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.M | re.S | re.I)
              if match.group(1) in used]
    if len(blocks) != len(used):
        raise pm.MeasureError(f"{library}: {len(used) - len(blocks)} standard cells missing")
    output.write_text("\n\n".join(blocks) + "\n")
    return output


# RUNS

def build(directory):
    """Builds the d_cosim image and the controller's SPICE, one caller at a time."""
    log = directory / "build.log"
    (ROOT / "build").mkdir(exist_ok=True)
    with open(ROOT / "build" / ".supply_build.lock", "w") as lock, open(log, "w") as output:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["make", "-s", "cosim", "ctrl-spice"], cwd=ROOT, stdout=output,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0 or not COSIM.is_file() or not CTRL.is_file():
        raise pm.MeasureError(f"make cosim ctrl-spice failed, see {log}")


def run_folder(directory, header, netlist):
    """Links the decks' fixed include names in the run folder."""
    links = {"models.spice": header, "blocks.spice": netlist,
             "analog.spice": ROOT / "netlist" / "bakpuf_analog.sp",
             "cosim_wrapper.spice": ROOT / "benches" / "puf_ctrl_cosim.sp",
             "cosim.vvp": COSIM, "controller.spice": CTRL}
    for name, target in links.items():
        link = directory / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(Path(target).resolve())
    library_cells(directory)


def start(directory, name, deck, parameters=()):
    (directory / f"{name}.sp").write_text(DECKS[deck].read_text())
    defines = [f"--define={key}={value}" for key, value in parameters]
    log = open(directory / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", *defines, f"{name}.sp"], cwd=directory, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log, time.monotonic()


def finish(directory, name, run):
    process, log, began = run
    code = process.wait()
    log.close()
    seconds = time.monotonic() - began
    text = (directory / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if code != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {code}"
        raise pm.MeasureError(f"{name}: ngspice failed ({reason}), see {directory / name}.log")
    return seconds


def waves(path, names, stop):
    time_points, wave = pm.read_wrdata(path, names)
    if time_points[-1] < stop * (1 - 1e-6):
        raise pm.MeasureError(f"{path.name}: run ended at {time_points[-1] * 1e9:.1f} ns")
    return time_points, wave


# MEASUREMENTS

def average(time_points, values, start, end):
    if start < time_points[0] or end > time_points[-1] or end <= start:
        raise pm.MeasureError("averaging window outside the run")
    inside = (time_points > start) & (time_points < end)
    t = np.concatenate(([start], time_points[inside], [end]))
    v = np.concatenate((np.interp([start], time_points, values), values[inside],
                        np.interp([end], time_points, values)))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))


def check_reading(time_points, wave, vdd):
    """CAL_DONE high, CAL_FAIL low, and DVALID high and one latch evaluation for every read of
    the window."""
    first, last = read_window()
    start, end = cb.edge(first), cb.edge(last)
    inside = (time_points >= start) & (time_points <= end)
    if np.min(wave["cal_done"][inside]) < 0.9 * vdd:
        raise pm.MeasureError("read: CAL_DONE is not high over the read window")
    if np.max(wave["cal_fail"][inside]) > 0.1 * vdd:
        raise pm.MeasureError("read: CAL_FAIL is set over the read window")
    valid = pm.logic(pm.sample(time_points, wave["dvalid"],
                               [cb.edge(n) + cb.PERIOD / 4
                                for n in range(first + cb.READ_CYCLES, last + 1, cb.READ_CYCLES)]), vdd)
    if not np.all(valid):
        raise pm.MeasureError("read: DVALID drops during the continuous reads")
    falls = pm.crossings(time_points, wave["lclk"], vdd / 2, rising=False)
    evaluations = pm.count_between(falls, start, end)
    reads = (last - first) // cb.READ_CYCLES
    if evaluations != reads:
        raise pm.MeasureError(f"read: {evaluations} latch evaluations for {reads} reads")
    return start, end


def library_cells(directory):
    return used_cells(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                      directory / "sc_hd_cells.spice")


def ctrl_parameters(cycles):
    return [("tolerance", f"{CTRL_LOOSE_RELTOL:g}" if cycles == CTRL_CYCLES else "1e-4"),
            ("stop", f"{cb.edge(cycles) * 1e9 + 1:.1f}n")]


def simulate(directory, header, netlist):
    """The whole-circuit read, the controller's run and the power-down run go side by side."""
    build(directory)
    for deck in ("ctrl", "powerdown"):
        check_controller_instance(deck)
    run_folder(directory, header, netlist)
    runs = {"read": start(directory, "read", "read"),
            "ctrl": start(directory, "ctrl", "ctrl", ctrl_parameters(CTRL_CYCLES)),
            "powerdown": start(directory, "powerdown", "powerdown")}
    seconds, errors = {}, []
    for name, run in runs.items():
        try:
            seconds[name] = finish(directory, name, run)
        except pm.MeasureError as error:
            errors.append(str(error))
    if errors:
        raise pm.MeasureError("; ".join(errors))
    return seconds


def ctrl_run(directory, name, vdd, cycles_run=CTRL_CYCLES):
    """Checks one stand-alone controller run: CAL_DONE within the limit and CAL_FAIL low, a latch
    clock for each search read, and where the run goes on that far, none while idle and one for
    each cell read. Returns its currents and CAL_DONE's cycle."""
    stop = cb.edge(cycles_run)
    time_points, wave = waves(directory / f"{name}.txt", ["idd", "clk", "cal", "lclk", "cal_done", "cal_fail"], stop)
    release = cb.edge(CTRL_RELEASE)
    done = pm.crossings(time_points, wave["cal_done"], vdd / 2, rising=True)
    done = done[done > release]
    if done.size == 0:
        raise pm.MeasureError(f"{name}: CAL_DONE never rose")
    cycles = int(np.ceil((done[0] - release) / cb.PERIOD - 1e-3))
    if cycles > CTRL_CAL_LIMIT:
        raise pm.MeasureError(f"{name}: CAL_DONE after {cycles} cycles")
    if pm.logic(pm.sample(time_points, wave["cal_done"], stop), vdd)[0] != 1:
        raise pm.MeasureError(f"{name}: CAL_DONE fell again")
    if pm.logic(pm.sample(time_points, wave["cal_fail"], stop), vdd)[0] != 0:
        raise pm.MeasureError(f"{name}: CAL_FAIL set, so the reads are refused")
    falls = pm.crossings(time_points, wave["lclk"], vdd / 2, rising=False)
    counts = {"search": (pm.count_between(falls, release, done[0]), CTRL_SEARCH_CLOCKS)}
    currents = {"cal": average(time_points, wave["idd"], release, done[0])}
    if cycles_run >= CTRL_CYCLES:
        counts["idle"] = (pm.count_between(falls, cb.edge(CTRL_IDLE[0]), cb.edge(CTRL_IDLE[1])), 0)
        counts["read"] = (pm.count_between(falls, cb.edge(CTRL_READS[0]), cb.edge(CTRL_READS[1] + 1)),
                          (CTRL_READS[1] - CTRL_READS[0]) // cb.READ_CYCLES)
        currents["idle"] = average(time_points, wave["idd"], *map(cb.edge, CTRL_IDLE))
        currents["read"] = average(time_points, wave["idd"], *map(cb.edge, CTRL_READS))
    for window, (found, expected) in counts.items():
        if found != expected:
            raise pm.MeasureError(f"{name}: {found} latch clocks in the {window} window, {expected} expected")
    return currents, cycles


def measure(directory, vdd):
    # WHOLE CIRCUIT READING
    _, _, stop = cb.stimulus(schedule())
    time_points, wave = waves(directory / "read.txt", ["idd", "buffers", "clk", "cal_done", "dvalid", "lclk", "cal_fail"],
                              stop)
    window = check_reading(time_points, wave, vdd)
    total = average(time_points, wave["idd"], *window)
    buffers = average(time_points, wave["buffers"], *window)

    # CONTROLLER
    # At the bench's reltol of 1e-4 the controller takes about 19 s a cycle, and calibration,
    # idle and reads are 82 cycles, which outlast signoff's time-out. This run is at 5e-4, and
    # the margin bench runs calibration at 1e-4 outside CI.
    ctrl, loose_cycles = ctrl_run(directory, "ctrl", vdd)

    # POWER-DOWN
    pd_stop = cb.edge(PD_CYCLES)
    pd_window = (cb.edge(PD_CYCLES - PD_AVERAGE_CYCLES), pd_stop)
    time_points, wave = waves(directory / "powerdown.txt",
                              ["idd", "buffers", "logic", "clk", "lclk", "vdd", "ibias", "sa",
                               "ibias_current"], pd_stop)
    clock_edges = pm.crossings(time_points, wave["clk"], vdd / 2, rising=True)
    if pm.count_between(clock_edges, *pd_window) != PD_AVERAGE_CYCLES:
        raise pm.MeasureError("powerdown: CLK is not running")
    settled = time_points > pd_window[0]
    if np.min(wave["lclk"][settled]) < 0.9 * vdd:
        raise pm.MeasureError("powerdown: LCLK is not parked high")
    pm.logic(wave["sa"][settled], vdd)
    pd_total = average(time_points, wave["idd"], *pd_window)
    pd_buffers = average(time_points, wave["buffers"], *pd_window)
    pd_logic = average(time_points, wave["logic"], *pd_window)
    pd_ibias = average(time_points, wave["ibias_current"], *pd_window)

    figures = {
        "idd_read_ua": (total + ctrl["read"]) * 1e6,
        "idd_analog_ua": (total - buffers) * 1e6,
        "idd_buffers_ua": buffers * 1e6,
        "idd_ctrl_ua": ctrl["read"] * 1e6,
        "idd_ctrl_cal_ua": ctrl["cal"] * 1e6,
        "idd_ctrl_idle_ua": ctrl["idle"] * 1e6,
        "ctrl_cal_cycles_loose": loose_cycles,
        "idd_pd_na": pd_total * 1e9,
        "idd_pd_analog_na": (pd_total - pd_buffers - pd_logic) * 1e9,
        "idd_pd_buffers_na": pd_buffers * 1e9,
        "idd_pd_ctrl_na": pd_logic * 1e9,
        "idd_pd_ibias_na": pd_ibias * 1e9,
    }
    return figures, float(np.mean(wave["ibias"][settled]))


def margin(directory, header, vdd):
    """Calibration of the synthesised controller at the bench's reltol."""
    build(directory)
    check_controller_instance("ctrl")
    run_folder(directory, header, os.environ["SIGNOFF_NETLIST"])
    seconds = finish(directory, "ctrl", start(directory, "ctrl", "ctrl", ctrl_parameters(CTRL_TIGHT_CYCLES)))
    currents, cycles = ctrl_run(directory, "ctrl", vdd, CTRL_TIGHT_CYCLES)
    print(f"run time: ctrl {seconds:.0f} s")
    print(f"ctrl_cal_cycles = {cycles}")
    print(f"idd_ctrl_cal_ua = {currents['cal'] * 1e6:.6g}")
    return 0


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if sys.argv[1:] == ["--margin"]:
        return margin(directory, os.environ["SIGNOFF_HEADER"], vdd)
    if sys.argv[1:] != ["--measure"]:
        seconds = simulate(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        print("run times: " + ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items()))
    figures, ibias_pin = measure(directory, vdd)
    print("idd_read_ua is the d_cosim bench current (analog blocks, IBIAS and output buffers) "
          "plus the synthesised controller run alone (idd_ctrl_ua)")
    print(f"IBIAS pin in power-down: {ibias_pin:.4g} V, and its current is idd_pd_ibias_na")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (pm.MeasureError, KeyError, OSError) as error:
        sys.exit(f"supply: {error}")
