import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import clock_coupling as cc

CASE = Path(__file__).resolve().parent / "cases" / "clock_coupling" / "core.spice"


def test_known_core():
    values = cc.figures(CASE.read_text())
    assert values["clkb_bla_ff"] == pytest.approx(0.40, rel=1e-6)
    assert values["clkb_blb_ff"] == pytest.approx(0.15, rel=1e-6)
    assert values["clkb_bl_diff_ff"] == pytest.approx(0.25, rel=1e-6)
    assert values["clkb_bl_diff_abs_ff"] == pytest.approx(0.25, rel=1e-6)
    assert values["clkb_pa_ff"] == pytest.approx(1.2, rel=1e-6)
    assert values["clkb_p_diff_ff"] == pytest.approx(1.0, rel=1e-6)


def test_sides_exchanged_change_the_sign():
    text = CASE.read_text().replace("BLA", "SIDE").replace("BLB", "BLA").replace("SIDE", "BLB")
    values = cc.figures(text)
    assert values["clkb_bl_diff_ff"] == pytest.approx(-0.25, rel=1e-6)
    assert values["clkb_bl_diff_abs_ff"] == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("text, unit", [("0.4f", 0.4e-15), ("4e-16", 0.4e-15), ("2p", 2e-12), ("3", 3.0)])
def test_units(text, unit):
    assert cc.farads(text) == pytest.approx(unit)


@pytest.mark.parametrize("text", ["banana", "1meg", "2x", ""])
def test_garbled_value_fails(text):
    with pytest.raises(cc.CouplingError):
        cc.farads(text)


def test_garbled_capacitor_fails():
    text = CASE.read_text().replace("Cw2 xlatch_clkb BLA 0.1f", "Cw2 xlatch_clkb BLA 0.1q")
    with pytest.raises(cc.CouplingError):
        cc.figures(text)


def test_schematic_core_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("C", "+")))
    with pytest.raises(cc.CouplingError):
        cc.figures(text)


def test_missing_cell_and_net_fail():
    with pytest.raises(cc.CouplingError):
        cc.figures(CASE.read_text().replace(".subckt puf_core", ".subckt puf_column"))
    with pytest.raises(cc.CouplingError):
        cc.coupling(CASE.read_text(), "xlatch_clkb", "BLC")


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        cc.main(["clock_coupling.py"])
    assert stop.value.code != 0
