import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import puf_measure as pm
import trim_bench as tb


# WAVEFORMS

def test_crossings_known_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert pm.crossings(time, values, 0.9, rising=True) == pytest.approx([1.5])
    assert pm.crossings(time, values, 0.9, rising=False).size == 0
    assert pm.crossings(time, values[::-1], 0.9, rising=False) == pytest.approx([1.5])


def test_count_between_excludes_the_ends():
    times = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert pm.count_between(times, 2.0, 5.0) == 2
    assert pm.count_between(times, 0.5, 5.5) == 5
    assert pm.count_between(times, 5.5, 0.5) == 0
    assert pm.count_between([], 0.0, 1.0) == 0


def test_logic_levels_and_undecided():
    assert list(pm.logic([0.1, 1.7], 1.8)) == [0, 1]
    with pytest.raises(pm.MeasureError):
        pm.logic([0.9], 1.8)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 1.8\n1e-9 0.5 1e-9 1.7\n")
    time, waves = pm.read_wrdata(path, ["a", "b"])
    assert time[1] == pytest.approx(1e-9)
    assert waves["a"][1] == pytest.approx(0.5)
    assert waves["b"][0] == pytest.approx(1.8)


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 1.8\n1e-9 oops 1e-9 1.7\n")
    with pytest.raises(pm.MeasureError):
        pm.read_wrdata(path, ["a", "b"])
    with pytest.raises(pm.MeasureError):
        pm.read_wrdata(tmp_path / "missing.txt", ["a", "b"])
    path.write_text("0 0 0 1.8\n1e-9 0.5 1e-9 1.7\n")
    with pytest.raises(pm.MeasureError):
        pm.read_wrdata(path, ["a", "b", "c"])


def test_sample_outside_fails():
    with pytest.raises(pm.MeasureError):
        pm.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# DECISIONS

def test_flip_point_known_answer_and_sign():
    inputs = np.arange(-4.0, 4.01, 0.5)
    decisions = (inputs > 1.2).astype(int)
    assert pm.flip_point(inputs, decisions) == pytest.approx(1.25)
    assert pm.flip_point(inputs, 1 - decisions) == pytest.approx(1.25)
    assert pm.flip_point(2 * inputs, decisions) == pytest.approx(2.5)


def test_flip_point_refuses_chatter_and_no_crossing():
    with pytest.raises(pm.MeasureError):
        pm.flip_point([0, 1, 2, 3], [0, 1, 0, 1])
    with pytest.raises(pm.MeasureError):
        pm.flip_point([0, 1, 2, 3], [0, 0, 0, 0])
    with pytest.raises(pm.MeasureError):
        pm.flip_point([0, 1, 2], [0, 1])
    with pytest.raises(pm.MeasureError):
        pm.flip_point([2, 1, 0], [0, 1, 1])


def test_majority():
    assert pm.majority([1, 1, 0, 0, 1]) == 1
    assert pm.majority([1, 0, 0, 0, 1]) == 0
    with pytest.raises(pm.MeasureError):
        pm.majority([1, 0])
    with pytest.raises(pm.MeasureError):
        pm.majority([1, 2, 0])


def test_worst_abs_both_orders():
    assert pm.worst_abs([0.4, -1.7]) == pytest.approx(1.7)
    assert pm.worst_abs([-1.7, 0.4]) == pytest.approx(1.7)
    assert pm.worst_abs([1.2, 0.3]) == pytest.approx(1.2)
    with pytest.raises(pm.MeasureError):
        pm.worst_abs([])
    with pytest.raises(pm.MeasureError):
        pm.worst_abs([1.0, float("nan")])


# TRIM SEARCH

@pytest.mark.parametrize("offset_mv", [-12.3, -0.2, 0.0, 3.7, 14.9])
def test_search_rounds_to_half_lsb(offset_mv):
    lsb = 1.0
    codes = np.arange(32)
    in_use = offset_mv + (2 * codes - 31) * lsb / 2
    during_search = in_use - lsb / 2
    code = pm.replay_search(during_search)
    assert -lsb / 2 < in_use[code] <= lsb / 2 + 1e-9


def test_search_polarity_matters():
    codes = np.arange(32)
    in_use = 5.0 + (2 * codes - 31) * 0.5
    inverted = pm.search_code(lambda code: not (in_use[code] - 0.5 > 0))
    assert abs(in_use[inverted]) > 2


def test_replay_needs_every_code():
    with pytest.raises(pm.MeasureError):
        pm.replay_search(np.zeros(31))
    with pytest.raises(pm.MeasureError):
        pm.replay_noisy_search(np.zeros(31), 1.0, np.random.default_rng(1))


def test_noisy_replay_without_noise_is_the_plain_replay():
    rng = np.random.default_rng(3)
    for offset in (-7.3, -0.2, 0.0, 4.4, 20.0):
        by_code = offset + (np.arange(32) - 15.5) * 1.1
        assert pm.replay_noisy_search(by_code, 0.0, rng) == pm.replay_search(by_code)


class CountingNormal:
    def __init__(self):
        self.sizes = []

    def normal(self, mean, sigma, size):
        self.sizes.append(size)
        return np.zeros(size)


def test_noisy_replay_reads_as_the_controller_votes():
    rng = CountingNormal()
    pm.replay_noisy_search((np.arange(32) - 15.5) * 1.1, 1.0, rng)
    assert rng.sizes == [1, 1, 1, 3, 3]


@pytest.mark.parametrize("noise_mv, ends_high", [(1.0, 0.0675), (2.0, 0.2268), (0.5, 0.0015)])
def test_noisy_replay_last_bit_known_answer(noise_mv, ends_high):
    """Every trial but the last is 9 mV or more from zero, and code 15 leaves +1 mV, so the
    search ends on 15 only when the majority of its three reads at 15 come out 0:
    1 - p^3 - 3 p^2 (1 - p), with p = Phi(1 mV / noise)."""
    by_code = (np.arange(32) - 14.9) * 10.0
    rng = np.random.default_rng(7)
    codes = np.array([pm.replay_noisy_search(by_code, noise_mv, rng) for _ in range(20000)])
    assert set(codes) <= {14, 15}
    assert np.mean(codes == 15) == pytest.approx(ends_high, abs=0.006)


# TRIM BENCH

def trim_log(straight, exchanged, cal, undecided=0, static=(0.9, 1.1), gain=9.5):
    """A log as benches/trim.sp echoes it: connection 0 straight, 1 exchanged, 2 CAL high."""
    lines = ["Circuit: bakpuf trim", "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000"]
    lines += [f"flip 0 {code} {value * 1e-3:.6g}" for code, value in enumerate(straight)]
    lines += [f"flip 1 {code} {exchanged[code] * 1e-3:.6g}" for code in tb.EXCHANGED_CODES]
    lines += [f"flip 2 {tb.START_CODE} {cal * 1e-3:.6g}"]
    lines += [f"crossing            =  {static[0] * 1e-3:.6e}", f"crossing 0 {static[0] * 1e-3:.6g}",
              f"crossing            =  {static[1] * 1e-3:.6e}", f"crossing 1 {static[1] * 1e-3:.6g}",
              f"gain {gain}", "latch_split 0.011", f"undecided {undecided}"]
    return "\n".join(lines) + "\n"


def trim_case():
    """Offsets of 1 mV a code crossing zero between codes 15 and 16, and a reference pair
    mismatch of -0.9 mV, which would move a straight search alone one code away from the best one."""
    codes = np.arange(32)
    offset = (codes - 15.5) + 0.3
    pair = -0.9
    straight = -(pair + offset)
    exchanged = offset - pair
    return straight, exchanged, straight[tb.START_CODE] + 0.5


def test_parse_flips_known_answer():
    straight, exchanged, cal = trim_case()
    flips = tb.parse_flips(trim_log(straight, exchanged, cal))
    assert flips["straight"] == pytest.approx(straight, abs=1e-4)
    for code in tb.EXCHANGED_CODES:
        assert flips["exchanged"][code] == pytest.approx(exchanged[code], abs=1e-4)
    assert flips["cal"] == pytest.approx(cal, abs=1e-4)
    assert flips["dc_straight"] == pytest.approx(0.9, abs=1e-4)
    assert flips["dc_exchanged"] == pytest.approx(1.1, abs=1e-4)
    assert flips["gain"] == pytest.approx(9.5)


def test_parse_flips_refuses_garbled_lines():
    straight, exchanged, cal = trim_case()
    text = trim_log(straight, exchanged, cal)
    for bad in ("flip 0 3 oops", "flip 5 3 0.001", "flip 0 32 0.001", "flip 0 3", "crossing 4 0.001", "gain x"):
        with pytest.raises(pm.MeasureError):
            tb.parse_flips(text + bad + "\n")


def test_parse_flips_refuses_missing_or_doubtful_flips():
    straight, exchanged, cal = trim_case()
    text = trim_log(straight, exchanged, cal)
    with pytest.raises(pm.MeasureError):
        tb.parse_flips(text.replace(f"flip 1 {tb.START_CODE} ", f"flap 1 {tb.START_CODE} "))
    with pytest.raises(pm.MeasureError):
        tb.parse_flips(text.replace(f"flip 2 {tb.START_CODE}", "flip 2 3"))
    with pytest.raises(pm.MeasureError):
        tb.parse_flips(text.replace("undecided 0", ""))
    with pytest.raises(pm.MeasureError):
        tb.parse_flips(text.replace("crossing 1 ", "crossed 1 "))
    with pytest.raises(pm.MeasureError):
        tb.parse_flips(trim_log(straight, exchanged, cal, undecided=2))
    with pytest.raises(pm.MeasureError):
        tb.parse_flips(text.replace("gain 9.5", ""))
    with pytest.raises(pm.MeasureError):
        tb.parse_flips(trim_log(straight, exchanged, cal, gain=0.5))
    with pytest.raises(pm.MeasureError):
        tb.parse_flips(text.replace("latch_split 0.011", ""))
    with pytest.raises(pm.MeasureError):
        tb.parse_flips(text.replace("latch_split 0.011", "latch_split 1.62"))
    edge = straight.copy()
    edge[0] = tb.BRACKET_MV * (1 - 2.0 ** -tb.STEPS)
    with pytest.raises(pm.MeasureError):
        tb.parse_flips(trim_log(edge, exchanged, cal))


def test_trim_figures_known_answer():
    straight, exchanged, cal = trim_case()
    figures = tb.trim_figures({"straight": straight, "exchanged": exchanged, "cal": cal,
                               "dc_straight": -0.3, "dc_exchanged": 0.5}, 0.0)
    assert figures["offset_after_abs_mv"] == pytest.approx(0.2)
    assert figures["best_code"] == 15
    assert figures["offset_before_abs_mv"] == pytest.approx(0.3)
    assert figures["offset_before_mv"] == pytest.approx(0.3)
    # the straight search alone ends on code 16 (0.8 mV), and the exchanged one cancels the pair
    assert figures["search_code"] == 15
    assert figures["search_residual_abs_mv"] == pytest.approx(0.2)
    assert figures["search_residual_noiseless_abs_mv"] == pytest.approx(0.2)
    assert figures["search_residual_worst_mv"] == pytest.approx(0.2)
    assert figures["search_codes_apart"] == 2
    assert figures["lsb_mv"] == pytest.approx(1.0)
    assert figures["reference_pair_mv"] == pytest.approx(-0.9)
    assert figures["reference_pair_spread_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cal_shift_mv"] == pytest.approx(0.5)
    # offset 0.8 mV at code 16, of which the DC crossing gives 0.4 mV to the preamplifier
    assert figures["offset_preamp_mv"] == pytest.approx(0.4)
    assert figures["offset_latch_mv"] == pytest.approx(0.4)
    assert figures["range_near_mv"] == pytest.approx(15.2)


def test_simulation_errors_are_found():
    clean = "Circuit: bakpuf trim\nflip 0 0 0.0123\nNote: Simulation executed from .control section\n"
    assert tb.simulation_errors(clean) == []
    for line in ("could not find a valid modelname", "Error: unknown subckt: xladder",
                 " meas tran decision find v(dout) at=10n failed!", "doAnalyses: TRAN:  Timestep too small"):
        assert tb.simulation_errors(clean + line + "\n") == [line]


def test_run_folder_takes_every_block_from_the_supplied_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} A B\n.ends\n" for cell in tb.CELLS))
    (tmp_path / "header.spice").write_text("* header\n")
    run = tmp_path / "run"
    run.mkdir()
    tb.run_folder(run, tmp_path / "header.spice", netlist)
    assert (run / "blocks.spice").resolve() == netlist.resolve()
    assert (run / "models.spice").resolve() == (tmp_path / "header.spice").resolve()
    assert (run / "trim.sp").read_text() == tb.DECK.read_text()


def test_run_folder_fails_for_a_block_only_inside_a_drawn_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} A B\n.ends\n" for cell in tb.CELLS if cell != "sa_latch"))
    with pytest.raises(pm.MeasureError):
        tb.run_folder(tmp_path, tmp_path / "header.spice", netlist)


def test_trim_figures_reference_pair_from_three_codes():
    straight, exchanged, cal = trim_case()
    # a pair offset that drifts by 0.2 mV from code 0 to code 31
    drift = np.linspace(0.0, 0.2, 32)
    flips = {"straight": straight - drift, "exchanged": exchanged - drift, "cal": cal,
             "dc_straight": 0.0, "dc_exchanged": 0.0}
    figures = tb.trim_figures(flips, 0.0)
    assert figures["reference_pair_spread_mv"] == pytest.approx(0.2)
    assert figures["reference_pair_mv"] == pytest.approx(-0.9 + 0.1, abs=0.01)
