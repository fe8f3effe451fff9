import copy
import math
from pathlib import Path

import pytest

from cases.search_case import START
from censize import kit
from censize.ring import search

UNREFINED = "tests/cases/ring_osc_unrefined.toml"


def good():
    return search.Figures(
        f_top_ghz=1.25, f_bottom_ghz={"ff_m25": 0.85, "sf_75": 0.86}, headroom_mv={"ss_m25": 5.0, "ss_75": 12.0},
        bank_steps_pct=[0.9, 0.88, 0.86, 0.84, 0.82, 0.8, 0.78],
        startup={corner: {"period_err_ps": 5.0, "advance_ps": 9.0} for corner in search.STARTUP_CORNERS},
        keeper_area_um2={"mkeep": 0.1235, "mkeepn": 0.15}, sigma_f_pct=1.5, half_range_pct=9.0,
        currents_ua={"tt_27": {"idd_ua": 60.0, "idd_off_ua": 50.0}, "ss_m25": {"idd_ua": 66.0, "idd_off_ua": 58.0}},
        area_um2=800.0)


def changed(**changes):
    figures = copy.deepcopy(good())
    for name, value in changes.items():
        setattr(figures, name, value)
    return figures


def test_good_trial_is_feasible():
    assert search.violations(good()) == []


@pytest.mark.parametrize("figures", [
    changed(f_top_ghz=1.2099),
    changed(headroom_mv={"ss_m25": 5.0, "ss_75": -0.1}),
    changed(headroom_mv={"ss_m25": 5.0}),
    changed(f_bottom_ghz={"ff_m25": 0.85, "sf_75": 0.8801}),
    changed(f_bottom_ghz={}),
    changed(bank_steps_pct=[0.9, 0.88, 0.86, 0.699, 0.82, 0.8, 0.78]),
    changed(bank_steps_pct=[0.9, 0.88, 0.86, -0.5, 0.82, 0.8, 0.78]),
    changed(bank_steps_pct=[0.9, 0.88, 0.86]),
    changed(startup={**good().startup, "ss_75": {"period_err_ps": 7.85, "advance_ps": 9.0}}),
    changed(startup={**good().startup, "fs_m25": {"period_err_ps": 5.0, "advance_ps": 15.69}}),
    changed(startup={corner: value for corner, value in good().startup.items() if corner != "ff_m25"}),
    changed(keeper_area_um2={"mkeep": 0.1234, "mkeepn": 0.15}),
    changed(keeper_area_um2={"mkeep": 0.1235}),
    changed(sigma_f_pct=2.01, half_range_pct=12.0),
    changed(half_range_pct=4 * 1.5 / 0.73 - 0.01),
    changed(failed=["tune at ss_m25: no figure"]),
])
def test_each_bound_just_past_is_a_violation(figures):
    found = search.violations(figures)
    assert len(found) == 1 or found == ["no period_err_ps at ff_m25", "no advance_ps at ff_m25"]


@pytest.mark.parametrize("figures", [
    changed(f_top_ghz=1.21),
    changed(headroom_mv={"ss_m25": 0.0, "ss_75": 0.0}),
    changed(f_bottom_ghz={"ff_m25": 0.88}),
    changed(bank_steps_pct=[0.7] * 7),
    changed(startup={corner: {"period_err_ps": 7.84, "advance_ps": 15.68} for corner in search.STARTUP_CORNERS}),
    changed(sigma_f_pct=2.0, half_range_pct=4 * 2.0 / 0.73),
])
def test_each_bound_itself_holds(figures):
    assert search.violations(figures) == []


@pytest.mark.parametrize("figures", [changed(f_top_ghz=math.nan), changed(sigma_f_pct="1.5"),
                                     changed(headroom_mv={"ss_m25": None, "ss_75": 1.0})])
def test_garbled_figure_fails(figures):
    with pytest.raises(search.SearchError):
        search.violations(figures)


def test_objective_takes_the_largest_current():
    assert search.objective(good()) == (66.0, 800.0)
    off = changed(currents_ua={"tt_27": {"idd_ua": 60.0, "idd_off_ua": 70.0}, "ss_m25": {"idd_ua": 66.0, "idd_off_ua": 58.0}})
    assert search.objective(off) == (70.0, 800.0)


def test_objective_needs_every_current():
    with pytest.raises(search.SearchError):
        search.objective(changed(currents_ua={"tt_27": {"idd_ua": 60.0, "idd_off_ua": 50.0}}))


def test_best_in_both_orders():
    low = good()
    high = changed(currents_ua={"tt_27": {"idd_ua": 61.0, "idd_off_ua": 50.0}, "ss_m25": {"idd_ua": 67.0, "idd_off_ua": 58.0}})
    assert search.PROBLEM.best([low, high]) is low
    assert search.PROBLEM.best([high, low]) is low


def test_area_breaks_a_tie_in_both_orders():
    small, large = changed(area_um2=700.0), changed(area_um2=900.0)
    assert search.PROBLEM.best([small, large]) is small
    assert search.PROBLEM.best([large, small]) is small


def test_infeasible_trials_are_never_best():
    cheap = changed(currents_ua={"tt_27": {"idd_ua": 30.0, "idd_off_ua": 20.0}, "ss_m25": {"idd_ua": 35.0, "idd_off_ua": 25.0}},
                    f_top_ghz=1.0)
    assert search.PROBLEM.best([cheap, good()]).f_top_ghz == 1.25
    assert search.PROBLEM.best([cheap]) is None


# the trim DAC and the mirror of a trial

def test_bit_six_is_one_finger_of_m0():
    units = search.trim_units(7.4, 0.3)
    assert 8 * units["mtrim"]["w_um"] == pytest.approx(7.4, abs=8 * 0.0025)
    assert units["mtrim1"]["w_um"] == pytest.approx(units["mtrim"]["w_um"] / 2, abs=0.003)
    assert all(unit["l_um"] == 0.3 for unit in units.values())


def test_trim_units_stay_on_the_grid_and_above_the_smallest_finger():
    for finger in (1.0, 2.37, 7.4):
        for unit in search.trim_units(finger, 0.5).values():
            assert unit["w_um"] >= 0.3
            assert unit["w_um"] / 0.005 == pytest.approx(round(unit["w_um"] / 0.005))


@pytest.mark.parametrize("ratio, fingers", [(2.0, 4), (4.0, 2), (8.0, 1)])
def test_mirror_ratio_sets_the_diode(ratio, fingers):
    found = search.mirror(7.4, 0.3, ratio)
    assert found["m0"]["ng"] == 7 and found["m0"]["w_um"] == pytest.approx(51.8)
    assert found["mdiode"]["ng"] == fingers
    assert 8 * 7.4 / found["mdiode"]["w_um"] == pytest.approx(ratio, rel=0.01)


@pytest.mark.parametrize("ratio", [0.0, -2.0])
def test_mirror_needs_a_positive_ratio(ratio):
    with pytest.raises(search.SearchError):
        search.mirror(7.4, 0.3, ratio)


def test_constraints_hold_where_the_trial_is_feasible():
    assert max(search.constraints(good()).values()) <= 0
    assert search.constraints(changed(f_top_ghz=1.2))["f_top"] > 0
    assert search.constraints(changed(startup={}))["startup"] == 1.0


def test_allowance_sums_every_capacitor_on_a_net(tmp_path):
    path = tmp_path / "extracted.spice"
    lines = [".subckt ring_osc d0 d1 d2 y ibias vss", "Cw0 d0 d1 1e-15", "Cw1 d0 vss 2e-15", "Cw2 d2 y 0.5e-15",
             "Cw3 y ibias 3e-15", "Cw4 ibias vss 1e-15", ".ends ring_osc"]
    path.write_text("\n".join(lines) + "\n")
    found = search.allowance(path)
    assert found == pytest.approx({"d0": 3e-15, "d1": 1e-15, "d2": 0.5e-15, "y": 3.5e-15, "ibias": 4e-15})


def test_allowance_needs_a_readable_netlist(tmp_path):
    with pytest.raises(search.SearchError):
        search.allowance(tmp_path / "none.spice")
    path = tmp_path / "garbled.spice"
    path.write_text("Cw0 d0 d1 1e-15\nCw1 d2 y ibias vss\n")
    with pytest.raises(search.SearchError):
        search.allowance(path)
    path.write_text("Cw0 d0 d1 1e-15\nCw1 d2 y 1e-15\n")
    with pytest.raises(search.SearchError, match="no wiring on ibias"):
        search.allowance(path)


def test_wiring_goes_inside_the_cell():
    text = search.wired(".subckt ring_osc y vss\nxm1 y y vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n", {"y": 2e-15})
    assert text.splitlines()[-2:] == ["cw_y y vss 2.0000e-15", ".ends"]
    with pytest.raises(search.SearchError):
        search.wired("xm1 y y vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n", {"y": 2e-15})


def test_gate_area():
    text = "xm1 a b c d sg13_lv_nmos w=2u l=0.13u ng=2\nxm2 a b c d sg13_lv_pmos w=0.5u l=0.5u ng=1\ncw_y y vss 1e-15\n"
    assert search.gate_area(text) == pytest.approx(0.51)


def test_the_unrefined_design_sits_at_the_middle_of_its_scales():
    from censize.design import load
    base = load(UNREFINED)
    params = search.params_of(base, base, (base["bias"]["max_ua"], base["bias"]["min_ua"], base["device"]["mkeep"]["w_um"]))
    assert params["core_p"] == params["core_n"] == params["buffer"] == params["top"] == params["bottom"] == 1.0
    assert params["keeper_p"] == 1.0
    assert params["mirror_ratio"] == pytest.approx(2.0)
    design = search.geometry(params, base)
    for name in (*search.CORE_P, *search.CORE_N, *search.BUFFER, "m0", "mdiode", "mkeep", "mkeepn", "mcap"):
        assert design["device"][name] == pytest.approx(base["device"][name]) or design["device"][name] == base["device"][name]


def test_design_text_reads_back(tmp_path):
    from censize.design import load
    base = load("design/ring_osc.toml")
    params = {**START, "core_p": 0.6, "finger_um": 5.0, "mirror_ratio": 3.0, "unit_l_um": 0.3}
    design = search.geometry(params, base)
    path = tmp_path / "ring_osc.toml"
    path.write_text(search.design_text(Path("design/ring_osc.toml").read_text(), design, "trial"))
    back = load(path)
    assert path.read_text().startswith("# trial\n")
    for name, device in design["device"].items():
        assert back["device"][name]["w_um"] == pytest.approx(device["w_um"], abs=1e-4)
        assert back["device"][name]["l_um"] == pytest.approx(device["l_um"], abs=1e-4)
        assert back["device"][name]["ng"] == device["ng"]


# ngspice runs of a trial's own parts

def typical():
    return kit.corners()["tt_27"]


@pytest.fixture(scope="module")
def unrefined(tmp_path_factory):
    """A copy of the benches with the cell and parameters of the design that the recorded runs measured."""
    import shutil
    from censize import netlist
    root = tmp_path_factory.mktemp("unrefined")
    shutil.copytree("benches", root / "benches")
    netlist.write("ring_osc", "netlist", root / "cells/ring_osc.spice", UNREFINED)
    netlist.write("ring_osc", "params", root / "benches/ring_osc/params.spice", UNREFINED)
    return root


def test_idd_off_matches_the_startup_bench(unrefined, tmp_path):
    # the startup bench on the schematic of the unrefined design at tt_27 read idd_off_ua 52.29 at its 1.00 GHz
    # bias of 16.968 uA (signoff sim startup --schematic --corner tt_27)
    found = search.idd_off(unrefined, typical(), 16.968, tmp_path)
    assert found == pytest.approx(52.29, rel=0.01)


def test_idd_off_fails_without_a_cell(tmp_path):
    import shutil
    shutil.copytree("benches", tmp_path / "benches")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/ring_osc.spice").write_text("* no cell\n")
    with pytest.raises(search.simulate.SimulationError):
        search.idd_off(tmp_path, typical(), 16.968, tmp_path / "run")


def test_matched_units_carry_their_shares(tmp_path):
    units = search.matched_units(7.4, 0.3, tmp_path, typical())
    assert all(unit["l_um"] == 0.3 for unit in units.values())
    # the committed dac, sized by the trim study on the whole ring, has units of 0.87, 0.92, 0.47 and 0.43 um
    for name, committed in (("mtrim", 0.87), ("mtrim2", 0.92), ("mtrim1", 0.47), ("mtrim0", 0.43)):
        assert units[name]["w_um"] == pytest.approx(committed, rel=0.08)


def test_idd_run_matches_the_power_bench(unrefined, tmp_path):
    # the power bench on the schematic of the unrefined design at tt_27 read idd_ua 62.328 at ibias_ua 16.958
    # (signoff sim power --schematic --corner tt_27)
    found = search.idd_run(unrefined, typical(), 15.0, tmp_path)
    assert found["ibias_ua"] == pytest.approx(16.958, rel=0.01)
    assert found["idd_ua"] == pytest.approx(62.328, rel=0.01)


# the summed wiring of the extraction of the unrefined design, in F
SUMMED = {"d0": 4.857e-15, "d1": 4.166e-15, "d2": 4.430e-15, "y": 16.14e-15, "ibias": 17.07e-15}


def test_phase_share_brings_the_schematic_to_the_calibration(tmp_path):
    share, check = search.phase_scale(UNREFINED, SUMMED, "tests/cases/calibration_unrefined.spice", typical(), tmp_path)
    assert 0.5 < share < 0.9
    assert check == pytest.approx(0.99997475e9, rel=0.003)


def test_phase_share_needs_a_calibration(tmp_path):
    with pytest.raises(search.SearchError):
        search.phase_scale(UNREFINED, SUMMED, tmp_path / "none.spice", typical(), tmp_path)


def test_only_the_phase_nodes_are_scaled():
    found = search.scaled_wiring(SUMMED, 0.5)
    assert found["d1"] == pytest.approx(SUMMED["d1"] / 2) and found["y"] == SUMMED["y"] and found["ibias"] == SUMMED["ibias"]


def test_a_trial_copy_runs_the_post_scripts_of_the_project(tmp_path):
    text = Path("design/ring_osc.toml").read_text()
    copy_root = search.trial_root(tmp_path, text, ".", SUMMED)
    assert (copy_root / ".venv/bin/python").exists()
    assert (copy_root / "cells/ring_osc.spice").read_text().count("cw_") == 5


@pytest.mark.parametrize("root", [0.62, 0.99, 2.37, 4.4])
def test_falling_root_finds_the_balance(root):
    found = search.falling_root(lambda width: root - width, 0.5, 5.0, 12)
    assert found == pytest.approx(root, abs=0.006)


def test_falling_root_stops_at_the_ends():
    assert search.falling_root(lambda width: -1.0, 0.5, 5.0, 8) == 0.5
    assert search.falling_root(lambda width: 1.0, 0.5, 5.0, 8) == 5.0
    assert search.falling_root(lambda width: 0.49 - width, 0.5, 5.0, 8) == 0.5
    assert search.falling_root(lambda width: 5.01 - width, 0.5, 5.0, 8) == 5.0


def test_idd_run_v_y_matches_the_tune_bench(unrefined, tmp_path):
    # the tune bench on the schematic of the unrefined design at ss_m25 read f_max_ghz 1.476 and vy_mean_v
    # 0.88112 at the top of the bias range, 34 uA (signoff sim tune --schematic --corner ss_m25)
    found = search.idd_run(unrefined, kit.corners()["ss_m25"], 30.0, tmp_path, 1.476e9)
    assert found["ibias_ua"] == pytest.approx(34.0, rel=0.01)
    assert found["vy_run_v"] == pytest.approx(0.88112, abs=0.003)


def test_row_value_reads_one_figure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntrim_step,sf_75,0.217,%,schematic\ntrim_step,fs_m25,0.251,%,schematic\n")
    assert search.row_value(path, "trim_step", "sf_75") == 0.217
    assert search.row_value(path, "trim_step", "fs_m25") == 0.251
    for row, corner in (("trim_step", "tt_27"), ("capbank_step", "sf_75")):
        with pytest.raises(search.simulate.SimulationError):
            search.row_value(path, row, corner)
    path.write_text("row,where,value,unit,netlist\ntrim_step,sf_75,void,%,schematic\n")
    with pytest.raises(search.simulate.SimulationError):
        search.row_value(path, "trim_step", "sf_75")
    with pytest.raises(search.simulate.SimulationError):
        search.row_value(tmp_path / "none.csv", "trim_step", "sf_75")
