import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import puf_measure as pm
import trim_bench as tb


def log_text(amplifier_mv=-1.0, pair_mv=0.4, lsb_mv=1.1, drop=None, extra=()):
    """A trim log as the deck echoes it, for an amplifier offset a, a pair offset x and an ideal DAC."""
    offset = amplifier_mv + (np.arange(tb.CODES) - 15.5) * lsb_mv
    straight = -(pair_mv + offset)
    exchanged = offset - pair_mv
    lines = [f"flip 0 {code} {straight[code] / 1e3:.9g}" for code in range(tb.CODES)]
    lines += [f"flip 1.000000e+00 {code} {exchanged[code] / 1e3:.9g}" for code in tb.EXCHANGED_CODES]
    lines += [f"flip 2 {tb.START_CODE} {(straight[tb.START_CODE] + lsb_mv / 2) / 1e3:.9g}"]
    lines += ["crossing            =  1.0e-04", "crossing 0 1e-04", "crossing 1 -2e-04", "gain 9.1",
              "latch_split 0.011", "undecided 0"]
    if drop is not None:
        lines.pop(drop)
    return "\n".join(list(lines) + list(extra)) + "\n"


def test_known_offsets():
    figures = tb.trim_figures(tb.parse_flips(log_text()), 0.0)
    assert figures["reference_pair_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["lsb_mv"] == pytest.approx(1.1, abs=1e-6)
    assert figures["offset_before_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["cal_shift_mv"] == pytest.approx(0.55, abs=1e-6)
    assert figures["offset_preamp_mv"] == pytest.approx(-0.15, abs=1e-6)
    assert figures["best_code"] in (15, 16)


def test_numbers_in_any_format():
    flips = tb.parse_flips(log_text())
    assert flips["exchanged"][0] == pytest.approx(-1.0 + (0 - 15.5) * 1.1 - 0.4, abs=1e-6)


def test_missing_flip_fails():
    with pytest.raises(pm.MeasureError, match="missing"):
        tb.parse_flips(log_text(drop=5))


def test_garbled_line_fails():
    with pytest.raises(pm.MeasureError, match="garbled"):
        tb.parse_flips(log_text(extra=["flip 0 16 0.1e-3 gmin"]))
    with pytest.raises(pm.MeasureError, match="garbled"):
        tb.parse_flips(log_text(extra=["flip 7 16 0.1e-3"]))
    with pytest.raises(pm.MeasureError, match="garbled"):
        tb.parse_flips(log_text(extra=["crossing 0 stepping"]))


def test_missing_count_fails():
    with pytest.raises(pm.MeasureError, match="undecided"):
        tb.parse_flips(log_text(drop=-1))


@pytest.mark.parametrize("amplifier_mv, pair_mv", [(-1.0, 0.4), (2.3, -1.5), (0.2, 1.2), (-6.0, -0.9)])
def test_pair_offset_cancelled(amplifier_mv, pair_mv):
    """The straight and exchanged searches straddle the amplifier's offset, so the mean code
    leaves no more than half an LSB whatever the pair's own offset."""
    figures = tb.trim_figures(tb.parse_flips(log_text(amplifier_mv, pair_mv)), 0.0)
    assert figures["search_residual_abs_mv"] <= 0.5 * 1.1 + 1e-6
    if abs(pair_mv) > 0.55:
        assert figures["search_codes_apart"] >= 1


def test_read_noise_known_answer(tmp_path):
    """Flat densities of 1 uV/rtHz at the bit lines and 10 uV/rtHz at the latch input, and a
    gain of 10: the latch counts up to the last point below 1/(2 x 4 ns) = 125 MHz and the
    preamplifier to 100 GHz."""
    frequency = np.logspace(3, 11, 161)
    np.savetxt(tmp_path / "noise_preamp.txt", np.column_stack([frequency, np.full(frequency.size, 1e-6)]))
    np.savetxt(tmp_path / "noise_latch.txt", np.column_stack([frequency, np.full(frequency.size, 1e-5)]))
    noise = tb.read_noise_mv(tmp_path, 10.0)
    preamp = 1e-6 * np.sqrt(1e11 - 1e3) / 10 * 1e3
    latch = 1e-5 * np.sqrt(frequency[frequency <= 1.25e8].max() - 1e3) / 10 * 1e3
    assert noise["noise_preamp_mv"] == pytest.approx(preamp, rel=1e-6)
    assert noise["noise_latch_mv"] == pytest.approx(latch, rel=1e-6)
    assert noise["read_noise_mv"] == pytest.approx(np.hypot(preamp, latch), rel=1e-6)


def test_read_noise_needs_both_densities(tmp_path):
    frequency = np.logspace(3, 11, 161)
    np.savetxt(tmp_path / "noise_preamp.txt", np.column_stack([frequency, np.full(frequency.size, 1e-6)]))
    with pytest.raises(pm.MeasureError):
        tb.read_noise_mv(tmp_path, 10.0)
