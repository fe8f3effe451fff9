import io
import json
import os
import re
from contextlib import redirect_stdout
from pathlib import Path

import pytest

from cases import antenna_cell, fake_kit
from censize.layout import antenna
from censize.layout.__main__ import main

DRC = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"

# one 5 nm grid step of plate height on a 10 um wide plate moves the ratio by 0.1
PLATE_WIDTH = 10.0
STEP = 0.005


def metal1_limit():
    rules = json.loads((DRC / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    return float(rules["Ant_b"])


def plate(offset):
    return PLATE_WIDTH, round(metal1_limit() * antenna_cell.GATE_AREA_UM2 / PLATE_WIDTH + offset, 3)


def ratio(size):
    return size[0] * size[1] / antenna_cell.GATE_AREA_UM2


@pytest.fixture(scope="module")
def past(tmp_path_factory):
    folder = tmp_path_factory.mktemp("past")
    gds = antenna_cell.write(folder / "past.gds", plate(+STEP))
    output = io.StringIO()
    with redirect_stdout(output):
        status = main(["antenna", str(gds), "--runs", str(folder / "runs")])
    return status, output.getvalue(), next((folder / "runs" / "past").glob("*.lyrdb"))


def test_plate_past_the_metal1_ratio_fails(past):
    status, output, report = past
    assert ratio(plate(+STEP)) > metal1_limit()
    assert status == 1
    assert re.match(r"\S+past\.gds: \d+ antenna violations\n", output)
    assert "Ant.b_Metal1 in antenna_cell" in output

    violations = antenna.parse(report)
    assert all(violation.rule.startswith("Ant.b_") for violation in violations)
    first = next(violation for violation in violations if violation.rule == "Ant.b_Metal1")
    assert first.values["m1_ratio"] == pytest.approx(ratio(plate(+STEP)))


def test_plate_under_the_metal1_ratio_passes(tmp_path, capsys):
    assert ratio(plate(-STEP)) < metal1_limit()
    gds = antenna_cell.write(tmp_path / "under.gds", plate(-STEP))
    assert main(["antenna", str(gds), "--runs", str(tmp_path / "runs")]) == 0
    assert capsys.readouterr().out == f"{gds}: no antenna violations\n"


def test_missing_gds_fails(tmp_path, capsys):
    assert main(["antenna", str(tmp_path / "none.gds"), "--runs", str(tmp_path)]) == 2
    assert "no such GDS file" in capsys.readouterr().err


def test_garbled_report_fails(past, tmp_path):
    text = past[2].read_text()
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(antenna.AntennaError, match="not a readable report"):
        antenna.parse(garbled)


def test_report_without_the_antenna_rules_fails(past, tmp_path):
    text = past[2].read_text()
    other = tmp_path / "other.lyrdb"
    other.write_text(text.replace("<name>Ant.h</name>", "<name>M1.a</name>"))
    with pytest.raises(antenna.AntennaError, match="Ant.h"):
        antenna.parse(other)
    with pytest.raises(antenna.AntennaError, match="no such report"):
        antenna.parse(tmp_path / "none.lyrdb")


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    gds = antenna_cell.write(tmp_path / "cell.gds", plate(-STEP))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    (tmp_path / "empty").mkdir()
    assert main(["antenna", str(gds), "--runs", str(tmp_path / "runs")]) == 2
    assert "not installed" in capsys.readouterr().err
    (tmp_path / "empty" / "ihp-sg13g2").mkdir()
    assert main(["antenna", str(gds), "--runs", str(tmp_path / "runs")]) == 2
    assert "no run_drc.py" in capsys.readouterr().err


@pytest.mark.parametrize("status, report, message", [
    (3, False, "exited with 3"),
    (0, False, "wrote 0 reports"),
    (0, True, "exited with 0 but its report lists"),
    (1, False, "wrote 0 reports"),
])
def test_runner_that_fails_or_writes_no_report_fails(past, tmp_path, monkeypatch, status, report, message):
    gds = antenna_cell.write(tmp_path / "cell.gds", plate(-STEP))
    monkeypatch.setenv("PDK_ROOT", str(fake_kit.make(tmp_path / "kit", status, past[2] if report else None)))
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.run(gds, tmp_path / "runs")
