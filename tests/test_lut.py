import math
from pathlib import Path

import numpy as np
import pytest

from censize import cli, lut
from censize.kit import KitError

CASES = Path(__file__).parent / "cases" / "lut_sweep"


# names, refusals and the sweep reader

def test_names_carry_the_temperature():
    assert lut.path("sg13_lv_nmos", "mos_ss", -25).name == "sg13_lv_nmos_mos_ss_m25.npz"
    assert lut.path("sg13_lv_nmos", "mos_ss", 75).name == "sg13_lv_nmos_mos_ss_75.npz"
    assert lut.path("sg13_lv_nmos", "mos_ss", 27.5).name == "sg13_lv_nmos_mos_ss_27p5.npz"


@pytest.mark.parametrize("device, corner, temp, kit_name", [
    ("sg13_lv_nfet", "mos_tt", 27, "ihp-sg13g2"),
    ("sg13_lv_nmos", "mos_tf", 27, "ihp-sg13g2"),
    ("sg13_lv_nmos", "mos_tt_mismatch", 27, "ihp-sg13g2"),
    ("sg13_lv_nmos", "mos_tt", -40.5, "ihp-sg13g2"),
    ("sg13_lv_nmos", "mos_tt", 125.5, "ihp-sg13g2"),
    ("sg13_lv_nmos", "mos_tt", float("nan"), "ihp-sg13g2"),
    ("sg13_lv_nmos", "mos_tt", 27, "nokit"),
])
def test_refuses_what_the_kit_lacks(device, corner, temp, kit_name):
    with pytest.raises((lut.LutError, KitError)):
        lut.check(device, corner, temp, kit_name)


@pytest.mark.parametrize("temp", [-40, 125])
def test_takes_the_ends_of_the_temperature_range(temp):
    lut.check("sg13_hv_pmos", "mos_sf", temp)


@pytest.mark.parametrize("args", [
    ["--device", "sg13_lv_nfet", "--corner", "mos_tt"],
    ["--device", "sg13_lv_nmos", "--corner", "mos_tf"],
    ["--device", "sg13_lv_nmos", "--corner", "mos_tt", "--kit", "nokit"],
    ["--device", "sg13_lv_nmos", "--corner", "mos_tt", "--temp", "hot"],
    ["--device", "sg13_lv_nmos", "--corner", "mos_tt", "--temp", "200"],
])
def test_command_refuses_with_one_line(args, tmp_path, capsys):
    try:
        code = cli.main(["lut", *args, "--out", str(tmp_path)])
    except SystemExit as stop:
        code = stop.code
    assert code == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("censize: ")
    assert not list(tmp_path.iterdir())


def test_reads_a_sweep():
    columns = lut.read_sweep((CASES / "good.txt").read_text(), np.array([0.0, 0.5, 1.0]), np.array([0.5, 1.0]))
    assert columns["id"].shape == (2, 3)
    assert columns["gm"][1, 2] == pytest.approx(1.001e-5)
    assert columns["cgg"][0, 1] == pytest.approx(1.5e-15)
    assert columns["vdsat"][1, 2] == pytest.approx(0.45)


@pytest.mark.parametrize("case", ["short", "nan", "text", "column", "order"])
def test_refuses_a_garbled_sweep(case):
    with pytest.raises(lut.LutError):
        lut.read_sweep((CASES / f"{case}.txt").read_text(), np.array([0.0, 0.5, 1.0]), np.array([0.5, 1.0]))


def test_a_run_that_writes_no_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lut.simulate, "run", lambda *args, **kwargs: "")
    with pytest.raises(lut.LutError, match="wrote no sweep"):
        lut.build("sg13_lv_nmos", "mos_tt", 27, tmp_path, lengths=(0.13,), progress=lambda line: None)


# the query on tables with known curves

def synthetic(folder, gm_id, current):
    vgs = np.round(np.linspace(0, 1.2, len(gm_id)), 6)
    shape = (2, 2, len(vgs))
    current = np.broadcast_to(current, shape)
    gm = np.broadcast_to(gm_id, shape) * current
    arrays = {"id": current, "gm": gm, "gds": gm / 20, "cgg": np.full(shape, 1e-15), "cdd": np.full(shape, 8e-16),
              "cjd": np.full(shape, 3e-16), "vdsat": np.full(shape, 0.1), "vth": np.full(shape, 0.4)}
    target = Path(folder) / "sg13_lv_nmos_mos_tt_27.npz"
    np.savez(target, device="sg13_lv_nmos", corner="mos_tt", temp=27.0, kit="ihp-sg13g2", w_um=1.0,
             l_um=np.array([0.13, 1.0]), vds=np.array([0.3, 0.6]), vgs=vgs, **arrays, **lut.derive(arrays))
    return lut.Table(target)


def test_gm_id_query_on_a_falling_curve(tmp_path):
    table = synthetic(tmp_path, np.array([20.0, 16.0, 12.0, 8.0, 4.0]), np.array([1e-8, 1e-7, 1e-6, 1e-5, 1e-4]))
    found = table.by_gm_id(10.0, 0.5, 0.45)
    assert found["vgs"] == pytest.approx(0.75)
    assert found["gain"] == pytest.approx(20.0)
    assert found["id_w"] == pytest.approx(5.5e-6)
    for outside in (3.9, 20.1):
        with pytest.raises(lut.LutError):
            table.by_gm_id(outside, 0.5, 0.45)


@pytest.mark.parametrize("gm_id, top, vgs", [([20.0, 22.0, 12.0, 8.0, 4.0], 22.0, 0.3),
                                              ([22.0, 20.0, 21.0, 8.0, 4.0], 21.0, 0.6)])
def test_gm_id_query_takes_the_branch_above_the_last_peak(tmp_path, gm_id, top, vgs):
    table = synthetic(tmp_path, np.array(gm_id), np.array([1e-8, 1e-7, 1e-6, 1e-5, 1e-4]))
    assert table.by_gm_id(top, 1.0, 0.6)["vgs"] == pytest.approx(vgs)
    with pytest.raises(lut.LutError):
        table.by_gm_id(top + 0.5, 1.0, 0.6)


@pytest.mark.parametrize("current", [[1e-11, 1e-10, 1e-9, 1e-8, 1e-7], [3e-10, 1e-10, 1e-9, 1e-8, 1e-7]])
def test_weak_inversion_slope_from_the_lowest_current(tmp_path, current):
    table = synthetic(tmp_path, np.full(5, 30.0), np.array(current))
    found = lut.weak_inversion(table, 1.0, 0.6, 1e-9)
    assert found["vgs"] == pytest.approx(0.6)
    assert found["slope"] == pytest.approx(math.log(10) / 0.3)


def test_weak_inversion_needs_a_decade_on_each_side(tmp_path):
    table = synthetic(tmp_path, np.full(5, 30.0), np.array([1e-11, 1e-10, 1e-9, 1e-8, 1e-7]))
    with pytest.raises(lut.LutError):
        lut.weak_inversion(table, 1.0, 0.6, 3e-11)


def test_table_outside_its_lengths_fails(tmp_path):
    table = synthetic(tmp_path, np.array([20.0, 16.0, 12.0, 8.0, 4.0]), np.array([1e-8, 1e-7, 1e-6, 1e-5, 1e-4]))
    with pytest.raises(lut.LutError):
        table.at("gm", 1.1, 0.6, 0.6)


def test_missing_table_names_its_command(tmp_path):
    with pytest.raises(lut.LutError, match="censize lut --device sg13_lv_pmos --corner mos_ss --temp -25"):
        lut.Table.open("sg13_lv_pmos", "mos_ss", -25, tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "empty.npz").write_bytes(b"")
    with pytest.raises(lut.LutError):
        lut.Table(tmp_path / "empty.npz")
    np.savez(tmp_path / "part.npz", gm=np.zeros(3))
    with pytest.raises(lut.LutError, match="no l_um"):
        lut.Table(tmp_path / "part.npz")


# tables of the kit's devices, and their cross-checks against second runs

@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    made = {}
    for device, temp in (("sg13_lv_nmos", 27), ("sg13_lv_nmos", 75), ("sg13_lv_pmos", 27)):
        assert cli.main(["lut", "--device", device, "--corner", "mos_tt", "--temp", str(temp),
                         "--out", str(folder)]) == 0
        made[device, temp] = lut.Table.open(device, "mos_tt", temp, folder)
    return folder, made


@pytest.mark.sim
def test_command_prints_a_line_per_length(tables, capsys):
    folder, _ = tables
    assert cli.main(["lut", "--device", "sg13_hv_nmos", "--corner", "mos_ss", "--temp", "-25",
                     "--out", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sum("L = " in line for line in lines) == len(lut.GRIDS["hv"]["lengths"])
    assert lines[-1] == str(folder / "sg13_hv_nmos_mos_ss_m25.npz")


@pytest.mark.sim
def test_two_temperatures_give_two_tables(tables):
    folder, made = tables
    assert sorted(path.name for path in folder.glob("sg13_lv_nmos_*.npz")) == [
        "sg13_lv_nmos_mos_tt_27.npz", "sg13_lv_nmos_mos_tt_75.npz"]
    cold = made["sg13_lv_nmos", 27].at("gm_id", 1.0, 0.6, 0.3)[0]
    hot = made["sg13_lv_nmos", 75].at("gm_id", 1.0, 0.6, 0.3)[0]
    assert cold > 1.05 * hot


# a figure of the table against the same figure worked out another way from the sweeps: gm/ID in weak inversion
# against 1/(n U_T) with n from the slope of ID, gm against the central difference of ID, the threshold against
# the extrapolation from the largest gm (3 to 15% above the model's at L = 1 um), and Vdsat against 2 ID / gm in
# strong inversion
@pytest.mark.sim
@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("check, bias, figure, second, tolerance", [
    (lut.weak_inversion, (1.0, 0.6, 1e-9), "gm_id", "slope", 0.05),
    (lut.finite_gm, (0.13, 0.6, 0.6), "gm", "difference", 0.02),
    (lut.extrapolated_vth, (1.0, 0.05), "vth", "extrapolated", 0.2),
    (lut.square_law_vdsat, (0.13, 0.6, 0.7), "vdsat", "square_law", 0.15),
])
def test_table_against_its_sweep(tables, device, check, bias, figure, second, tolerance):
    found = check(tables[1][device, 27], *bias)
    assert found[figure] == pytest.approx(found[second], rel=tolerance)


@pytest.mark.sim
@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_weak_inversion_slope_factor(tables, device):
    assert 1.0 < lut.weak_inversion(tables[1][device, 27], 1.0, 0.6, 1e-9)["n"] < 2.0


# The AC current gain crosses 1 about 10% above gm/(2 pi cgg), because the drain current also carries the
# gate-drain capacitance's current. The drain capacitance is read from the AC drain current at 1 MHz.
@pytest.mark.sim
@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("figure, run, vgs, tolerance", [("ft", lut.ac_ft, 0.7, 0.15), ("cdd", lut.ac_cdd, 0.6, 0.05)])
def test_ac_run_against_the_table(tables, device, figure, run, vgs, tolerance, tmp_path):
    table = tables[1][device, 27]
    assert run(table, 0.13, 0.6, vgs, tmp_path) == pytest.approx(table.at(figure, 0.13, 0.6, vgs)[0], rel=tolerance)


@pytest.mark.sim
@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_gain_against_a_common_source_stage(tables, device, tmp_path):
    table = tables[1][device, 27]
    found = lut.ac_gain(table, 0.5, 0.6, 0.6, tmp_path)
    assert found["vds"] == pytest.approx(0.6, abs=0.002)
    assert found["gain"] == pytest.approx(table.at("gain", 0.5, 0.6, 0.6)[0], rel=0.03)


@pytest.mark.sim
def test_gm_id_query_lands_on_its_figure(tables):
    table = tables[1]["sg13_lv_pmos", 27]
    found = table.by_gm_id(12.0, 0.3, 0.6)
    assert table.at("gm_id", 0.3, 0.6, found["vgs"])[0] == pytest.approx(12.0, rel=0.01)
