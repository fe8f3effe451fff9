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
    assert "censize lut --device sg13_lv_nmos --corner mos_ss --temp -25" in capsys.readouterr().err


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
