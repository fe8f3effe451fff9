import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from censize import check
from censize.cli import main
from censize.layout import check as layout_check
from censize.layout.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "prediction"
LIMITS = ROOT / "signoff" / "osc_domain.limits.toml"


def changed(gds, path, change):
    """A copy of the built GDS with one change made to its top cell."""
    layout, cell = layout_check.read(gds)
    change(layout, cell)
    layout.write(str(path))
    return path


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*LAYERS[(name, "drawing")]))


def replace(layout, cell, name, region):
    drawn = shapes(layout, cell, name)
    drawn.clear()
    drawn.insert(region)


def band(cell):
    """The outer 0.6 um of the cell, which holds the guard ring's Activ and pSD and no other shape."""
    box = db.Region(cell.bbox())
    return box - box.sized(-600)


def failures(rows):
    return [row.detail for row in rows if not row.passed]


def place(text):
    """The (x, y) in um that a fault line names."""
    found = re.search(r"\((-?[\d.]+), (-?[\d.]+)\)", text)
    return float(found.group(1)), float(found.group(2))


def predicted(name, pending="pending_none"):
    return check.prediction_rows(CASES / name, CASES / pending, LIMITS)


# layout

def test_built_gds_passes(gds):
    assert check.layout_rows([gds]) == [check.Row("layout", str(gds), True, "guard ring closed, every NMOS isolated")]


def test_ring_with_a_gap_fails(gds, tmp_path):
    gaps = []

    def cut(layout, cell):
        box = cell.bbox()
        gaps.append(db.Box(box.center().x - 500, box.top - 1000, box.center().x + 500, box.top))
        replace(layout, cell, "Activ", db.Region(shapes(layout, cell, "Activ")) - db.Region(gaps[0]))

    path = changed(gds, tmp_path / "gap.gds", cut)
    rows = check.layout_rows([path])
    assert [row.item for row in rows] == [str(path)]
    assert failures(rows)[0].startswith("the P+ guard ring around the cell is open at (")
    x, y = place(failures(rows)[0])
    assert x == pytest.approx(gaps[0].center().x / 1000, abs=0.01)
    assert gaps[0].bottom / 1000 < y < gaps[0].top / 1000


@pytest.mark.parametrize("implant, message", [(None, "Activ without pSD"), ("nSD", "Activ with nSD")])
def test_ring_on_a_wrong_layer_fails(gds, tmp_path, implant, message):
    def swap(layout, cell):
        replace(layout, cell, "pSD", db.Region(shapes(layout, cell, "pSD")) - band(cell))
        if implant:
            shapes(layout, cell, implant).insert(band(cell))

    rows = check.layout_rows([changed(gds, tmp_path / "wrong.gds", swap)])
    assert len(failures(rows)) == 1
    assert message in failures(rows)[0]


def test_ring_under_pSD_and_nSD_fails(gds, tmp_path):
    path = changed(gds, tmp_path / "both.gds", lambda layout, cell: shapes(layout, cell, "nSD").insert(band(cell)))
    assert any("Activ with nSD" in fault for fault in failures(check.layout_rows([path])))


def test_missing_ring_fails(gds, tmp_path):
    def remove(layout, cell):
        replace(layout, cell, "Activ", db.Region(shapes(layout, cell, "Activ")) - band(cell))

    rows = check.layout_rows([changed(gds, tmp_path / "bare.gds", remove)])
    assert failures(rows) == ["there is no P+ guard ring around the cell"]


def test_nmos_outside_the_pwell_fails(gds, tmp_path):
    # a gate in the substrate gap between the guard ring and the NWell
    gates = []

    def add(layout, cell):
        well = db.Region(shapes(layout, cell, "NWell")).merged().bbox()
        x, y = well.left - 120, well.center().y
        gates.append(db.Box(x - 80, y - 65, x + 80, y + 65))
        shapes(layout, cell, "Activ").insert(db.Box(x - 80, y - 300, x + 80, y + 300))
        shapes(layout, cell, "GatPoly").insert(db.Box(x - 100, y - 65, x + 100, y + 65))

    faults = failures(check.layout_rows([changed(gds, tmp_path / "stray.gds", add)]))
    stray = [fault for fault in faults if fault.endswith(" lies in the substrate, not in an isolated p-well")]
    assert len(stray) == 1
    assert place(stray[0]) == pytest.approx((gates[0].center().x / 1000, gates[0].center().y / 1000), abs=0.01)
    assert not [fault for fault in faults if "guard ring" in fault]


def test_missing_nbulay_fails(gds, tmp_path):
    path = changed(gds, tmp_path / "open.gds", lambda layout, cell: shapes(layout, cell, "nBuLay").clear())
    faults = failures(check.layout_rows([path]))
    assert any(fault.startswith("nBuLay does not cover the isolated p-well around (") for fault in faults)
    assert any(re.fullmatch(r"\d+ NMOS channels are not over nBuLay, the lowest at \(.+\)", fault) for fault in faults)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert failures(check.layout_rows([path])) == ["empty file"]


def test_missing_file_fails(tmp_path):
    assert failures(check.layout_rows([tmp_path / "none.gds"])) == ["no such file"]


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a stream\n")
    assert failures(check.layout_rows([path]))[0].startswith("unreadable")


def test_two_top_cells_fail(gds, tmp_path):
    path = changed(gds, tmp_path / "two.gds", lambda layout, cell: layout.create_cell("spare"))
    assert failures(check.layout_rows([path])) == ["2 top cells, expected one"]


def test_folder_without_gds_fails(tmp_path):
    assert failures(check.layout_rows(folder=tmp_path)) == ["holds no GDS file"]
    assert failures(check.layout_rows(folder=tmp_path / "gds")) == ["no such folder, make ring-gds builds it"]


# prediction

def test_good_table_passes():
    rows = predicted("good.csv")
    assert len(rows) == 32
    assert failures(rows) == []
    assert rows[0] == check.Row("predict", "f_max_ghz tt_27", True, "-6.28% (1.3724 against 1.4644 GHz)")


def test_rows_in_any_order_pass(tmp_path):
    header, *rows = (CASES / "good.csv").read_text().splitlines()
    (tmp_path / "reversed.csv").write_text("\n".join([header] + rows[::-1]) + "\n")
    assert failures(check.prediction_rows(tmp_path / "reversed.csv", CASES / "pending_none", LIMITS)) == []


def test_listed_miss_passes():
    rows = predicted("miss.csv", "pending_miss")
    assert failures(rows) == []
    assert [row.detail for row in rows if row.item == "idd_ua ss_75"] == [
        f"+18.30% (324.2132 against 274.0602 uA), a miss listed in {CASES / 'pending_miss'}"]


def test_unlisted_miss_fails():
    assert failures(predicted("miss.csv")) == [
        f"+18.30% (324.2132 against 274.0602 uA), a miss past 15% not listed in {CASES / 'pending_none'}"]


def test_pending_row_without_a_miss_fails():
    rows = predicted("good.csv", "pending_miss")
    assert [(row.item, row.passed) for row in rows if row.item.startswith("censize:")] == [
        ("censize:predict:idd_ua:ss_75", False)]
    assert failures(rows) == ["-2.30% is no longer a miss, the pending row must go"]


def test_pending_row_of_an_unknown_pair_fails():
    assert failures(predicted("good.csv", "pending_unknown")) == ["names no figure and corner of good.csv"]


@pytest.mark.parametrize("name, message", [
    ("missing_row.csv", "no row in missing_row.csv"),
    ("duplicate_row.csv", "line 34 repeats line 8"),
    ("garbled_number.csv", "line 10 holds a value that is not a finite number"),
    ("wrong_header.csv", "header figure,corner,predicted,simulated,unit,error_percent, expected "
                         "figure,corner,predicted,simulated,unit,error_pct"),
    ("error_mismatch.csv", "error_pct +3.52 printed, the values give +3.02% (1.3047 against 1.2664 GHz)"),
    ("unknown_corner.csv", "unknown corner ff_75"),
])
def test_broken_table_fails(name, message):
    assert failures(predicted(name)) == [message]


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("figure,corner,predicted,simulated,unit,error_pct\nf_max_ghz,tt_27,1.5,1.48\n", "4 fields, expected 6"),
    ("figure,corner,predicted,simulated,unit,error_pct\nf_max_ghz,tt_27,nan,1.48,GHz,0\n",
     "line 2 holds a value that is not a finite number"),
    ("figure,corner,predicted,simulated,unit,error_pct\nf_max_ghz,tt_27,inf,1.48,GHz,0\n",
     "line 2 holds a value that is not a finite number"),
    ("figure,corner,predicted,simulated,unit,error_pct\nf_max_ghz,tt_27,1.5,0,GHz,0\n", "simulated 0 GHz, not positive"),
    ("figure,corner,predicted,simulated,unit,error_pct\nf_max_ghz,tt_27,1.5,-1.48,GHz,-201.35\n",
     "simulated -1.48 GHz, not positive"),
    ("figure,corner,predicted,simulated,unit,error_pct\nf_max_ghz,tt_27,1.5,1.5,MHz,0\n", "unit MHz, expected GHz"),
    ("figure,corner,predicted,simulated,unit,error_pct\nf_mid_ghz,tt_27,1.5,1.5,GHz,0\n", "unknown figure f_mid_ghz"),
])
def test_bad_line_fails(tmp_path, text, message):
    (tmp_path / "table.csv").write_text(text)
    faults = failures(check.prediction_rows(tmp_path / "table.csv", CASES / "pending_none", LIMITS))
    assert message in faults


@pytest.mark.parametrize("guess, simulated, miss", [
    ("230.0200", "200.0000", True),
    ("229.9800", "200.0000", False),
    ("169.9800", "200.0000", True),
    ("170.0200", "200.0000", False),
    ("200.0000", "230.0200", False),
    ("200.0000", "169.9800", True),
])
def test_miss_limit(tmp_path, guess, simulated, miss):
    error = 100 * (float(guess) - float(simulated)) / float(simulated)
    text = (CASES / "good.csv").read_text()
    line = next(line for line in text.splitlines() if line.startswith("idd_ua,tt_27,"))
    (tmp_path / "table.csv").write_text(text.replace(line, f"idd_ua,tt_27,{guess},{simulated},uA,{error:.2f}"))
    rows = check.prediction_rows(tmp_path / "table.csv", CASES / "pending_none", LIMITS)
    assert [row.passed for row in rows if row.item == "idd_ua tt_27"] == [not miss]
    assert len(failures(rows)) == miss


def test_missing_table_and_pending_fail(tmp_path):
    assert failures(check.prediction_rows(tmp_path / "prediction.csv", CASES / "pending_none", LIMITS)) == [
        "no such file, make predict writes it"]
    assert failures(check.prediction_rows(CASES / "good.csv", tmp_path / "pending", LIMITS)) == ["no such file"]


def test_corners_come_from_the_limits(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt_27"\n')
    rows = check.prediction_rows(CASES / "good.csv", CASES / "pending_none", tmp_path / "limits.toml")
    others = check.corners(LIMITS)[1:]
    assert sorted(failures(rows)) == sorted(f"unknown corner {corner}" for corner in others for _ in check.FIGURES)
    assert failures(check.prediction_rows(CASES / "good.csv", CASES / "pending_none", tmp_path / "none.toml"))


# the command

def arguments(gds, table="good.csv", pending="pending_none"):
    return ["check", "--gds", str(gds), "--prediction", str(CASES / table), "--pending", str(CASES / pending),
            "--limits", str(LIMITS)]


def test_command_passes(gds, capsys):
    assert main(arguments(gds)) == 0
    output = capsys.readouterr().out
    assert re.search(r"(?m)^layout +\S+ring_osc\.gds +pass +guard ring closed, every NMOS isolated$", output)
    assert re.search(r"(?m)^predict +f_max_ghz tt_27 +pass +-6\.28% ", output)
    assert output.endswith("33 of 33 rows pass\n")


def test_command_fails_on_one_fault(gds, capsys):
    assert main(arguments(gds, "miss.csv")) == 1
    output = capsys.readouterr().out
    assert re.search(r"(?m)^predict +idd_ua ss_75 +FAIL +\+18\.30% .+ not listed in ", output)
    assert output.endswith("32 of 33 rows pass\n")


def test_command_fails_on_a_layout_fault(gds, tmp_path, capsys):
    path = changed(gds, tmp_path / "open.gds", lambda layout, cell: shapes(layout, cell, "nBuLay").clear())
    assert main(["check", "--layout", "--gds", str(path)]) == 1
    assert re.search(r"(?m)^layout +\S+open\.gds +FAIL +\d+ NMOS channels are not over nBuLay", capsys.readouterr().out)


def test_command_without_the_table_fails(gds, tmp_path, capsys):
    assert main(arguments(gds) + ["--prediction", str(tmp_path / "prediction.csv")]) == 1
    assert re.search(r"(?m)^predict +\S+prediction\.csv +FAIL +no such file", capsys.readouterr().out)


def test_command_defaults(gds, tmp_path, monkeypatch, capsys):
    for source, target in ((gds, "build/gds/ring_osc.gds"), (CASES / "good.csv", "build/ring/prediction.csv"),
                           (CASES / "pending_none", "signoff/pending"), (LIMITS, "signoff/osc_domain.limits.toml")):
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, tmp_path / target)
    monkeypatch.chdir(tmp_path)
    assert main(["check"]) == 0
    (tmp_path / "build/ring/prediction.csv").unlink()
    assert main(["check", "--layout"]) == 0
    assert main(["check"]) == 1
    assert "build/ring/prediction.csv  FAIL    no such file" in capsys.readouterr().out


def test_command_runs_as_a_module(gds):
    run = subprocess.run([sys.executable, "-m", "censize", "check", "--layout", "--gds", str(gds)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stdout.endswith("1 of 1 rows pass\n")
