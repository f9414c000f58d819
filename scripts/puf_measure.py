import numpy as np


class MeasureError(Exception):
    pass


NOISE_LOW_HZ = 1e3               # about a millisecond from calibration to a read
DECISION_NS = 4.0                # LCLK falling to DOUT sampled, as in the trim bench
READS_BY_BIT = (3, 3, 1, 1, 1)   # the controller's reads at bits 0 to 4 of a search


# WAVEFORMS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, which repeats the time column before every vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def sample(time, values, at):
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(at, time, values)


def crossings(time, values, level, rising=True):
    """Times at which the waveform crosses level upwards (or downwards), interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def count_between(times, start, end):
    """Number of event times strictly inside (start, end)."""
    times = np.asarray(times, dtype=float)
    return int(np.count_nonzero((times > start) & (times < end)))


def logic(values, vdd):
    """Logic levels of sampled voltages; anything between 30 % and 70 % of the supply is undecided."""
    values = np.atleast_1d(values)
    undecided = (values > 0.3 * vdd) & (values < 0.7 * vdd)
    if np.any(undecided):
        raise MeasureError(f"undecided logic level {values[undecided][0]:.3f} V")
    return (values >= 0.7 * vdd).astype(int)


# DECISIONS

def flip_point(inputs, decisions):
    """Input at which a ramp's decisions change from one value to the other, halfway between reads.

    The ramp must change its decision exactly once, so a search that never crossed or a
    comparator that chattered gives an error and not a figure.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size != decisions.size or inputs.size < 2:
        raise MeasureError("a ramp needs two or more reads, one input each")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("ramp inputs must rise")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise MeasureError("decisions must be 0 or 1")
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size != 1:
        raise MeasureError(f"ramp changed its decision {changes.size} times")
    k = changes[0]
    return 0.5 * (inputs[k] + inputs[k + 1])


def majority(bits):
    bits = list(bits)
    if len(bits) % 2 == 0 or any(b not in (0, 1) for b in bits):
        raise MeasureError("majority needs an odd number of 0/1 reads")
    return int(sum(bits) > len(bits) // 2)


def worst_abs(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to take the worst of")
    return float(np.max(np.abs(values)))


# TRIM SEARCH

def search_code(reads_one, bits=5):
    """Successive approximation as the controller runs it: each bit is set and then cleared
    when the amplifier reads 1 (side A ahead) at the trial code."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not reads_one(trial):
            code = trial
    return code


def replay_search(offset_by_code, bits=5):
    """Code that the search ends on, given the offset that each code leaves at the gates.

    A positive offset favours side A, so a noise-free read of a balanced input is 1 there.
    """
    offset_by_code = np.asarray(offset_by_code, dtype=float)
    if offset_by_code.size != 1 << bits:
        raise MeasureError(f"need one offset for each of {1 << bits} codes")
    return search_code(lambda code: offset_by_code[code] > 0, bits)


def replay_noisy_search(offset_by_code, noise_mv, rng, bits=5):
    """Code that one search ends on when every read adds a normal noise of noise_mv rms and
    a bit is decided by the majority of its reads."""
    offset_by_code = np.asarray(offset_by_code, dtype=float)
    if offset_by_code.size != 1 << bits:
        raise MeasureError(f"need one offset for each of {1 << bits} codes")

    def reads_one(trial):
        reads = READS_BY_BIT[(trial & -trial).bit_length() - 1]
        ones = np.count_nonzero(offset_by_code[trial] + rng.normal(0.0, noise_mv, reads) > 0)
        return ones > reads // 2

    return search_code(reads_one, bits)


# READ NOISE

def integrated_rms(path, high_hz=np.inf):
    """rms of a noise density written by wrdata, from NOISE_LOW_HZ up to high_hz."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected a finite noise density")
    frequency, density = data[:, 0], data[:, 1]
    band = (frequency >= NOISE_LOW_HZ) & (frequency <= high_hz)
    if band.sum() < 10 or np.any(density[band] <= 0):
        raise MeasureError(f"{path}: the noise density is missing or not positive in the band")
    return float(np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])))
