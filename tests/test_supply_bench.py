import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import column_benches as cb
import puf_measure as pm
import supply_bench as sb


# AVERAGES

def test_average_of_a_step_known_answer():
    time = np.array([0.0, 1.0, 1.0, 3.0])
    current = np.array([10e-6, 10e-6, 40e-6, 40e-6])
    # a quarter of the window at 10 uA, three quarters at 40 uA
    assert sb.average(time, current, 0.5, 2.5) == pytest.approx(32.5e-6)
    assert sb.average(time, current, 1.5, 3.0) == pytest.approx(40e-6)


def test_average_of_a_ramp_between_samples():
    time = np.array([0.0, 4.0])
    current = np.array([0.0, 8e-6])
    assert sb.average(time, current, 1.0, 3.0) == pytest.approx(4e-6)


def test_average_window_outside_fails():
    time = np.array([0.0, 1.0])
    current = np.array([1.0, 1.0])
    with pytest.raises(pm.MeasureError):
        sb.average(time, current, -0.1, 0.5)
    with pytest.raises(pm.MeasureError):
        sb.average(time, current, 0.5, 1.5)
    with pytest.raises(pm.MeasureError):
        sb.average(time, current, 0.6, 0.4)


# STAND-ALONE CONTROLLER RUN

def ctrl_file(path, cal_cycles=54, search_clocks=sb.CTRL_SEARCH_CLOCKS, idle_clocks=0, currents=(20e-6, 2e-6, 30e-6),
              cal_fail=False):
    """A wrdata file of the controller run: CAL_DONE after cal_cycles, latch clocks in each window,
    and a current that steps between the search, idle and read windows."""
    time = np.arange(0.0, cb.edge(sb.CTRL_CYCLES) + 1e-9, 0.5e-9)
    done = cb.edge(sb.CTRL_RELEASE + cal_cycles) + 0.5e-9
    clocks = [cb.edge(sb.CTRL_RELEASE + 2 * k) + 75e-9 for k in range(search_clocks)]
    clocks += [cb.edge(sb.CTRL_IDLE[0] + k) + 25e-9 for k in range(idle_clocks)]
    clocks += [cb.edge(n) + 75e-9 for n in range(*sb.CTRL_READS, cb.READ_CYCLES)]
    lclk = np.full_like(time, 1.8)
    for t in clocks:
        lclk[(time > t) & (time < t + 20e-9)] = 0.0
    idd = np.where(time < done, currents[0], np.where(time < cb.edge(sb.CTRL_READS[0]) + 1e-9, currents[1], currents[2]))
    flag = np.where(time > done, 1.8, 0.0)
    columns = [idd, np.zeros_like(time), np.zeros_like(time), lclk, flag, flag if cal_fail else np.zeros_like(time)]
    data = np.column_stack([c for values in columns for c in (time, values)])
    np.savetxt(path / "ctrl.txt", data)


def test_ctrl_run_known_answer(tmp_path):
    ctrl_file(tmp_path)
    currents, cycles = sb.ctrl_run(tmp_path, "ctrl", 1.8)
    assert cycles == 55
    assert currents["cal"] == pytest.approx(20e-6, rel=1e-3)
    assert currents["idle"] == pytest.approx(2e-6, rel=1e-3)
    assert currents["read"] == pytest.approx(30e-6, rel=1e-3)


def test_ctrl_run_fails_late_or_with_wrong_clocks(tmp_path):
    ctrl_file(tmp_path, cal_cycles=sb.CTRL_CAL_LIMIT)
    with pytest.raises(pm.MeasureError):
        sb.ctrl_run(tmp_path, "ctrl", 1.8)
    ctrl_file(tmp_path, cal_cycles=sb.CTRL_CYCLES)
    with pytest.raises(pm.MeasureError):
        sb.ctrl_run(tmp_path, "ctrl", 1.8)
    ctrl_file(tmp_path, search_clocks=sb.CTRL_SEARCH_CLOCKS - 1)
    with pytest.raises(pm.MeasureError):
        sb.ctrl_run(tmp_path, "ctrl", 1.8)
    ctrl_file(tmp_path, idle_clocks=1)
    with pytest.raises(pm.MeasureError):
        sb.ctrl_run(tmp_path, "ctrl", 1.8)
    ctrl_file(tmp_path, cal_fail=True)
    with pytest.raises(pm.MeasureError):
        sb.ctrl_run(tmp_path, "ctrl", 1.8)
    with pytest.raises(pm.MeasureError):
        sb.ctrl_run(tmp_path, "ctrl_loose", 1.8)


def test_short_ctrl_run_checks_the_search_only(tmp_path):
    ctrl_file(tmp_path, idle_clocks=1)
    currents, cycles = sb.ctrl_run(tmp_path, "ctrl", 1.8, sb.CTRL_TIGHT_CYCLES)
    assert cycles == 55
    assert sorted(currents) == ["cal"]
    ctrl_file(tmp_path, search_clocks=sb.CTRL_SEARCH_CLOCKS + 1)
    with pytest.raises(pm.MeasureError):
        sb.ctrl_run(tmp_path, "ctrl", 1.8, sb.CTRL_TIGHT_CYCLES)


def test_read_deck_follows_the_schedule():
    """The plain read deck's clock, controls and stop are those of schedule(), which the
    measurement assumes, so a change of the calibration's length cannot leave it behind."""
    controls, _, stop = cb.stimulus(sb.schedule())
    deck = sb.DECKS["read"].read_text()
    for line in cb.clock_and_controls(controls):
        assert line in deck
    assert f"tran 0.5n {stop * 1e9:.1f}n 0 2n" in deck
