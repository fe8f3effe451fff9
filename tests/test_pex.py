from pathlib import Path

import pytest

from censize.ring import pex

CASE = (Path(__file__).resolve().parent / "cases" / "pex_bank.spice").read_text()


def test_misread_finds_the_capacitor_with_metal_area():
    # c00 joins one capacitor side pair and one switch drain: (2 + 1) * 0.3 um * 0.38 um = 0.342 um2 at most
    found = pex.misread(CASE)
    assert [(name, node) for name, node, _, _ in found] == [("X0", "c00")]
    assert found[0][2] == pytest.approx(0.83805)
    assert found[0][3] == pytest.approx(0.342)


def test_dummy_on_a_supply_is_no_bank_capacitor():
    assert all(node != "vss" for _, node, _, _ in pex.misread(CASE))
    assert "as=15.982p" in pex.corrected(CASE)


def test_corrected_netlist_has_drawn_diffusion():
    fixed = pex.corrected(CASE)
    assert pex.misread(fixed) == []
    line = next(line for line in fixed.splitlines() if line.startswith("X0 "))
    assert "as=0.057p" in line and "ad=0.057p" in line and "ps=0.98u" in line
    assert fixed.count("as=0.057p") == 3


def test_area_just_past_the_bound():
    past = CASE.replace("as=0.83805p", "as=0.3421p")
    assert [name for name, *_ in pex.misread(past)] == ["X0"]
    assert pex.misread(CASE.replace("as=0.83805p", "as=0.342p")) == []


@pytest.mark.parametrize("text, message", [
    (CASE.replace("as=0.83805p", "as=0.8q"), "is not a number"),
    (CASE.replace(".subckt ring_osc", "* no subckt"), "no .subckt"),
    (CASE.replace("X0 c00 d0 c00 vss sg13_lv_nmos", "X0 c00 d0 c00 sg13_lv_nmos"), "cannot read"),
    (CASE.replace(" d0 c0", " d1 c0"), "no bank capacitor"),
    (CASE.replace("as=0.83805p ", ""), "has no as"),
    ("", "no .subckt"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(pex.PexError, match=message):
        pex.misread(text)


@pytest.mark.parametrize("extracted, drawn", [(1.0, 1.0499), (1.0499, 1.0), (0.951, 1.0)])
def test_steps_within_the_tolerance(extracted, drawn):
    assert pex.compare(extracted, drawn) <= pex.TOLERANCE


@pytest.mark.parametrize("extracted, drawn", [(1.0, 1.0527), (1.0501, 1.0), (0.949, 1.0)])
def test_steps_past_the_tolerance_fail(extracted, drawn):
    with pytest.raises(pex.PexError, match="more than 5%"):
        pex.compare(extracted, drawn)


@pytest.mark.parametrize("extracted, drawn", [(0.0, 1.0), (1.0, -0.2), (float("nan"), 1.0)])
def test_no_step_fails(extracted, drawn):
    with pytest.raises(pex.PexError, match="not a positive step"):
        pex.compare(extracted, drawn)
