import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import puf_model as model
import puf_measure as pm

GRID = (3, 3)
CASES = Path(__file__).resolve().parent / "cases" / "model"


def parameters(**changes):
    values = dict(sigma_vth_mv=80.0, sigma_reference_mv=0.0, skew_mv=30.0, m_mv=np.full(GRID, 90.0),
                  lsb_mv=np.zeros(GRID), noise_mv=np.zeros(GRID))
    values.update(changes)
    return model.Parameters(**values)


# DECISIONS AND SELECTION

def test_decide_polarity():
    assert list(model.decide([5.0, -5.0, -5.0, -5.0], 0.0, [0.0, 0.0, 10.0, 0.0], [0, 0, 0, 6.0])) == [1, 0, 1, 1]
    assert list(model.decide([-5.0], 10.0, 0.0, 0.0)) == [1]


def test_enrol_keeps_cells_beyond_the_skew():
    rng = np.random.default_rng(1)
    x = np.array([50.0, -50.0, 20.0, -20.0, 31.0, -29.0, 25.0, 25.0])
    r = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 10.0, -10.0])
    keep, bits = model.enrol(x, r, 30.0, 0.0, rng)
    assert list(keep) == [True, True, False, False, True, False, True, False]
    assert list(bits[keep]) == [1, 0, 1, 1]


def test_mismatch_equation():
    p = parameters(m_mv=np.arange(9.0).reshape(GRID) * 10)
    array = {"dvth": np.array([10.0]), "kappa": np.array([0.1]), "beta": np.array([0.05]),
             "nu": np.array([0.0])}
    # 125 C, 1.8 V: 10 + 0.1 * 100 + 70 * 0.05
    assert model.mismatch(array, p, (2, 1)) == pytest.approx([23.5])
    # -40 C, 1.62 V: 10 - 0.1 * 65 + 0
    assert model.mismatch(array, p, (0, 0)) == pytest.approx([3.5])


def test_mobility_tempco_term():
    p = parameters(m_mv=np.full(GRID, 100.0))
    array = {"dvth": np.array([0.0, 0.0]), "kappa": np.array([0.0, 0.0]), "beta": np.array([0.0, 0.01]),
             "nu": np.array([1e-3, -1e-3])}
    # 125 C: 100 * (0 + 1e-3 * 100) and 100 * (0.01 - 1e-3 * 100)
    assert model.mismatch(array, p, (2, 1)) == pytest.approx([10.0, -9.0])
    # at the enrolment temperature the tempco adds nothing
    assert model.mismatch(array, p, (1, 0)) == pytest.approx([0.0, 1.0])


def test_residual_is_shared_by_a_column():
    p = parameters(lsb_mv=np.ones(GRID))
    array = {"reference": np.array([2.0, -3.0])}
    r = model.residual(array, p, (1, 1), np.random.default_rng(2), column=4)
    assert r.shape == (8,)
    assert np.all(r[:4] == r[0]) and np.all(r[4:] == r[4])
    assert abs(r[0] - 2.0) <= 0.5 and abs(r[4] + 3.0) <= 0.5


# FIGURES

def test_flip_rate_known_answer():
    bits = np.array([1, 0, 1, 1])
    enrolled = np.array([1, 1, 1, 0])
    keep = np.array([True, True, False, True])
    assert model.flip_rate(bits, enrolled, keep) == pytest.approx(2 / 3)
    assert model.flip_rate(bits, bits, keep) == 0.0


def test_worst_in_both_orders():
    assert model.worst([0.001, 0.004, 0.002]) == 0.004
    assert model.worst([0.002, 0.004, 0.001][::-1]) == 0.004
    assert model.worst([0.004, 0.001]) == model.worst([0.001, 0.004])


def test_column_correlation_known_answers():
    same = np.array([[1, 1], [0, 0], [1, 1], [0, 0]]).ravel()
    opposite = np.array([[1, 0], [0, 1], [1, 0], [0, 1]]).ravel()
    none = np.array([[1, 1], [1, 0], [0, 1], [0, 0]]).ravel()
    half = np.array([[1, 1]] * 3 + [[0, 0]] * 3 + [[1, 0], [0, 1]]).ravel()
    assert model.column_correlation(same, 2) == pytest.approx(1.0)
    assert model.column_correlation(opposite, 2) == pytest.approx(1.0)
    assert model.column_correlation(none, 2) == pytest.approx(0.0, abs=1e-12)
    assert model.column_correlation(half, 2) == pytest.approx(0.5)


def test_keep_and_error_rate_of_arrays():
    # Noise-free and with the kit alone, no kept cell can flip, and the kept share is the
    # Gaussian tail beyond the skew.
    p = parameters(sigma_vth_mv=60.0, skew_mv=30.0)
    result = model.simulate(p, seeds=(1, 2, 3, 4))
    assert result["keep"] == pytest.approx(2 * norm.sf(0.5), abs=0.01)
    assert result["ber"] == 0.0
    assert result["correlation"] < 0.05

    # A threshold drift of sigma 20 mV between 25 C and 125 C flips some kept cells there only.
    drifting = parameters(sigma_vth_mv=60.0, skew_mv=30.0, sigma_kappa_mv_per_k=0.2)
    result = model.simulate(drifting, seeds=(1, 2))
    hot, cold = result["rates"][(125.0, 1.8)], result["rates"][(25.0, 1.8)]
    assert hot > 0.001 and cold == 0.0
    assert result["ber"] == hot or result["ber"] == result["rates"][(-40.0, 1.8)]


# GARBLED INPUT

def test_garbled_parameters_fail():
    with pytest.raises(model.ModelError):
        parameters(sigma_vth_mv=float("nan"))
    with pytest.raises(model.ModelError):
        parameters(m_mv=np.ones((2, 3)))
    with pytest.raises(model.ModelError):
        parameters(noise_mv=np.full(GRID, np.nan))
    with pytest.raises(model.ModelError):
        model.simulate(parameters(), seeds=())


def test_garbled_figures_fail():
    with pytest.raises(model.ModelError):
        model.worst([])
    with pytest.raises(model.ModelError):
        model.worst([0.1, float("nan")])
    with pytest.raises(model.ModelError):
        model.flip_rate([1, 0], [1, 0, 1], [True, True, True])
    with pytest.raises(model.ModelError):
        model.flip_rate([1, 0], [1, 0], [False, False])
    with pytest.raises(model.ModelError):
        model.column_correlation(np.ones(10), 4)
    with pytest.raises(model.ModelError):
        model.column_correlation(np.ones(16), 2)


# BENCH RESULTS

def test_integrated_rms_known_answer(tmp_path):
    path = tmp_path / "noise.txt"
    frequency = np.logspace(2, 9, 141)
    np.savetxt(path, np.column_stack([frequency, np.full(frequency.size, 1e-6)]))
    # a flat 1 uV/rtHz from 1 kHz to 1 MHz
    assert pm.integrated_rms(path, 1e6) == pytest.approx(1e-6 * np.sqrt(1e6 - 1e3), rel=1e-9)
    path.write_text("1 2\n3 x\n")
    with pytest.raises(pm.MeasureError):
        pm.integrated_rms(path)


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    p = parameters(sigma_beta=0.09, sigma_kappa_mv_per_k=0.1, sigma_nu_per_k=4e-4, skew_mv=31.0)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({field.name: np.asarray(getattr(p, field.name)).tolist()
                                for field in dataclasses.fields(p)}))
    loaded = model.load_parameters(path)
    assert loaded.skew_mv == 31.0 and loaded.sigma_nu_per_k == 4e-4
    assert np.array_equal(loaded.m_mv, p.m_mv)


def test_parameters_missing_field_fail():
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / "parameters_missing_skew.json")
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / "no_such_file.json")
