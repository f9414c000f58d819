import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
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


def kept_flip_share(sigma_x, skew, sigma_drift):
    """Share of cells with |X| > s whose X + D changes sign, for D ~ N(0, sigma_drift)."""
    tail = quad(lambda x: norm.pdf(x, scale=sigma_x) * norm.sf(x / sigma_drift), skew, np.inf)[0]
    return tail / norm.sf(skew / sigma_x)


def on_grid(point, value):
    grid = np.zeros(GRID)
    grid[point] = value
    return grid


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


def test_draws_have_their_sigmas():
    p = parameters(sigma_vth_mv=60.0, sigma_reference_mv=0.5, sigma_beta=0.09, sigma_kappa_mv_per_k=0.13,
                   sigma_nu_per_k=4e-4)
    array = model.draw_array(p, np.random.default_rng(3), cells=16 * 4096)
    assert np.std(array["dvth"]) == pytest.approx(60.0, rel=0.02)
    assert np.std(array["kappa"]) == pytest.approx(0.13, rel=0.02)
    assert np.std(array["beta"]) == pytest.approx(0.09, rel=0.02)
    assert np.std(array["nu"]) == pytest.approx(4e-4, rel=0.02)
    assert array["reference"].size == 4096
    assert np.std(array["reference"]) == pytest.approx(0.5, rel=0.05)


# CALIBRATION

def test_search_matches_the_replay_of_one_column():
    rng = np.random.default_rng(4)
    tables = np.sort(rng.normal(0.0, 10.0, (300, 32)), axis=1)
    searched = model.search(lambda codes: tables[np.arange(300), codes], 0.0, rng, 300)
    assert list(searched) == [pm.replay_search(table) for table in tables]

    # With noise of about one LSB the codes spread as the replay's do, which needs the same
    # reads at each bit.
    table = 1.2 * (np.arange(32) - 13.4)
    count = 4000
    replayed = np.bincount([pm.replay_noisy_search(table, 1.5, rng) for _ in range(count)], minlength=32)
    searched = np.bincount(model.search(lambda codes: table[codes], 1.5, rng, count), minlength=32)
    assert 0.5 * np.abs(replayed - searched).sum() / count < 0.03


def test_calibration_cancels_the_reference_pair():
    # Noise-free, the straight search meets +p and the exchanged one -p, so the mean of the two
    # codes leaves at most half an LSB whatever p is. Zero codes stay clear of the range's ends.
    rng = np.random.default_rng(5)
    lsb = 1.3
    pair = rng.uniform(-4 * lsb, 4 * lsb, 20000)
    zero = rng.uniform(6, 25, 20000)
    r = model.calibrate(pair, zero, lsb, 0.0, rng)
    assert np.max(np.abs(r)) <= lsb / 2 + 1e-9
    assert abs(np.mean(r)) < 0.01 * lsb

    # With p = 0 both codes agree, CAL stays low and r is the rounding of the zero code.
    r = model.calibrate(np.zeros(20000), zero, lsb, 0.0, rng)
    assert np.max(np.abs(r)) <= lsb / 2 + 1e-9
    assert np.std(r) == pytest.approx(lsb / np.sqrt(12), rel=0.03)


def test_residual_is_shared_by_a_column():
    p = parameters(lsb_mv=np.arange(1.0, 10.0).reshape(GRID))
    array = {"reference": np.zeros(4096)}
    r = model.residual(array, p, (2, 0), np.random.default_rng(2), column=4)
    assert r.shape == (4 * 4096,)
    columns = r.reshape(-1, 4)
    assert np.all(columns == columns[:, :1])
    # 125 C, 1.62 V has an LSB of 7 mV
    assert np.max(np.abs(r)) <= 3.5 + 1e-9
    assert np.std(columns[:, 0]) == pytest.approx(7 / np.sqrt(12), rel=0.05)


def test_read_noise_spreads_the_residual():
    p = parameters(lsb_mv=np.full(GRID, 1.3), noise_mv=on_grid((1, 1), 1.5))
    array = {"reference": np.zeros(4096)}
    quiet = model.residual(array, p, (1, 0), np.random.default_rng(6), column=1)
    noisy = model.residual(array, p, (1, 1), np.random.default_rng(6), column=1)
    assert np.std(quiet) == pytest.approx(1.3 / np.sqrt(12), rel=0.05)
    assert np.std(noisy) > 1.5 * np.std(quiet)


# SILICON BOUND ON THE DRIFT

def test_drift_bound_known_answer():
    assert model.EXCURSION_K == 100.0
    bound = model.drift_bound_mv_per_k(79.0)
    assert bound == pytest.approx(np.tan(0.052 * np.pi) * 0.79)
    assert bound == pytest.approx(0.1305, abs=5e-4)

    # Unscreened cells with that drift over 100 K flip in 5.2 % of cases.
    rng = np.random.default_rng(7)
    x = rng.normal(0.0, 79.0, 400000)
    drift = rng.normal(0.0, 100 * bound, x.size)
    assert np.mean(np.sign(x + drift) != np.sign(x)) == pytest.approx(0.052, abs=0.002)

    with pytest.raises(model.ModelError):
        model.drift_bound_mv_per_k(79.0, 0.6)
    with pytest.raises(model.ModelError):
        model.drift_bound_mv_per_k(0.0)


# FIGURES

def test_flip_rate_known_answer():
    bits = np.array([1, 0, 1, 1])
    enrolled = np.array([1, 1, 1, 0])
    keep = np.array([True, True, False, True])
    assert model.flip_rate(bits, enrolled, keep) == pytest.approx(2 / 3)
    assert model.flip_rate(bits, bits, keep) == 0.0


def test_worst_finds_the_peak_anywhere():
    assert model.worst([0.004, 0.001, 0.002]) == 0.004
    assert model.worst([0.001, 0.004, 0.002]) == 0.004
    assert model.worst([0.001, 0.002, 0.004]) == 0.004
    for position in range(9):
        rates = np.full(9, 0.001)
        rates[position] = 0.004
        assert model.worst(rates) == 0.004


def test_icc_known_answers():
    # groups [1, 1], [0, 0, 0, 1] and [1, 0, 1]: MSB = 261/648, MSW = 17/72, n0 = 26/9
    bits = [1, 1, 0, 0, 0, 1, 1, 0, 1]
    groups = [0, 0, 1, 1, 1, 1, 2, 2, 2]
    assert model.intraclass_correlation(bits, groups)[0] == pytest.approx(54 / 275)

    # each group reads alike, in groups of unequal sizes
    sizes = [3, 5, 2, 7, 4, 6]
    bits = np.concatenate([np.full(n, k % 2) for k, n in enumerate(sizes)])
    groups = np.repeat(np.arange(len(sizes)), sizes)
    assert model.intraclass_correlation(bits, groups)[0] == pytest.approx(1.0)

    # each group of four holds two ones
    bits = np.tile([1, 0, 0, 1], 50)
    groups = np.repeat(np.arange(50), 4)
    assert model.intraclass_correlation(bits, groups)[0] == pytest.approx(-1 / 3)


def random_groups(rng, count):
    sizes = rng.integers(6, 17, count)
    return sizes, np.repeat(np.arange(count), sizes)


def test_icc_of_independent_bits_is_zero():
    rng = np.random.default_rng(8)
    sizes, groups = random_groups(rng, 4096)
    icc, error = model.intraclass_correlation(rng.integers(0, 2, groups.size), groups)
    assert abs(icc) < 3 * error

    # The large-sample error of ICC(1) at zero is sqrt(2 / (n0 (n0 - 1) (k - 1))).
    n0 = (sizes.sum() - (sizes ** 2).sum() / sizes.sum()) / (sizes.size - 1)
    assert error == pytest.approx(np.sqrt(2 / (n0 * (n0 - 1) * (sizes.size - 1))), rel=0.15)


def test_icc_of_a_shared_component():
    # With a shared by a group, the bits [a + b > 0] correlate by (2/pi) arcsin(rho).
    rng = np.random.default_rng(9)
    rho = 0.3
    sizes, groups = random_groups(rng, 4096)
    shared = rng.normal(0.0, np.sqrt(rho), sizes.size)
    bits = (shared[groups] + rng.normal(0.0, np.sqrt(1 - rho), groups.size) > 0).astype(int)
    icc, error = model.intraclass_correlation(bits, groups)
    assert icc == pytest.approx(2 / np.pi * np.arcsin(rho), abs=4 * error)
    assert error < 0.02


def test_icc_standard_error_matches_its_spread():
    rng = np.random.default_rng(10)
    estimates, errors = [], []
    for _ in range(300):
        sizes, groups = random_groups(rng, 400)
        icc, error = model.intraclass_correlation(rng.integers(0, 2, groups.size), groups, resamples=100,
                                                  seed=int(rng.integers(1 << 30)))
        estimates.append(icc)
        errors.append(error)
    assert np.mean(errors) == pytest.approx(np.std(estimates, ddof=1), rel=0.15)


# ARRAYS

def test_keep_known_answer():
    # Noise-free and with the kit alone, no kept cell can flip, and the kept share is the
    # Gaussian tail beyond the skew.
    result = model.simulate(parameters(sigma_vth_mv=60.0, skew_mv=30.0))
    assert result["keep"] == pytest.approx(2 * norm.sf(0.5), abs=0.006)
    assert result["ber"] == 0.0 and result["ber_worst_array"] == 0.0


def test_enrolment_noise_known_answer():
    # With noise at enrolment alone, a cell at X reads 1 at +s with chance Phi((X + s) / sigma_n)
    # and at -s with chance Phi((X - s) / sigma_n). A kept cell whose two reads agree against
    # sign(X) then flips at every later noise-free read.
    def chances(x):
        plus, minus = norm.cdf((x + 30.0) / 20.0), norm.cdf((x - 30.0) / 20.0)
        return plus * minus + (1 - plus) * (1 - minus), (1 - plus) * (1 - minus)

    keep = quad(lambda x: norm.pdf(x, scale=60.0) * chances(x)[0], -np.inf, np.inf)[0]
    wrong = 2 * quad(lambda x: norm.pdf(x, scale=60.0) * chances(x)[1], 0.0, np.inf)[0]
    result = model.simulate(parameters(sigma_vth_mv=60.0, skew_mv=30.0, noise_mv=on_grid((1, 1), 20.0)))
    assert result["keep"] == pytest.approx(keep, abs=0.006)
    assert result["rates"][(125.0, 1.98)] == pytest.approx(wrong / keep, rel=0.2)


DRIFTS = {
    "threshold": dict(m_mv=np.zeros(GRID), sigma_kappa_mv_per_k=0.2),
    "current factor": dict(m_mv=np.array([[0.0] * 3, [0.0] * 3, [200.0] * 3]), sigma_beta=0.1),
    "mobility tempco": dict(m_mv=np.full(GRID, 100.0), sigma_nu_per_k=2e-3),
}


@pytest.mark.parametrize("term", DRIFTS)
def test_ber_known_answer(term):
    # Each term moves X by N(0, 20 mV) from 25 C to 125 C, and the two that grow with T - T0 by
    # N(0, 13 mV) at -40 C. A kept cell (|X| > s) then flips with the share below.
    expected = kept_flip_share(60.0, 30.0, 20.0)
    assert expected == pytest.approx(0.01032, abs=5e-5)
    cold = 0.0 if term == "current factor" else kept_flip_share(60.0, 30.0, 13.0)
    result = model.simulate(parameters(sigma_vth_mv=60.0, skew_mv=30.0, **DRIFTS[term]))
    for supply in model.SUPPLIES_V:
        assert result["rates"][(125.0, supply)] == pytest.approx(expected, rel=0.2)
        assert result["rates"][(25.0, supply)] == 0.0
        assert result["rates"][(-40.0, supply)] == pytest.approx(cold, rel=0.5)
    assert result["ber"] == pytest.approx(expected, rel=0.2)
    assert result["ber"] == max(result["rates"].values())


@pytest.mark.parametrize("point", [(0, 0), (1, 0), (2, 2)])
def test_ber_is_the_worst_of_every_point(point):
    # Read noise of 20 mV at one point alone gives the same known answer there and nothing elsewhere.
    result = model.simulate(parameters(sigma_vth_mv=60.0, skew_mv=30.0, noise_mv=on_grid(point, 20.0)))
    noisy = (model.TEMPERATURES_C[point[0]], model.SUPPLIES_V[point[1]])
    assert result["rates"][noisy] == pytest.approx(kept_flip_share(60.0, 30.0, 20.0), rel=0.2)
    assert all(rate == 0.0 for key, rate in result["rates"].items() if key != noisy)
    assert result["ber"] == result["rates"][noisy]
    assert len(result["ber_by_array"]) == len(model.ARRAY_SEEDS)
    assert result["ber_worst_array"] == max(result["ber_by_array"]) > result["ber"]


def test_icc_of_arrays():
    quiet = model.simulate(parameters(sigma_vth_mv=60.0))
    assert abs(quiet["icc"]) < 4 * quiet["icc_se"]

    # An LSB of 40 mV leaves each column a shared residual of up to 20 mV.
    shared = model.simulate(parameters(sigma_vth_mv=60.0, lsb_mv=np.full(GRID, 40.0)), seeds=(1, 2, 3, 4))
    assert shared["icc"] > 5 * shared["icc_se"]


def test_break_even_known_answer():
    # In the setting of the threshold's known answer, 1 % is reached at sigma(kappa) = 0.1985 mV/K.
    p = parameters(sigma_vth_mv=60.0, skew_mv=30.0, m_mv=np.zeros(GRID))
    sweep = model.kappa_sweep(p, values=(0.1, 0.15, 0.25, 0.3))
    assert sweep["ber"] == sorted(sweep["ber"])
    assert model.break_even(p, sweep) == pytest.approx(0.1985, abs=0.01)
    assert model.break_even(p, model.kappa_sweep(p, values=(0.05, 0.1), seeds=(1,))) is None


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
    groups = np.repeat(np.arange(4), 4)
    with pytest.raises(model.ModelError):
        model.intraclass_correlation(np.ones(16), groups)
    with pytest.raises(model.ModelError):
        model.intraclass_correlation(np.tile([0, 1, 2, 1], 4), groups)
    with pytest.raises(model.ModelError):
        model.intraclass_correlation(np.tile([0, 1, np.nan, 1], 4), groups)
    with pytest.raises(model.ModelError):
        model.intraclass_correlation(np.tile([0, 1, 1, 1], 4), groups[:-1])
    with pytest.raises(model.ModelError):
        model.intraclass_correlation([0, 1, 1, 0], [0, 0, 1, 1])
    with pytest.raises(model.ModelError):
        model.intraclass_correlation([0, 1, 1, 0], [0, 1, 2, 3])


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
