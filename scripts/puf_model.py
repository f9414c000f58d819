import dataclasses
import json
from pathlib import Path

import numpy as np

import puf_measure as pm

TEMPERATURES_C = (-40.0, 25.0, 125.0)
SUPPLIES_V = (1.62, 1.8, 1.98)
ENROL_POINT = (1, 1)             # 25 C, 1.8 V
CELLS = 4096
COLUMN = 16                      # cells that share one sense amplifier
ARRAY_SEEDS = tuple(range(1, 17))
TRIM_BITS = 5
EXCURSION_K = max(abs(celsius - TEMPERATURES_C[ENROL_POINT[0]]) for celsius in TEMPERATURES_C)

# ASSUMPTIONS
# The kit's mismatch is a threshold shift alone, so these three come from published data and are
# labelled wherever a figure uses them.
# - sigma(dbeta/beta) of the pair is the n-channel A_beta of 2.3 %um in M. J. M. Pelgrom et al.,
#   "Matching properties of MOS transistors" (IEEE JSSC 24(5), 1989, section on the current factor
#   and its table of process parameters), scaled by 1/sqrt(W L) to 0.42 um x 0.15 um. It is an old
#   process's figure, so it is pessimistic here. The value has not been checked against the table.
# - sigma(kappa) is bounded by silicon. Of the unscreened cells of a 90 nm two-stage PUF, 5.2 % on
#   average read differently after a temperature shift ("Report on novel cell and architecture
#   concepts based on technology dependent research", HINT deliverable D2.1, 2014, section 2.3.4).
#   The report does not state that measurement's excursion, so we charge the whole of it to a
#   drift of X over the largest excursion from enrolment here: sigma(kappa) = tan(0.052 pi)
#   sigma_X / 100 K. It is drawn independent of the threshold mismatch, because the correlated
#   part only scales X and never flips a bit.
# - sigma(nu), the temperature coefficient of a pair's dbeta/beta, takes the mobility's
#   temperature exponent of 1.5 (mu ~ T^-1.5, Y. Tsividis, "Operation and Modeling of the MOS
#   Transistor", section on the temperature dependence of the mobility) and lets it differ between
#   the two devices by the same relative sigma as the current factor: sigma(nu) = 1.5
#   sigma(dbeta/beta) / T0. The silicon figure above already holds every drift, so keeping this
#   term counts the mobility's share twice and makes the bound conservative.
A_BETA_PCT_UM = 2.3
CELL_AREA_UM2 = 0.42 * 0.15
SIGMA_BETA = A_BETA_PCT_UM / 100 / np.sqrt(CELL_AREA_UM2)
UNSCREENED_FLIP_SHARE = 0.052    # mean over temperature shifts, section 2.3.4
UNSCREENED_FLIP_SHARE_PEAK = 0.065    # largest error in the same section
MOBILITY_EXPONENT = 1.5
T0_K = 298.15
SIGMA_NU_PER_K = MOBILITY_EXPONENT * SIGMA_BETA / T0_K

BER_LIMIT = 0.01
KAPPA_SWEEP_MV_PER_K = np.round(np.arange(0.05, 0.351, 0.025), 3)
ICC_RESAMPLES = 200
ICC_SEED = 1


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    sigma_vth_mv: float          # pair threshold mismatch at the gates
    sigma_reference_mv: float    # reference pair's own offset, taken with both signs by the searches
    skew_mv: float               # s = V_GA - V_GB in SKP at enrolment
    m_mv: np.ndarray             # m(T, V), indexed [temperature, supply]
    lsb_mv: np.ndarray           # trim step at the gates, [temperature, supply]
    noise_mv: np.ndarray         # rms noise at the gates of one read, [temperature, supply]
    sigma_beta: float = 0.0      # pair (dbeta/beta), relative
    sigma_kappa_mv_per_k: float = 0.0
    sigma_nu_per_k: float = 0.0  # temperature coefficient of the pair's dbeta/beta, 1/K

    def __post_init__(self):
        grid = (len(TEMPERATURES_C), len(SUPPLIES_V))
        for name in ("m_mv", "lsb_mv", "noise_mv"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != grid:
                raise ModelError(f"{name} must have shape {grid}, not {value.shape}")
            object.__setattr__(self, name, value)
        for name in ("sigma_vth_mv", "sigma_reference_mv", "skew_mv", "sigma_beta", "sigma_kappa_mv_per_k",
                     "sigma_nu_per_k"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"{name} = {value} is not a finite, non-negative number")
        for name in ("m_mv", "lsb_mv", "noise_mv"):
            value = getattr(self, name)
            if not np.all(np.isfinite(value)) or np.any(value < 0):
                raise ModelError(f"{name} holds values that are not finite and non-negative")
        if self.sigma_vth_mv == 0 or self.skew_mv == 0:
            raise ModelError("sigma_vth_mv and skew_mv must be above zero")

    def kit_only(self):
        return dataclasses.replace(self, sigma_beta=0.0, sigma_kappa_mv_per_k=0.0, sigma_nu_per_k=0.0)


def drift_bound_mv_per_k(sigma_x_mv, flip_share=UNSCREENED_FLIP_SHARE):
    """sigma(kappa) at which flip_share of unscreened cells read differently at the largest
    excursion from enrolment. With X ~ N(0, sigma_X) and a drift D ~ N(0, sigma_D), sign(X + D)
    differs from sign(X) with probability arctan(sigma_D / sigma_X) / pi."""
    if not 0 < flip_share < 0.5 or not np.isfinite(sigma_x_mv) or sigma_x_mv <= 0:
        raise ModelError("the flip share must lie between 0 and 0.5 and sigma_X above zero")
    return float(np.tan(np.pi * flip_share) * sigma_x_mv / EXCURSION_K)


# ARRAY

def draw_array(parameters, rng, cells=CELLS, column=COLUMN):
    if cells <= 0 or cells % column:
        raise ModelError(f"{cells} cells do not fill whole columns of {column}")
    return {
        "dvth": rng.normal(0.0, parameters.sigma_vth_mv, cells),
        "kappa": rng.normal(0.0, parameters.sigma_kappa_mv_per_k, cells),
        "beta": rng.normal(0.0, parameters.sigma_beta, cells),
        "nu": rng.normal(0.0, parameters.sigma_nu_per_k, cells),
        "reference": rng.normal(0.0, parameters.sigma_reference_mv, cells // column),
    }


def mismatch(array, parameters, point):
    """X_i(T) = dVth_i + kappa_i (T - T0) + m(T, V) ((dbeta/beta)_i + nu_i (T - T0)), in mV at
    the gates."""
    t, v = point
    rise = TEMPERATURES_C[t] - TEMPERATURES_C[ENROL_POINT[0]]
    beta = array["beta"] + array["nu"] * rise
    return array["dvth"] + array["kappa"] * rise + parameters.m_mv[t, v] * beta


# CALIBRATION

def search(seen, noise_mv, rng, columns, bits=TRIM_BITS):
    """Codes that the controller's search ends on in every column at once. seen(codes) gives the
    offset at the gates that each column's reference pair meets at its trial code, and each bit
    takes the majority of READS_BY_BIT reads with normal noise, as replay_noisy_search does for
    one column."""
    codes = np.zeros(columns, dtype=int)
    for bit in reversed(range(bits)):
        trial = codes | (1 << bit)
        reads = pm.READS_BY_BIT[bit]
        ones = np.count_nonzero(seen(trial)[:, None] + rng.normal(0.0, noise_mv, (columns, reads)) > 0, axis=1)
        codes = np.where(ones > reads // 2, codes, trial)
    return codes


def calibrate(pair_mv, zero_code, lsb_mv, noise_mv, rng, bits=TRIM_BITS):
    """Offset r left at the gates of each column after the two searches, with an ideal DAC whose
    offset crosses zero at zero_code and a CAL bit of half an LSB towards side B.

    The reference pair's own offset enters the straight search as +p and the exchanged one as
    -p. The mean of the two codes is applied, with CAL high when their sum is odd.
    """
    pair_mv, zero_code = np.asarray(pair_mv, dtype=float), np.asarray(zero_code, dtype=float)
    cal = lsb_mv / 2

    def offset(codes):
        return lsb_mv * (codes - zero_code)

    straight = search(lambda codes: offset(codes) + pair_mv - cal, noise_mv, rng, pair_mv.size, bits)
    exchanged = search(lambda codes: offset(codes) - pair_mv - cal, noise_mv, rng, pair_mv.size, bits)
    total = straight + exchanged
    return offset((total + 1) // 2) - np.where(total % 2, cal, 0.0)


def residual(array, parameters, point, rng, column=COLUMN):
    """r_k(T, V) of each cell's amplifier after the calibration that runs at every power-up. The
    amplifier's offset is drawn anew each time, uniformly over the DAC's range."""
    t, v = point
    top_code = (1 << TRIM_BITS) - 1
    zero_code = top_code * rng.random(array["reference"].size)
    r = calibrate(array["reference"], zero_code, parameters.lsb_mv[t, v], parameters.noise_mv[t, v], rng)
    return np.repeat(r, column)


def decide(x, skew, r, noise):
    """D = sign(X + V_GA - V_GB + r + n), as 1 for side A ahead."""
    return (np.asarray(x) + skew + r + noise > 0).astype(int)


def enrol(x, r, skew, noise_mv, rng):
    """Reads at +s and -s. A cell is kept when both agree, and its bit is that value."""
    plus = decide(x, skew, r, rng.normal(0.0, noise_mv, np.size(x)))
    minus = decide(x, -skew, r, rng.normal(0.0, noise_mv, np.size(x)))
    keep = plus == minus
    return keep, plus


# FIGURES

def flip_rate(bits, enrolled, keep):
    bits, enrolled, keep = (np.asarray(a) for a in (bits, enrolled, keep))
    if bits.shape != enrolled.shape or bits.shape != keep.shape or bits.ndim != 1:
        raise ModelError("bits, enrolled bits and mask must be vectors of one length")
    if not keep.any():
        raise ModelError("no cell is kept")
    return float(np.mean(bits[keep.astype(bool)] != enrolled[keep.astype(bool)]))


def worst(rates):
    rates = np.asarray(rates, dtype=float)
    if rates.size == 0 or not np.all(np.isfinite(rates)):
        raise ModelError("no finite rate to take the worst of")
    return float(rates.max())


def one_way_icc(sizes, sums, squares):
    """ICC(1) of a one-way analysis of variance from each group's size, sum and sum of squares,
    along the last axis."""
    total = sizes.sum(axis=-1)
    groups = sizes.shape[-1]
    between = (sums ** 2 / sizes).sum(axis=-1) - sums.sum(axis=-1) ** 2 / total
    within = squares.sum(axis=-1) - (sums ** 2 / sizes).sum(axis=-1)
    mean_between = between / (groups - 1)
    mean_within = within / (total - groups)
    size = (total - (sizes ** 2).sum(axis=-1) / total) / (groups - 1)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (mean_between - mean_within) / (mean_between + (size - 1) * mean_within)


def intraclass_correlation(bits, groups, resamples=ICC_RESAMPLES, seed=ICC_SEED):
    """Signed ICC(1) of bits grouped by column, for groups of any size, and its standard error
    from a seeded bootstrap that resamples whole groups."""
    bits, groups = np.asarray(bits, dtype=float), np.asarray(groups)
    if bits.ndim != 1 or bits.shape != groups.shape or not np.all(np.isin(bits, (0.0, 1.0))):
        raise ModelError("bits must be a vector of 0 and 1 with one group label each")
    labels, index = np.unique(groups, return_inverse=True)
    if labels.size < 3 or labels.size == bits.size:
        raise ModelError("a correlation needs three groups or more and a group of two or more")
    sizes = np.bincount(index).astype(float)
    sums = np.bincount(index, weights=bits)
    icc = float(one_way_icc(sizes, sums, sums))

    if not np.isfinite(icc):
        raise ModelError("the bits do not vary, so they have no correlation")

    # A resample of a few small groups can hold bits that do not vary, and it is left out.
    rng = np.random.default_rng(seed)
    picks = rng.integers(0, labels.size, (resamples, labels.size))
    spread = one_way_icc(sizes[picks], sums[picks], sums[picks])
    spread = spread[np.isfinite(spread)]
    if spread.size < 2:
        raise ModelError("too few resamples of the bits vary")
    return icc, float(np.std(spread, ddof=1))


# ENROLMENT AND READS

def simulate(parameters, seeds=ARRAY_SEEDS, cells=CELLS, column=COLUMN):
    """Every array is enrolled at 25 C, 1.8 V, and every kept cell is read once in NORM at each
    combination of temperature and supply.

    Returns the kept share, the pooled flip rate of each point and the worst of them, each
    array's worst point and the worst array, and the ICC of the kept cells' enrolled bits
    within a column with its standard error.
    """
    if len(seeds) == 0:
        raise ModelError("no array seeds")
    points = [(t, v) for t in range(len(TEMPERATURES_C)) for v in range(len(SUPPLIES_V))]
    kept = np.zeros(len(seeds))
    flips = np.zeros((len(seeds), len(points)))
    bits, groups = [], []
    for k, seed in enumerate(seeds):
        rng = np.random.default_rng(seed)
        array = draw_array(parameters, rng, cells, column)

        x = mismatch(array, parameters, ENROL_POINT)
        r = residual(array, parameters, ENROL_POINT, rng, column)
        keep, enrolled = enrol(x, r, parameters.skew_mv, parameters.noise_mv[ENROL_POINT], rng)
        kept[k] = keep.sum()
        bits.append(enrolled[keep])
        groups.append(k * (cells // column) + np.flatnonzero(keep) // column)

        for index, point in enumerate(points):
            x = mismatch(array, parameters, point)
            r = residual(array, parameters, point, rng, column)
            read = decide(x, 0.0, r, rng.normal(0.0, parameters.noise_mv[point], cells))
            flips[k, index] = flip_rate(read, enrolled, keep) * kept[k]

    rates = flips.sum(axis=0) / kept.sum()
    by_array = [worst(row) for row in flips / kept[:, None]]
    icc, icc_se = intraclass_correlation(np.concatenate(bits), np.concatenate(groups))
    return {
        "keep": kept.sum() / (len(seeds) * cells),
        "rates": {(TEMPERATURES_C[t], SUPPLIES_V[v]): rates[k] for k, (t, v) in enumerate(points)},
        "ber": worst(rates),
        "ber_by_array": by_array,
        "ber_worst_array": worst(by_array),
        "icc": icc,
        "icc_se": icc_se,
    }


# SENSITIVITY TO SIGMA(KAPPA)

def kappa_sweep(parameters, values=KAPPA_SWEEP_MV_PER_K, seeds=ARRAY_SEEDS):
    """Pooled and worst-array bit error rates with sigma(kappa) set to each value."""
    pooled, worst_array = [], []
    for value in values:
        result = simulate(dataclasses.replace(parameters, sigma_kappa_mv_per_k=float(value)), seeds)
        pooled.append(result["ber"])
        worst_array.append(result["ber_worst_array"])
    return {"sigma_kappa_mv_per_k": [float(value) for value in values], "ber": pooled,
            "ber_worst_array": worst_array, "seeds": list(seeds)}


def break_even(parameters, sweep, limit=BER_LIMIT, resolution=1e-3):
    """sigma(kappa) in mV/K at which the pooled bit error rate reaches limit, by bisection
    between the two sweep values around it, or None when the sweep never crosses it. Every trial
    draws the same arrays as the sweep, so the rate grows smoothly with sigma(kappa)."""
    values, rates = sweep["sigma_kappa_mv_per_k"], sweep["ber"]
    seeds = tuple(sweep["seeds"])
    above = [k for k, rate in enumerate(rates) if rate >= limit]
    if not above or above[0] == 0:
        return None
    low, high = values[above[0] - 1], values[above[0]]
    while high - low > resolution:
        middle = (low + high) / 2
        if simulate(dataclasses.replace(parameters, sigma_kappa_mv_per_k=middle), seeds)["ber"] < limit:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def load_parameters(path):
    """Parameters as the model bench writes them to parameters.json."""
    try:
        values = json.loads(Path(path).read_text())
        return Parameters(**{name: np.asarray(value) if isinstance(value, list) else float(value)
                             for name, value in values.items()})
    except (OSError, ValueError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from error
