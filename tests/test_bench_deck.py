from pathlib import Path

import pytest

from censize import simulate

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ring_osc"


def test_includes_and_corner_lines(tmp_path):
    cell = tmp_path / "ring_osc.spice"
    text = simulate.bench_deck(BENCH / "bank_unit.sp", corner=("ff", 1.32, -25), v_top="0.9")
    assert f".include {BENCH / 'params.spice'}" in text.splitlines()
    for line in (".lib cornerMOSlv.lib mos_ff", ".temp -25", ".param vdd=1.32", ".param v_top=0.9"):
        assert text.splitlines().count(line) == 1, line
    tune = simulate.bench_deck(BENCH / "tune.sp", cell=cell, t_switch="8n")
    assert f".include {cell}" in tune.splitlines() and ".param t_switch=8n" in tune.splitlines()


@pytest.mark.parametrize("deck, changes, missing", [
    ("tune.sp", {"corner": ("ss", 1.08, -25)}, ".temp"),
    ("capbank.sp", {"t_settle": "3"}, ".param t_settle"),
])
def test_a_line_the_deck_lacks_fails(deck, changes, missing):
    with pytest.raises(simulate.SimulationError, match=f"0 lines like {missing}"):
        simulate.bench_deck(BENCH / deck, **changes)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        simulate.bench_deck(tmp_path / "none.sp")
