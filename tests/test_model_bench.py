import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench as mb
import puf_model as model
import puf_measure as pm

SWEEP = np.linspace(-0.4, 0.4, 401)


# PAIR MISMATCH

def write_blocks(path, balances_mv):
    """One sweep per pair whose imbalance crosses zero at the given gate difference."""
    np.savetxt(path, np.vstack([np.column_stack([SWEEP, SWEEP - balance / 1e3]) for balance in balances_mv]))


def gate_sources(ega="0.5", egb="-0.5", egra="0.0125", egrb="-0.0125"):
    return (f"vdelta delta 0 0\nega ga gl delta 0 {ega}\negb gb gl delta 0 {egb}\n"
            f"egra gra glr delta 0 {egra}\negrb grb glr delta 0 {egrb}\n")


def test_read_blocks(tmp_path):
    path = tmp_path / "cells.txt"
    sweep = np.linspace(-0.1, 0.1, 5)
    np.savetxt(path, np.vstack([np.column_stack([sweep, sweep - 0.02]), np.column_stack([sweep, sweep + 0.03])]))
    delta, imbalance = mb.read_blocks(path, 2)
    assert imbalance.shape == (5, 2)
    assert mb.cell_sigma.balance_points(delta, imbalance) == pytest.approx([20.0, -30.0])
    with pytest.raises(pm.MeasureError):
        mb.read_blocks(path, 3)


def test_read_blocks_garbled(tmp_path):
    sweep = np.linspace(-0.1, 0.1, 5)
    path = tmp_path / "blocks.txt"
    np.savetxt(path, np.vstack([np.column_stack([sweep, sweep]), np.column_stack([sweep + 0.01, sweep])]))
    with pytest.raises(pm.MeasureError, match="differ"):
        mb.read_blocks(path, 2)
    np.savetxt(path, np.column_stack([sweep, sweep, sweep]))
    with pytest.raises(pm.MeasureError):
        mb.read_blocks(path, 1)
    np.savetxt(path, np.column_stack([sweep, np.where(sweep > 0, np.nan, sweep)]))
    with pytest.raises(pm.MeasureError):
        mb.read_blocks(path, 1)
    path.write_text("0.1 0.2\n0.3 x\n")
    with pytest.raises(pm.MeasureError):
        mb.read_blocks(path, 1)
    with pytest.raises(pm.MeasureError):
        mb.read_blocks(tmp_path / "missing.txt", 1)


def test_reference_share_of_the_deck():
    # egra and egrb carry +-0.0125 of the sweep against the cells' +-0.5
    assert mb.reference_share(mb.MISMATCH_DECK) == pytest.approx(40.0, rel=1e-12)


def test_reference_share_known_answer(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(gate_sources(ega="0.6", egb="-0.4", egra="0.02", egrb="-0.03"))
    assert mb.reference_share(deck) == pytest.approx(20.0)
    deck.write_text(gate_sources(egra="0.25", egrb="-0.25").upper())
    assert mb.reference_share(deck) == pytest.approx(2.0)


@pytest.mark.parametrize("text", [
    gate_sources().replace("egrb grb glr delta 0 -0.0125\n", ""),
    gate_sources() + "egra gra glr delta 0 0.0125\n",
    gate_sources(egra="12.5m"),
    gate_sources(egrb="-0.0125 ; comment"),
    gate_sources().replace("egra gra glr delta 0", "egra gra glr other 0"),
    gate_sources(egra="0.0125", egrb="0.0125"),
    gate_sources(egra="-0.0125", egrb="0.0125"),
    "",
])
def test_reference_share_garbled(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(pm.MeasureError):
        mb.reference_share(deck)


def test_reference_share_missing_deck(tmp_path):
    with pytest.raises(pm.MeasureError):
        mb.reference_share(tmp_path / "no_such_deck.sp")


def test_pair_mismatch_known_answer(tmp_path):
    cells = np.linspace(-150.0, 150.0, mb.CELL_PAIRS)
    references = np.linspace(-2.0, 3.0, mb.REFERENCE_PAIRS)
    write_blocks(tmp_path / "cells.txt", cells)
    # the reference pairs see a fortieth of the sweep, so they balance at 40 times their offset
    write_blocks(tmp_path / "references.txt", 40 * references)
    x, reference = mb.pair_mismatch(tmp_path, 40.0)
    assert x == pytest.approx(-cells, abs=1e-9)
    assert reference == pytest.approx(-references, abs=1e-9)
    assert mb.pair_mismatch(tmp_path, 20.0)[1] == pytest.approx(-2 * references, abs=1e-9)


def test_pair_mismatch_garbled(tmp_path):
    write_blocks(tmp_path / "cells.txt", np.zeros(mb.CELL_PAIRS - 1))
    write_blocks(tmp_path / "references.txt", np.zeros(mb.REFERENCE_PAIRS))
    with pytest.raises(pm.MeasureError):
        mb.pair_mismatch(tmp_path, 40.0)

    # a pair that never balances within the sweep
    write_blocks(tmp_path / "cells.txt", np.r_[np.zeros(mb.CELL_PAIRS - 1), 500.0])
    with pytest.raises(pm.MeasureError):
        mb.pair_mismatch(tmp_path, 40.0)


# COLUMN OVER TEMPERATURE AND SUPPLY

PREAMP_DENSITY = 8e-6      # V/rtHz at the bit lines
LATCH_DENSITY = 24e-6      # V/rtHz at the latch's inputs
LATCH_BAND_HZ = 1 / (2 * pm.DECISION_NS * 1e-9)
FREQUENCY = np.unique(np.r_[np.logspace(3, 11, 161), LATCH_BAND_HZ])


def column_point(t, v):
    """Known values at grid point (t, v), each a little different so that a swap shows."""
    return {"skew_v": 0.030 + 0.001 * t, "bitline_v": 0.9, "cell_current_a": 5e-6 * (1 + 0.1 * v),
            "cell_conductance_s": 5e-5 * (1 - 0.1 * t), "gain": -8.0 - v,
            "crossing_code0_v": 0.0155 + 0.0031 * t, "crossing_code31_v": -0.0155}


def write_column(directory, gain_sign=1.0, drop=None, change=None):
    lines = []
    for t, celsius in enumerate(model.TEMPERATURES_C):
        for v, supply in enumerate(model.SUPPLIES_V):
            point = column_point(t, v)
            point["gain"] *= gain_sign
            if change is not None and (t, v) == change[0]:
                point[change[1]] = change[2]
            lines += [f"column {celsius:g} {supply:g} {name} {value:.9g}" for name, value in point.items()
                      if (t, v, name) != drop]
            label = f"{celsius:g}_{supply:g}"
            np.savetxt(directory / f"noise_preamp_{label}.txt",
                       np.column_stack([FREQUENCY, np.full(FREQUENCY.size, PREAMP_DENSITY)]))
            np.savetxt(directory / f"noise_latch_{label}.txt",
                       np.column_stack([FREQUENCY, np.full(FREQUENCY.size, LATCH_DENSITY)]))
    return "\n".join(lines) + "\n"


def test_column_parameters_known_answer(tmp_path):
    table = mb.column_parameters(tmp_path, write_column(tmp_path))
    preamp_v = PREAMP_DENSITY * np.sqrt(FREQUENCY[-1] - pm.NOISE_LOW_HZ)
    latch_v = LATCH_DENSITY * np.sqrt(LATCH_BAND_HZ - pm.NOISE_LOW_HZ)
    for t in range(3):
        for v in range(3):
            gain = 8.0 + v
            assert table["skew_mv"][t, v] == pytest.approx(30.0 + t)
            # m = I_D / gm
            assert table["m_mv"][t, v] == pytest.approx(100.0 * (1 + 0.1 * v) / (1 - 0.1 * t))
            # 31 LSB between the crossings at codes 0 and 31
            assert table["lsb_mv"][t, v] == pytest.approx(1.0 + 0.1 * t)
            assert table["gain"][t, v] == pytest.approx(gain)
            # both noises referred to the gates through the preamplifier's gain
            assert table["noise_preamp_mv"][t, v] == pytest.approx(1e3 * preamp_v / gain, rel=1e-9)
            assert table["noise_latch_mv"][t, v] == pytest.approx(1e3 * latch_v / gain, rel=1e-9)
            assert table["noise_mv"][t, v] == pytest.approx(1e3 * np.hypot(preamp_v, latch_v) / gain, rel=1e-9)


def test_column_gain_sign(tmp_path):
    # The deck's gain is negative, because BLA falls as side A draws more. Either sign is taken
    # as its magnitude.
    falling = mb.column_parameters(tmp_path, write_column(tmp_path))
    rising = mb.column_parameters(tmp_path, write_column(tmp_path, gain_sign=-1.0))
    for name in falling:
        assert np.array_equal(falling[name], rising[name])
    assert np.all(falling["gain"] > 0)


@pytest.mark.parametrize("drop, change", [
    ((2, 1, "cell_current_a"), None),
    ((0, 0, "crossing_code31_v"), None),
    (None, ((1, 2), "gain", -0.5)),
    (None, ((1, 1), "cell_conductance_s", 0.0)),
    (None, ((2, 2), "crossing_code0_v", -0.02)),
])
def test_column_parameters_garbled(tmp_path, drop, change):
    text = write_column(tmp_path, drop=drop, change=change)
    with pytest.raises(pm.MeasureError):
        mb.column_parameters(tmp_path, text)


def test_column_noise_files_garbled(tmp_path):
    text = write_column(tmp_path)
    (tmp_path / "noise_latch_125_1.98.txt").unlink()
    with pytest.raises(pm.MeasureError):
        mb.column_parameters(tmp_path, text)
    text = write_column(tmp_path)
    (tmp_path / "noise_preamp_-40_1.62.txt").write_text("1e3 1e-6\n1e4 nan\n")
    with pytest.raises(pm.MeasureError):
        mb.column_parameters(tmp_path, text)
    text = write_column(tmp_path)
    with pytest.raises(pm.MeasureError):
        mb.column_parameters(tmp_path, text + "column 25 1.8 gain x\n")


def test_parse_points():
    points = mb.parse_points("column -40 1.62 gain -8.4\ncolumn 25 1.8 skew_v 0.03\nother 1 2 3", "column")
    assert points == {(-40.0, 1.62): {"gain": -8.4}, (25.0, 1.8): {"skew_v": 0.03}}
    with pytest.raises(pm.MeasureError):
        mb.parse_points("column 25 1.8 skew_v", "column")
    with pytest.raises(pm.MeasureError):
        mb.parse_points("column 25 1.8 skew_v nan", "column")


# AGREEMENT

M_MV = np.array([[78.0, 79.0, 80.0], [90.0, 91.0, 92.0], [104.0, 105.0, 106.0]])


def agreement_lines(offset_mv=-0.6, error_mv=0.0, steps=(0, 0.05, -0.05), supply=1.8):
    """The deck's lines for a cell that follows the model, -m step, plus error_mv."""
    lines = []
    v = model.SUPPLIES_V.index(supply)
    for t, celsius in enumerate(model.TEMPERATURES_C):
        for step in steps:
            flip = offset_mv - M_MV[t, v] * step + (error_mv if step else 0.0)
            lines.append(f"agreement flip {celsius:g} {supply:g} {step:g} {flip / 1e3:.9g}")
    return lines + ["agreement undecided 0"]


def test_agreement_lines():
    flips = mb.agreement("\n".join(["other line"] + agreement_lines()))
    assert sorted(flips) == [(-40.0, 1.8), (25.0, 1.8), (125.0, 1.8)]
    assert flips[(25.0, 1.8)][0.0] == pytest.approx(-0.6)
    assert flips[(25.0, 1.8)][0.05] == pytest.approx(-0.6 - 91.0 * 0.05)
    assert flips[(125.0, 1.8)][-0.05] == pytest.approx(-0.6 + 105.0 * 0.05)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],                                            # no count of undecided reads
    lambda lines: lines[:-1] + ["agreement undecided 2"],
    lambda lines: lines + ["agreement edge 25 1.8 0.05"],
    lambda lines: lines[:3] + ["agreement flip 25 1.8 0.05 x"] + lines[3:],
    lambda lines: lines[:3] + ["agreement flip 25 1.8 0.05"] + lines[3:],
    lambda lines: lines + [lines[4]],                                    # a flip point twice
    lambda lines: lines[3:],                                             # -40 C missing
    lambda lines: lines[:3] + lines[4:],                                 # zero step missing at 25 C
    lambda lines: lines[:5] + lines[6:],                                 # one step missing at 25 C
    lambda lines: [line.replace(" 1.8 ", " 1.7 ") for line in lines],    # off the supply grid
    lambda lines: [lines[0].replace(" 1.8 ", " 1.62 ")] + lines[1:],     # two supplies
    lambda lines: [line for line in lines if " 0 " in line or "undecided" in line],  # no step at all
    lambda lines: [],
])
def test_agreement_garbled(edit):
    with pytest.raises(pm.MeasureError):
        mb.agreement("\n".join(edit(agreement_lines())))


def test_threshold_errors_known_answer():
    parameters = types.SimpleNamespace(m_mv=M_MV)
    rows = mb.threshold_errors(mb.agreement("\n".join(agreement_lines(error_mv=0.3))), parameters)
    assert len(rows) == 6
    for celsius, supply, step, transistors, predicted in rows:
        t = model.TEMPERATURES_C.index(celsius)
        # a larger current factor on side A puts its flip point below the zero step's
        assert predicted == pytest.approx(-M_MV[t, 1] * step)
        assert transistors == pytest.approx(predicted + 0.3)

    # a cell whose shift is twice the model's misses it by m times the step
    twice = types.SimpleNamespace(m_mv=M_MV / 2)
    rows = mb.threshold_errors(mb.agreement("\n".join(agreement_lines())), twice)
    assert max(abs(transistors - predicted) for *_, transistors, predicted in rows) == pytest.approx(105.0 * 0.05 / 2)


def test_threshold_errors_at_another_supply():
    rows = mb.threshold_errors(mb.agreement("\n".join(agreement_lines(supply=1.62))),
                               types.SimpleNamespace(m_mv=M_MV))
    assert [(celsius, supply) for celsius, supply, *_ in rows][::2] == [(-40.0, 1.62), (25.0, 1.62), (125.0, 1.62)]
    assert all(transistors == pytest.approx(predicted) for *_, transistors, predicted in rows)
