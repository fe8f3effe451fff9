import math
import tomllib
from pathlib import Path

import pytest

from censize import cli, kit, lut
from censize.ring import model, predict, sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "tests/cases/ring_osc_unrefined.toml"
TYPICAL = kit.Corner("tt_27", "tt", 1.2, 27.0)


# charge equation, f = I_y / (3 C_n V_sw)

def test_charge_equation_against_a_hand_calculation():
    # 34 uA into three nodes of 15 fF that swing by 0.75 V: 34e-6 / (3 * 15e-15 * 0.75) = 1.00741 GHz
    assert model.charge_frequency(34e-6, 3 * 15e-15 * 0.75) == pytest.approx(1.007407e9, rel=1e-6)


@pytest.mark.parametrize("current, charge", [(0.0, 1e-14), (-1e-6, 1e-14), (1e-6, 0.0)])
def test_charge_equation_needs_current_and_charge(current, charge):
    with pytest.raises(model.ModelError):
        model.charge_frequency(current, charge)


def test_drain_area_follows_the_kit():
    assert model.drain_area_per_um(1) == pytest.approx(0.34)
    assert model.drain_area_per_um(2) == pytest.approx(0.19)
    assert model.drain_area_per_um(3) == pytest.approx((0.34 + 0.38) / 3)


# inputs of censize ring

@pytest.mark.parametrize("text", ["0.9e9", "0.9e9:", "1.1e9:0.9e9", "0.9e9:0.9e9", "0:1e9", "-1e9:1e9",
                                  "0.9e9:x", "nan:1e9", "0.9e9:inf"])
def test_bad_frequency_range_fails(text):
    with pytest.raises(sizing.SizingError):
        sizing.frequency_range(text)


def test_frequency_range():
    assert sizing.frequency_range("0.9e9:1.1e9") == (0.9e9, 1.1e9)


@pytest.mark.parametrize("vdd", [0.99, 1.41, 0.0])
def test_supply_outside_its_range_fails(vdd, tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.size(DESIGN, 0.9e9, 1.1e9, vdd, kit.corners(ROOT / predict.LIMITS), tmp_path)


@pytest.mark.parametrize("args", [
    ["--f", "1.1e9:0.9e9", "--vdd", "1.2"],
    ["--f", "0.9e9:1.1e9", "--vdd", "1.5"],
    ["--f", "0.9e9:1.1e9", "--vdd", "high"],
    ["--f", "0.9e9:1.1e9", "--vdd", "1.2", "--kit", "nokit"],
    ["--f", "0.9e9:1.1e9", "--vdd", "1.2", "--trials", "0"],
    ["--f", "0.9e9:1.1e9", "--vdd", "1.2", "--trials", "-4"],
    ["--f", "0.9e9:1.1e9", "--vdd", "1.2", "--trials", "many"],
    ["--f", "0.9e9:1.1e9", "--vdd", "1.2", "--trials", "2", "--seed", "1.5"],
    ["--f", "0.9e9:1.1e9", "--vdd", "1.2", "--trials", "2", "--seed", "-1"],
    ["--f", "0.9e9:1.1e9", "--vdd", "1.2", "--trials", "2", "--seed", "x"],
    ["--f", "0.9e9:1.1e9", "--vdd", "1.2", "--trials", "2", "--jobs", "0"],
])
def test_ring_command_refuses_with_one_line(args, capsys, tmp_path):
    try:
        code = cli.main(["ring", *args, "--out", str(tmp_path), "--luts", str(tmp_path)])
    except SystemExit as stop:
        code = stop.code
    assert code == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("censize: ")


def test_ring_command_names_the_missing_table(capsys, tmp_path):
    code = cli.main(["ring", "--f", "0.9e9:1.1e9", "--vdd", "1.2", "--out", str(tmp_path), "--luts", str(tmp_path),
                     "--wiring-ff", "0"])
    assert code == 2
    assert "censize lut --device sg13_lv_nmos --corner mos_tt --temp 27" in capsys.readouterr().err


# prediction table

def test_prediction_rows_give_the_signed_error():
    predicted = {"tt_27": {"f_max_ghz": 1.1, "f_min_ghz": 0.5, "ibias_ua": 20.0, "idd_ua": 60.0}}
    simulated = {"tt_27": {"f_max_ghz": 1.0, "f_min_ghz": 0.55, "ibias_ua": 20.0, "idd_ua": 50.0}}
    errors = {row["figure"]: row["error_pct"] for row in predict.table(predicted, simulated)}
    assert errors == pytest.approx({"f_max_ghz": 10.0, "f_min_ghz": -100 / 11, "ibias_ua": 0.0, "idd_ua": 20.0})


@pytest.mark.parametrize("simulated", [{"f_max_ghz": 1.0, "f_min_ghz": 0.5, "ibias_ua": 20.0},
                                       {"f_max_ghz": 1.0, "f_min_ghz": 0.5, "ibias_ua": 20.0, "idd_ua": 0.0},
                                       {"f_max_ghz": 1.0, "f_min_ghz": math.nan, "ibias_ua": 20.0, "idd_ua": 60.0}])
def test_prediction_rows_refuse_a_missing_or_bad_figure(simulated):
    predicted = {"tt_27": {"f_max_ghz": 1.1, "f_min_ghz": 0.5, "ibias_ua": 20.0, "idd_ua": 60.0}}
    with pytest.raises(Exception, match="f_min_ghz|idd_ua"):
        predict.table(predicted, {"tt_27": simulated})


def test_corners_come_from_the_specification():
    found = kit.corners(ROOT / predict.LIMITS)
    assert found["ss_m25"] == kit.Corner("ss_m25", "ss", 1.08, -25.0)
    assert len(found) == 8


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.corners(tmp_path / "none.toml")


# the model against second runs; the tables come from censize lut

@pytest.fixture(scope="session")
def luts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_lut")
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        lut.build(device, "mos_tt", 27, folder, progress=lambda line: None)
    return folder


@pytest.mark.sim
@pytest.mark.parametrize("code, v_y", [(0, 0.6), (64, 0.85), (127, 0.85)])
def test_mirror_current_against_a_dc_run(luts, code, v_y, tmp_path):
    oscillator = model.Ring(DESIGN, TYPICAL, luts)
    simulated = model.mirror_run(DESIGN, TYPICAL, 17e-6, code, v_y, tmp_path)
    assert oscillator.mirror(17e-6, code, v_y) == pytest.approx(simulated, rel=0.05)


@pytest.mark.sim
def test_sigma_f_against_the_last_trim_mc_run(luts):
    last = tomllib.loads((CASES / "trim_mc_last_run.toml").read_text())
    oscillator = model.Ring(DESIGN, TYPICAL, luts)
    sigma = oscillator.sigma_f(last["bias_ua"] * 1e-6, 64)["sigma_f"]
    ratio = 100 * sigma / last["sigma_f_pct"]
    assert 1 / 1.5 <= ratio <= 1.5


def test_model_needs_its_tables(tmp_path):
    with pytest.raises(lut.LutError, match="censize lut --device sg13_lv_nmos --corner mos_tt --temp 27"):
        model.Ring(DESIGN, TYPICAL, tmp_path)


# sizing steps

@pytest.mark.parametrize("bound, expected", [(0, 0), (5, 5), (9, 9), (10, None)])
def test_first_index_where_a_bound_holds(bound, expected):
    assert sizing.first(10, lambda index: index >= bound) == expected


def test_scaled_mirror_stays_on_the_grid():
    base = sizing.load(DESIGN)
    design = sizing.scaled(base, 1.297, 0.2)
    for name in ("mdiode", "m0", "mtrim", "mtrim0"):
        finger = design["device"][name]["w_um"] / design["device"][name]["ng"]
        assert finger == pytest.approx(round(finger / 0.005) * 0.005)
        assert finger == pytest.approx(base["device"][name]["w_um"] / base["device"][name]["ng"] * 1.297, abs=0.003)
    assert design["device"]["mcap"]["w_um"] == pytest.approx(0.2)
    assert base["device"]["m0"]["w_um"] == 51.8


def test_written_design_keeps_the_rest(tmp_path):
    base = sizing.load(DESIGN)
    design = sizing.scaled(base, 1.1, 0.25)
    design["bias"].update(min_ua=12.3, max_ua=35.6)
    path = sizing.write(DESIGN, design, tmp_path / "ring_osc.toml", "censize ring --f 0.9e9:1.1e9 --vdd 1.2")
    text = path.read_text()
    assert text.startswith("# written by `censize ring --f 0.9e9:1.1e9 --vdd 1.2`")
    written = sizing.load(path)
    assert written["bias"]["min_ua"] == 12.3 and written["bias"]["max_ua"] == 35.6
    assert written["device"]["mcap"]["w_um"] == pytest.approx(0.25)
    assert written["device"]["mna"] == base["device"]["mna"]
    assert written["trim"] == base["trim"]


# bounds of the analytic sizes

FIGURES = {"f_top_ghz": 1.215, "headroom_mv": {"ss_m25": 3.0, "ss_75": 8.0},
           "f_bottom_ghz": {"tt_27": 0.80, "ff_m25": 0.87}, "sigma_f_pct": 1.9, "steps_pct": [1.1, 0.9, 0.8],
           "trim_half_range_pct": 12.8, "trim_needed_pct": 10.9}


def missed(figures):
    return [bound.what for bound in sizing.bounds(figures, 1.21, 0.88) if not bound.met]


def test_bounds_all_met():
    assert missed(FIGURES) == []


@pytest.mark.parametrize("key, value, what", [
    ("f_top_ghz", 1.2099, "f at the top bias"),
    ("headroom_mv", {"ss_m25": -0.01, "ss_75": 8.0}, "headroom of M0 at the top bias, ss_m25"),
    ("headroom_mv", {"ss_m25": 3.0, "ss_75": -0.01}, "headroom of M0 at the top bias, ss_75"),
    ("f_bottom_ghz", {"tt_27": 0.80, "ff_m25": 0.8801}, "f at the bottom bias, bank code 7, ff_m25"),
    ("sigma_f_pct", 2.001, "sigma_f"),
    ("steps_pct", [1.1, 0.699, 0.8], "smallest bank step"),
    ("trim_needed_pct", 12.81, "trim half range"),
])
def test_bound_just_past_its_limit_is_missed(key, value, what):
    found = missed({**FIGURES, key: value})
    assert len(found) == 1 and found[0].startswith(what)


@pytest.mark.parametrize("bottom", [{"tt_27": 0.90, "ff_m25": 0.85}, {"ff_m25": 0.85, "tt_27": 0.90}])
def test_bottom_bound_reads_the_highest_corner_in_either_order(bottom):
    found = [bound for bound in sizing.bounds({**FIGURES, "f_bottom_ghz": bottom}, 1.21, 0.88)
             if bound.what.startswith("f at the bottom")]
    assert found[0].value == 0.90 and "tt_27" in found[0].what and not found[0].met


def test_report_says_a_missed_bound_makes_a_start_point():
    report = {"top_ghz": 1.21, "bottom_ghz": 0.88, "mirror_scale": 0.886, "trim_bits": 7, "trim_half_range_pct": 10.9,
              "unit_um": 0.3, "bottom_ua": 16.8, "top_ua": 32.4, "fastest": "ff_m25"}
    found = sizing.bounds({**FIGURES, "sigma_f_pct": 2.1}, 1.21, 0.88)
    lines = sizing.describe("censize ring", "x.toml", 3e-15, "from --wiring-ff", report, found, {})
    assert lines[-1] == "1 of 7 bounds missed, so x.toml is written as a start point for `censize ring --trials`, " \
                        "not as a design"
    assert "0.9 to 1.1 GHz asked" in lines[2]
    found = sizing.bounds(FIGURES, 1.21, 0.88)
    assert sizing.describe("censize ring", "x.toml", 3e-15, "", report, found, {})[-1] == "every bound met: x.toml"


# reach of the committed core

class Reach:
    """A stand-in for the model that reaches a fixed span at each corner."""
    spans = {}

    def __init__(self, design, corner, folder, wiring_f):
        self.corner = corner

    def window(self):
        return 4e-6, 130e-6

    def reach(self, cap_code, trim_code):
        return self.spans[self.corner.name]


@pytest.mark.parametrize("order", [("tt_27", "ss_m25"), ("ss_m25", "tt_27")])
def test_range_beyond_reach_names_frequency_and_corner(order, monkeypatch):
    monkeypatch.setattr(model, "Ring", Reach)
    monkeypatch.setattr(Reach, "spans", {"tt_27": (0.19e9, 2.6e9), "ss_m25": (0.15e9, 2.07e9)})
    corners = {name: kit.Corner(name, "tt", 1.2, 27.0) for name in order}
    base = sizing.load(DESIGN)
    with pytest.raises(sizing.SizingError, match=r"6\.600 GHz .* above 2\.070 GHz, the highest that the ring "
                                                  r"reaches at ss_m25"):
        sizing.reachable(base, corners, 6.6e9, 0.88e9, 5e9, 6e9, None, 0.0)
    with pytest.raises(sizing.SizingError, match=r"0\.176 GHz .* below 0\.190 GHz, the lowest that the ring "
                                                  r"reaches at tt_27"):
        sizing.reachable(base, corners, 1.21e9, 0.176e9, 0.18e9, 1.1e9, None, 0.0)
    sizing.reachable(base, corners, 2.07e9, 0.19e9, 0.2e9, 1.8e9, None, 0.0)


# the analytic result used again

def test_inputs_key_follows_the_design_and_the_range(tmp_path):
    corners = {"tt_27": TYPICAL}
    for device in model.DEVICES:
        lut.path(device, "mos_tt", 27.0, tmp_path).write_bytes(b"table")
    design = tmp_path / "ring_osc.toml"
    design.write_text(DESIGN.read_text())
    limits = ROOT / predict.LIMITS
    key = sizing.inputs_key(design, limits, 0.9e9, 1.1e9, 1.2, 3e-15, tmp_path, corners)
    assert key == sizing.inputs_key(design, limits, 0.9e9, 1.1e9, 1.2, 3e-15, tmp_path, corners)
    assert key != sizing.inputs_key(design, limits, 0.9e9, 1.2e9, 1.2, 3e-15, tmp_path, corners)
    assert key != sizing.inputs_key(design, limits, 0.9e9, 1.1e9, 1.2, 3.1e-15, tmp_path, corners)
    design.write_text(DESIGN.read_text() + "\n")
    assert key != sizing.inputs_key(design, limits, 0.9e9, 1.1e9, 1.2, 3e-15, tmp_path, corners)


def test_current_result_needs_its_inputs_line(tmp_path):
    base = sizing.load(DESIGN)
    path = sizing.write(DESIGN, base, tmp_path / "ring_osc.toml", "censize ring", key="abc")
    assert sizing.current(path, "abc")["bias"] == base["bias"]
    assert sizing.current(path, "abd") is None
    assert sizing.current(tmp_path / "none.toml", "abc") is None
    sizing.write(DESIGN, base, path, "censize ring")
    assert sizing.current(path, "abc") is None


def test_ring_command_uses_a_current_result_again(tmp_path, monkeypatch, capsys):
    calls = []
    base = sizing.load(DESIGN)
    report = {"top_ghz": 1.21, "bottom_ghz": 0.88, "mirror_scale": 0.886, "trim_bits": 7,
              "trim_half_range_pct": 10.9, "unit_um": 0.3, "bottom_ua": 16.8, "top_ua": 32.4, "fastest": "ff_m25",
              "figures": {**FIGURES, "sigma_f_pct": 2.1}}
    monkeypatch.setattr(sizing, "size", lambda *args, **kwargs: calls.append(1) or (base, report))
    monkeypatch.setattr(model, "predict", lambda *args: {"f_max_ghz": 1.3})
    for entry in model.tables(kit.corners(ROOT / predict.LIMITS)):
        lut.path(*entry, tmp_path).write_bytes(b"table")
    args = ["ring", "--f", "0.9e9:1.1e9", "--vdd", "1.2", "--out", str(tmp_path / "ring"), "--luts", str(tmp_path),
            "--wiring-ff", "3", "--design", str(DESIGN), "--limits", str(ROOT / predict.LIMITS)]
    assert cli.main(args) == 1
    first = capsys.readouterr().out.splitlines()
    assert cli.main(args) == 1
    second = capsys.readouterr().out.splitlines()
    assert len(calls) == 1
    assert "is current for these inputs, so it is used again" in second[1]
    assert first[-1] == second[-1] and first[-1].startswith("1 of 7 bounds missed")


@pytest.mark.parametrize("args, words", [
    (["--vdd", "0"], "outside 1.0 to 1.4 V"),
    (["--vdd", "3.3"], "outside 1.0 to 1.4 V"),
    (["--vdd", "1.2", "--trials", "2", "--calibration", "none.spice"], "`make calibrate` comes first"),
    (["--vdd", "1.2", "--cold"], "--cold belongs to a search"),
])
def test_ring_command_checks_before_any_work(args, words, tmp_path, capsys):
    for entry in model.tables(kit.corners(ROOT / predict.LIMITS)):
        lut.path(*entry, tmp_path).write_bytes(b"table")
    code = cli.main(["ring", "--f", "0.9e9:1.1e9", *args, "--out", str(tmp_path / "ring"), "--luts", str(tmp_path),
                     "--extracted", str(DESIGN), "--design", str(DESIGN), "--limits", str(ROOT / predict.LIMITS)])
    captured = capsys.readouterr()
    assert code == 2 and words in captured.err
    assert captured.out == "" and not (tmp_path / "ring").exists()


@pytest.mark.parametrize("args", [["--gm-id", "10"], ["--gm-id", "10", "--length", "0.5"], ["--vds", "0.6"]])
def test_lut_query_needs_three_figures(args, tmp_path, capsys):
    code = cli.main(["lut", "--device", "sg13_lv_nmos", "--corner", "mos_tt", "--out", str(tmp_path), *args])
    assert code == 2 and "a query needs --gm-id, --length and --vds" in capsys.readouterr().err


def test_every_option_has_a_help_text():
    for name, command in cli.parser()._subparsers._group_actions[0].choices.items():
        assert command.description, name
        for action in command._actions:
            if action.dest != "help" and not action.option_strings == []:
                assert action.help and ("default" in action.help or action.required
                                        or action.const is True), (name, action.dest)
