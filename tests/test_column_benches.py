import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import column_benches as cb
import puf_measure as pm


# ENROLMENT MASK AND KEY

def test_mask_errors_known_answer():
    offsets = [60.0, -10.0, -60.0, 10.0]
    assert cb.mask_errors([1, 0, 1, 0], offsets) == 0
    # a dropped cell kept, and a kept cell dropped, in either position
    assert cb.mask_errors([1, 1, 1, 0], offsets) == 1
    assert cb.mask_errors([0, 0, 1, 0], offsets) == 1
    assert cb.mask_errors([1, 0, 0, 0], offsets) == 1
    assert cb.mask_errors([0, 1, 0, 1], offsets) == 4


def test_key_errors_known_answer():
    offsets = [60.0, -10.0, -60.0, 10.0]
    mask = [1, 0, 1, 0]
    assert cb.key_errors([1, 0, 0, 0], mask, offsets) == 0
    # a kept cell with its sign swapped, either sign
    assert cb.key_errors([0, 0, 0, 0], mask, offsets) == 1
    assert cb.key_errors([1, 0, 1, 0], mask, offsets) == 1
    # a dropped cell that reads 1
    assert cb.key_errors([1, 0, 0, 1], mask, offsets) == 1


def test_mask_and_key_need_a_bit_per_cell():
    with pytest.raises(pm.MeasureError):
        cb.mask_errors([1, 0, 1], [60.0, -10.0, -60.0, 10.0])
    with pytest.raises(pm.MeasureError):
        cb.key_errors([1, 0, 0], [1, 0, 1, 0], [60.0, -10.0, -60.0, 10.0])


def enrol_waves(mask, key, enrol_reads=32, key_reads=None, key_valid=True):
    """Flags, words and latch decisions of an enrolment run as the controller would give them."""
    enrol, keyrd, last = cb.enrol_timeline()
    time = np.arange(0.0, cb.edge(last), 0.5e-9)
    phase = (time - cb.FIRST_EDGE) % cb.PERIOD
    wave = {"clk": np.where(phase < cb.PERIOD / 2, 1.8, 0.0), "cal_done": np.full_like(time, 1.8)}
    enrol_done = cb.edge(enrol + cb.ENROL_CYCLES)
    key_done = cb.edge(keyrd + 20)
    wave["enrol_done"] = np.where(time > enrol_done, 1.8, 0.0)
    wave["key_valid"] = np.where((time > key_done) & key_valid, 1.8, 0.0)
    for cell in range(16):
        wave[f"mask{cell}"] = np.where(time > enrol_done - 10e-9, 1.8 * mask[cell], 0.0)
        wave[f"key{cell}"] = np.where(time > key_done - 10e-9, 1.8 * key[cell], 0.0)
    # one latch decision 75 ns after each read's edge
    lclk = np.full_like(time, 1.8)
    key_reads = sum(mask) if key_reads is None else key_reads
    for start, count in ((enrol, enrol_reads), (keyrd, key_reads)):
        for k in range(count):
            t = cb.edge(start + 1 + 2 * k) + 1.5 * cb.PERIOD
            lclk[(time > t) & (time < t + cb.PERIOD / 2)] = 0.0
    wave["lclk"] = lclk
    return time, wave


def test_enrol_words_known_answer():
    mask = [1, 0, 1, 0] * 4
    key = [1, 0, 0, 0] * 4
    words_mask, words_key, cycles = cb.enrol_words(*enrol_waves(mask, key))
    assert words_mask == mask
    assert words_key == key
    assert cycles == {"enrol": cb.ENROL_CYCLES, "key": 20}


def test_enrol_words_fail_without_flag_or_with_wrong_reads():
    mask = [1, 0, 1, 0] * 4
    key = [1, 0, 0, 0] * 4
    with pytest.raises(pm.MeasureError):
        cb.enrol_words(*enrol_waves(mask, key, key_valid=False))
    with pytest.raises(pm.MeasureError):
        cb.enrol_words(*enrol_waves(mask, key, enrol_reads=31))
    with pytest.raises(pm.MeasureError):
        cb.enrol_words(*enrol_waves(mask, key, key_reads=9))
    time, wave = enrol_waves(mask, key)
    wave["mask3"] = np.full_like(time, 0.9)
    with pytest.raises(pm.MeasureError):
        cb.enrol_words(time, wave)


# SCHEDULES

def test_read_schedule_expects_the_sign():
    reads = [r for phase in cb.read_schedule() for r in phase.reads if r.judged]
    assert len(reads) == 32
    assert all(r.expected == int(r.gates_mv > 0) for r in reads)
    assert {abs(r.gates_mv) for r in reads} == {3.0}


def test_cal_ramps_cross_zero():
    phases = cb.cal_schedule()
    for phase in phases:
        assert not phase.failing
        ramp = [r.gates_mv for r in phase.reads]
        assert min(ramp) < 0.0 < max(ramp)
        assert ramp == sorted(ramp)
    assert {p.bench_na > 0 for p in phases} == {True, False}


def test_failing_calibration_reads_after_the_end_check():
    phases = cb.cal_fail_schedule()
    assert [p.failing for p in phases] == [True]
    assert not any(r.judged for r in phases[0].reads)
    plan, _ = cb.timeline(phases)
    release, edges = plan[0]
    assert edges[0] - release == cb.CAL_CYCLES + cb.END_CHECK_CYCLES


# CALIBRATION RAMP

def test_ramp_residual_known_answer():
    inputs = [-1.0, -0.5, 0.0, 0.5, 1.0]
    assert cb.ramp_residual(inputs, [0, 0, 0, 1, 1]) == pytest.approx(0.25)
    assert cb.ramp_residual(inputs, [0, 1, 1, 1, 1]) == pytest.approx(-0.75)


def test_ramp_that_never_flips_gives_a_signed_bound():
    inputs = [-0.5, 0.0, 0.5]
    # flip above the ramp's end, and below its start
    assert cb.ramp_residual(inputs, [0, 0, 0]) == pytest.approx(0.75)
    assert cb.ramp_residual(inputs, [1, 1, 1]) == pytest.approx(-0.75)


def test_ramp_that_chatters_or_is_short_fails():
    with pytest.raises(pm.MeasureError):
        cb.ramp_residual([1.0, 2.0, 3.0], [0, 1, 0])
    with pytest.raises(pm.MeasureError):
        cb.ramp_residual([1.0], [0])
    with pytest.raises(pm.MeasureError):
        cb.ramp_residual([1.0, 2.0], [0, 2])


# DECISION MARGIN

def decision_waves(differences_mv, lclk_falls=1):
    """Bit lines and LCLK over one read every two cycles, each read's BLB - BLA held through it."""
    span = cb.READ_CYCLES * cb.PERIOD
    time = np.arange(0.0, (len(differences_mv) + 1) * span, 0.5e-9) + cb.FIRST_EDGE
    read = np.floor((time - cb.FIRST_EDGE) / span).astype(int)
    difference = np.array([differences_mv[min(k, len(differences_mv) - 1)] for k in read]) * 1e-3
    phase = (time - cb.FIRST_EDGE) % span
    lclk = np.where(phase < cb.DECISION, 1.8, 0.0)
    if lclk_falls == 0:
        lclk[:] = 1.8
    return time, {"bla": 1.0 - difference / 2, "blb": 1.0 + difference / 2, "lclk": lclk}


def judged_reads(expected_bits):
    return [{"read": cb.Read(0, expected=bit), "edge": cb.READ_CYCLES * n} for n, bit in enumerate(expected_bits)]


def test_decision_margin_known_answer():
    time, wave = decision_waves([20.0, -18.0, 25.0])
    reads = judged_reads([1, 0, 1])
    assert cb.decision_margin(time, wave, reads, 1.8) == pytest.approx(18e-3, abs=1e-6)


def test_decision_margin_wrong_sign_is_negative():
    time, wave = decision_waves([20.0, 18.0])
    # the second read expects side B ahead, so its 18 mV the other way counts against it
    assert cb.decision_margin(time, wave, judged_reads([1, 0]), 1.8) == pytest.approx(-18e-3, abs=1e-6)
    assert cb.decision_margin(time, wave, judged_reads([0, 1]), 1.8) == pytest.approx(-20e-3, abs=1e-6)


def test_decision_margin_without_decision_fails():
    time, wave = decision_waves([20.0, 18.0], lclk_falls=0)
    with pytest.raises(pm.MeasureError):
        cb.decision_margin(time, wave, judged_reads([1, 0]), 1.8)
    time, wave = decision_waves([20.0])
    with pytest.raises(pm.MeasureError):
        cb.decision_margin(time, wave, [], 1.8)


def test_decision_common_known_answer():
    time, wave = decision_waves([20.0, -18.0])
    wave["bla"] = wave["bla"] - 0.1 * (time > cb.FIRST_EDGE + cb.READ_CYCLES * cb.PERIOD)
    # the second read's bit lines sit 50 mV lower in common mode at its decision
    assert cb.decision_common(time, wave, judged_reads([1, 0]), 1.8) == pytest.approx(0.95, abs=1e-6)
