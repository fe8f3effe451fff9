import math
import subprocess
import sys
from datetime import datetime
from pathlib import Path

import numpy as np
import pytest

from censize import cli, kit, lut
from censize.kit import KitError
from censize.ring import predict
from censize.simulate import SimulationError

ROOT = Path(__file__).resolve().parent.parent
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


def test_unknown_device_lists_the_devices(tmp_path, capsys):
    with pytest.raises(KitError) as error:
        lut.check("nodevice", "mos_tt", 27)
    assert all(device in str(error.value) for device in kit.DEVICES)
    assert cli.main(["lut", "--device", "nodevice", "--corner", "mos_tt", "--out", str(tmp_path)]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "'nodevice'" in lines[0]
    assert all(device in lines[0] for device in kit.DEVICES)


# run folders

def test_a_failed_run_keeps_its_folder(tmp_path, monkeypatch):
    def fail(text, folder, name, kit_name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.out").write_text("Error: no such model\n")
        raise SimulationError(f"{folder}/{name}.sp: ngspice failed")

    monkeypatch.setattr(lut.simulate, "run", fail)
    with pytest.raises(SimulationError):
        lut.build("sg13_lv_nmos", "mos_tt", 27, tmp_path, lengths=(0.13,), progress=lambda line: None)
    assert (tmp_path / "run" / "sg13_lv_nmos_mos_tt_27" / "l0p13.out").exists()
    assert not lut.path("sg13_lv_nmos", "mos_tt", 27, tmp_path).exists()


@pytest.mark.sim
@pytest.mark.parametrize("keep", [False, True])
def test_run_folder_goes_once_the_table_is_written(tmp_path, keep):
    start = datetime.fromisoformat(lut.now())
    target = lut.build("sg13_lv_nmos", "mos_tt", 27, tmp_path, lengths=(0.13,), progress=lambda line: None, keep=keep)
    end = datetime.fromisoformat(lut.now())
    run = tmp_path / "run" / "sg13_lv_nmos_mos_tt_27"
    assert run.exists() == keep
    if keep:
        assert (run / "l0p13.txt").exists() and (run / "l0p13.sp").exists()
    table = lut.Table(target)
    assert table.units == lut.UNITS and table.kit == kit.KIT
    assert table.command == f"censize lut --device sg13_lv_nmos --corner mos_tt --temp 27 --out {tmp_path}"
    assert start <= datetime.fromisoformat(table.made) <= end
    assert table.made.endswith("Z")
    assert lut.made_by(target) == (table.command, table.made)


# the query on tables with known curves

def save(folder, gm_id, current, name="sg13_lv_nmos_mos_tt_27.npz", **extra):
    """A table of two lengths and two drain voltages with the same curves over VGS at each, and without the
    metadata unless given."""
    vgs = np.round(np.linspace(0, 1.2, len(gm_id)), 6)
    shape = (2, 2, len(vgs))
    current = np.broadcast_to(current, shape)
    gm = np.broadcast_to(gm_id, shape) * current
    arrays = {"id": current, "gm": gm, "gds": gm / 20, "cgg": np.full(shape, 1e-15), "cdd": np.full(shape, 8e-16),
              "cjd": np.full(shape, 3e-16), "vdsat": np.full(shape, 0.1), "vth": np.full(shape, 0.4)}
    target = Path(folder) / name
    device = "_".join(name.split("_")[:3])
    np.savez(target, device=device, corner="mos_tt", temp=27.0, kit="ihp-sg13g2", w_um=1.0,
             l_um=np.array([0.13, 1.0]), vds=np.array([0.3, 0.6]), vgs=vgs, **arrays, **lut.derive(arrays), **extra)
    return target


def synthetic(folder, gm_id, current, **extra):
    return lut.Table(save(folder, gm_id, current, **extra))


FALLING = np.array([20.0, 16.0, 12.0, 8.0, 4.0])
RISING = np.array([1e-8, 1e-7, 1e-6, 1e-5, 1e-4])
# VGS 0.3 V sits just below the floor and 0.6 V just above it
STRADDLING = np.array([1e-13, 0.99e-11, 1.01e-11, 1e-8, 1e-6])
PLATEAU = np.array([30.0, 28.0, 26.0, 15.0, 5.0])


def test_gm_id_query_on_a_falling_curve(tmp_path):
    table = synthetic(tmp_path, FALLING, RISING)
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
    table = synthetic(tmp_path, FALLING, RISING)
    with pytest.raises(lut.LutError):
        table.at("gm", 1.1, 0.6, 0.6)


def test_a_point_gives_a_float_and_arrays_give_arrays(tmp_path):
    table = synthetic(tmp_path, FALLING, RISING)
    assert type(table.at("gm", 0.5, 0.45, 0.6)) is float
    assert type(table.at("gm", np.float64(0.5), 0.45, np.float64(0.6))) is float
    found = table.at("gm", 0.5, 0.45, np.array([0.3, 0.6]))
    assert isinstance(found, np.ndarray) and found.shape == (2,)
    assert found[1] == table.at("gm", 0.5, 0.45, 0.6)
    assert table.at("gm", [0.5], 0.45, 0.6).shape == (1,)


# the current floor

def test_floor_answers_just_above_and_refuses_just_below(tmp_path):
    table = synthetic(tmp_path, PLATEAU, STRADDLING)
    assert table.at("gm_id", 1.0, 0.6, 0.6) == pytest.approx(26.0)
    with pytest.raises(lut.LutError, match=r"gm_id of sg13_lv_nmos at L = 1 um, VDS = 0\.6 V, VGS = 0\.3 V: "
                                           r"ID/W of the table falls to 9\.9e-12 A/um there, below the current floor "
                                           r"of 1e-11 A/um"):
        table.at("gm_id", 1.0, 0.6, 0.3)


@pytest.mark.parametrize("name", lut.SMALL_SIGNAL)
@pytest.mark.parametrize("vgs", [0.3, 0.45, [0.9, 0.45]])
def test_floor_refuses_every_small_signal_quantity(tmp_path, name, vgs):
    table = synthetic(tmp_path, PLATEAU, STRADDLING)
    with pytest.raises(lut.LutError, match="floor") as error:
        table.at(name, 0.5, 0.45, vgs)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("name", ["id", "id_w", "cgg", "cdd", "cjd", "vdsat", "vth"])
def test_floor_leaves_current_and_charge(tmp_path, name):
    table = synthetic(tmp_path, PLATEAU, STRADDLING)
    assert math.isfinite(table.at(name, 0.5, 0.45, 0.0))


def test_curve_is_nan_below_the_floor(tmp_path):
    curve = synthetic(tmp_path, PLATEAU, STRADDLING).curve("gm_id", 0.5, 0.45)
    assert np.isnan(curve[:2]).all()
    assert curve[2:] == pytest.approx(PLATEAU[2:])


def test_gm_id_query_stops_at_the_floor(tmp_path):
    table = synthetic(tmp_path, PLATEAU, STRADDLING)
    assert table.by_gm_id(26.0, 0.5, 0.45)["vgs"] == pytest.approx(0.6)
    with pytest.raises(lut.LutError, match=r"above 26\.00 /V, the largest above the current floor of 1e-11 A/um"):
        table.by_gm_id(27.0, 0.5, 0.45)


def test_gm_id_query_on_a_sweep_below_the_floor(tmp_path):
    table = synthetic(tmp_path, PLATEAU, np.array([1e-14, 1e-13, 1e-13, 1e-12, 1e-11]))
    with pytest.raises(lut.LutError, match="stays below the current floor"):
        table.by_gm_id(15.0, 0.5, 0.45)


# the query of the command line

@pytest.mark.parametrize("gm_id", [10, 10.0, np.float32(10.0)])
def test_query_gives_four_figures(tmp_path, gm_id):
    # half way between VGS = 0.6 V (gm/ID 12 /V at 1 uA) and 0.9 V (8 /V at 10 uA)
    found = lut.query(synthetic(tmp_path, FALLING, RISING), gm_id, 0.5, 0.45)
    assert found == pytest.approx({"vgs": 0.75, "id_w": 5.5e-6, "ft": (12e-6 + 80e-6) / 2 / (2 * math.pi * 1e-15),
                                   "gain": 20.0})


@pytest.mark.parametrize("gm_id, l_um, vds", [
    (10.0, 1.1, 0.45), (10.0, 0.12, 0.45), (10.0, 0.5, 0.65), (10.0, 0.5, 0.25),
    (20.5, 0.5, 0.45), (3.5, 0.5, 0.45), (0.0, 0.5, 0.45), (-10.0, 0.5, 0.45), (math.nan, 0.5, 0.45),
    (10.0, math.inf, 0.45), (10.0, 0.5, -0.45), (True, 0.5, 0.45), ("10", 0.5, 0.45),
])
def test_query_outside_the_table_fails_with_one_line(tmp_path, gm_id, l_um, vds):
    with pytest.raises(lut.LutError) as error:
        lut.query(synthetic(tmp_path, FALLING, RISING), gm_id, l_um, vds)
    assert "\n" not in str(error.value)


def test_query_below_the_floor_fails_with_one_line(tmp_path):
    with pytest.raises(lut.LutError, match="floor") as error:
        lut.query(synthetic(tmp_path, PLATEAU, STRADDLING), 27.0, 0.5, 0.45)
    assert "\n" not in str(error.value)


def test_query_lines_carry_their_units():
    found = {"vgs": 0.45171, "id_w": 9.5304e-6, "ft": 3.5747e9, "gain": 26.741}
    assert lut.query_lines(found) == ["VGS     0.452 V", "ID/W    9.53 uA/um", "fT      3.575 GHz", "gm/gds  26.74 V/V"]


# metadata

def metadata(command="censize lut --device sg13_lv_nmos --corner mos_tt --temp 27"):
    return {"units": np.array(list(lut.UNITS.items())), "command": command, "made": lut.now()}


def test_table_carries_its_metadata(tmp_path):
    fields = metadata()
    table = synthetic(tmp_path, FALLING, RISING, **fields)
    assert table.units == lut.UNITS
    assert (table.command, table.made) == (fields["command"], fields["made"])
    assert lut.made_by(table.path) == (fields["command"], fields["made"])


def test_older_table_has_no_metadata(tmp_path):
    table = synthetic(tmp_path, FALLING, RISING)
    assert (table.units, table.command, table.made) == (None, None, None)
    assert lut.made_by(table.path) is None


def wrong_unit():
    units = dict(lut.UNITS, id="mA")
    return np.array(list(units.items()))


@pytest.mark.parametrize("change", [
    {"units": wrong_unit()},
    {"units": np.array([pair for pair in lut.UNITS.items() if pair[0] != "gm"])},
    {"units": np.array(list(lut.UNITS.values()))},
    {"units": np.zeros((17, 2))},
    {"command": ""},
    {"command": np.arange(3)},
    {"made": "yesterday"},
    {"made": None},
    {"command": None},
])
def test_garbled_metadata_fails(tmp_path, change):
    fields = {key: value for key, value in {**metadata(), **change}.items() if value is not None}
    target = save(tmp_path, FALLING, RISING, **fields)
    with pytest.raises(lut.LutError) as error:
        lut.Table(target)
    assert "\n" not in str(error.value)
    assert lut.made_by(target) is None


def test_made_by_without_a_table(tmp_path):
    assert lut.made_by(tmp_path / "none.npz") is None
    (tmp_path / "text.npz").write_text("not a table\n")
    assert lut.made_by(tmp_path / "text.npz") is None
    whole = save(tmp_path, FALLING, RISING, **metadata()).read_bytes()
    (tmp_path / "cut.npz").write_bytes(whole[:len(whole) // 2])
    assert lut.made_by(tmp_path / "cut.npz") is None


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


# the figures behind the floor: gm against the slope of the ID sweep

def gapped(folder, current, gaps, name="sg13_lv_nmos_mos_tt_27.npz"):
    """A table whose gm strays from the central difference of its ID sweep by gaps at the inner points."""
    current = np.array(current)
    vgs = np.round(np.linspace(0, 1.2, len(current)), 6)
    slope = np.gradient(current, vgs)
    slope[1:-1] = (current[2:] - current[:-2]) / (vgs[2:] - vgs[:-2])
    gm = slope * (1 + np.concatenate([[0.0], gaps, [0.0]]))
    return synthetic(folder, gm / current, current, name=name)


LINEAR = [1e-12, 2e-12, 3e-12, 4e-12, 5e-12]


@pytest.mark.parametrize("gaps, current", [([0.31, 0.29, 0.0], 2e-12), ([0.29, 0.31, 0.0], 3e-12)])
def test_stray_gm_just_past_the_limit(tmp_path, gaps, current):
    found = lut.floor_figures([gapped(tmp_path, LINEAR, gaps)])
    assert found["wrong_a_per_um"] == pytest.approx(current)


def test_negative_gm_counts_as_wrong(tmp_path):
    found = lut.floor_figures([gapped(tmp_path, LINEAR, [0.0, 0.0, -2.0])])
    assert found["wrong_a_per_um"] == pytest.approx(4e-12)
    assert found["negative"] == 4


@pytest.mark.parametrize("order", [1, -1])
def test_floor_figures_take_the_largest_of_either_order(tmp_path, order):
    first = gapped(tmp_path, [1e-12, 2e-12, 4e-12, 2e-11, 3e-11], [0.0, 0.5, 0.1], "sg13_lv_nmos_mos_tt_27.npz")
    second = gapped(tmp_path, [1e-12, 3e-12, 1e-10, 2e-10, 3e-10], [0.5, 0.2, 0.05], "sg13_lv_pmos_mos_tt_27.npz")
    found = lut.floor_figures([first, second][::order])
    assert found["wrong_a_per_um"] == pytest.approx(4e-12) and found["wrong_in"] is first
    assert found["gap_above"] == pytest.approx(0.2) and found["gap_in"] is second


@pytest.mark.parametrize("current, gap", [(0.99e-11, 0.1), (1.01e-11, 0.5)])
def test_gap_above_the_floor_starts_at_the_floor(tmp_path, current, gap):
    found = lut.floor_figures([gapped(tmp_path, [1e-12, current, 1e-9, 2e-9, 3e-9], [0.5, 0.1, 0.1])])
    assert found["gap_above"] == pytest.approx(gap)


def floor_run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "study/lut_floor.py"), *map(str, paths)], capture_output=True,
                          text=True)


def test_floor_run_prints_a_line_per_family(tmp_path):
    paths = [save(tmp_path, FALLING, RISING, name=name) for name in ("sg13_lv_nmos_mos_tt_27.npz",
                                                                    "sg13_hv_pmos_mos_tt_27.npz")]
    done = floor_run(*paths)
    assert done.returncode == 0, done.stderr
    assert [line.split(":")[0] for line in done.stdout.splitlines()] == ["hv", "lv"]


def test_floor_run_refuses_a_missing_table(tmp_path):
    done = floor_run(tmp_path / "none.npz")
    assert done.returncode == 2 and len(done.stderr.strip().splitlines()) == 1
    assert floor_run().returncode == 2


# the tables of make luts

def fake_build(calls):
    def build(device, corner, temp, folder, progress, command_line):
        for index in (1, 2):
            progress(f"{device} {corner} {temp:g} C: L = {index} um done ({index} of 2)")
        target = lut.path(device, corner, temp, folder)
        target.write_bytes(b"")
        calls.append(command_line)
        return target
    return build


@pytest.mark.parametrize("quiet, lengths", [(60.0, 0), (0.0, 28)])
def test_tables_count_what_they_build(tmp_path, monkeypatch, quiet, lengths):
    calls = []
    monkeypatch.setattr(predict.lut, "build", fake_build(calls))
    for entry in (("sg13_lv_nmos", "mos_tt", 27.0), ("sg13_lv_pmos", "mos_ss", -25.0)):
        lut.path(*entry, tmp_path).write_bytes(b"")
    lines = []
    written = predict.tables(kit.corners(ROOT / kit.LIMITS), tmp_path, 2, lines.append, quiet=quiet)
    assert lines[0] == f"building 14 of 16 tables in {tmp_path} with 2 jobs"
    counts = [line for line in lines[1:] if line.startswith("table ")]
    assert [line.split(":")[0] for line in counts] == [f"table {number} of 14" for number in range(1, 15)]
    assert [line.split(": ")[1] for line in counts] == [str(path) for path in written]
    assert len(set(written)) == 14
    assert sum("L = " in line for line in lines) == lengths
    assert set(calls) == {f"python -m censize.ring.predict --tables --jobs 2 --luts {tmp_path}"}


def test_tables_say_when_all_are_there(tmp_path, monkeypatch):
    monkeypatch.setattr(predict.lut, "build", fake_build([]))
    predict.tables(kit.corners(ROOT / kit.LIMITS), tmp_path, 2, lambda line: None)
    lines = []
    assert predict.tables(kit.corners(ROOT / kit.LIMITS), tmp_path, 2, lines.append) == []
    assert lines == [f"all 16 tables are in {tmp_path}"]


def test_make_luts_writes_its_command_into_the_tables(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(predict.lut, "build", fake_build(calls))
    argv = ["--tables", "--jobs", "2", "--luts", str(tmp_path), "--root", str(ROOT)]
    assert predict.main(argv) == 0
    assert set(calls) == {"python -m censize.ring.predict " + " ".join(argv)}
    assert "table 16 of 16" in capsys.readouterr().out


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
    cold = made["sg13_lv_nmos", 27].at("gm_id", 1.0, 0.6, 0.3)
    hot = made["sg13_lv_nmos", 75].at("gm_id", 1.0, 0.6, 0.3)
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
    assert run(table, 0.13, 0.6, vgs, tmp_path) == pytest.approx(table.at(figure, 0.13, 0.6, vgs), rel=tolerance)


@pytest.mark.sim
@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_gain_against_a_common_source_stage(tables, device, tmp_path):
    table = tables[1][device, 27]
    found = lut.ac_gain(table, 0.5, 0.6, 0.6, tmp_path)
    assert found["vds"] == pytest.approx(0.6, abs=0.002)
    assert found["gain"] == pytest.approx(table.at("gain", 0.5, 0.6, 0.6), rel=0.03)


@pytest.mark.sim
def test_gm_id_query_lands_on_its_figure(tables):
    table = tables[1]["sg13_lv_pmos", 27]
    found = table.by_gm_id(12.0, 0.3, 0.6)
    assert table.at("gm_id", 0.3, 0.6, found["vgs"]) == pytest.approx(12.0, rel=0.01)


@pytest.mark.sim
def test_floor_on_a_built_table(tables):
    table = tables[1]["sg13_lv_pmos", 27]
    current = table.curve("id_w", 1.0, 0.05)
    last = int(np.flatnonzero(current < lut.CURRENT_FLOOR)[-1])
    with pytest.raises(lut.LutError, match="floor"):
        table.at("gm_id", 1.0, 0.05, float(table.vgs[last]))
    assert table.at("gm_id", 1.0, 0.05, float(table.vgs[last + 1])) > 0


@pytest.mark.sim
def test_query_against_a_hand_reading(tables):
    table = tables[1]["sg13_lv_nmos", 27]
    found = lut.query(table, 15.0, 0.5, 0.6)
    length = int(np.flatnonzero(np.isclose(table.l_um, 0.5))[0])
    drain = int(np.flatnonzero(np.isclose(table.vds, 0.6))[0])
    low = int(np.searchsorted(table.vgs, found["vgs"])) - 1
    step = (found["vgs"] - table.vgs[low]) / (table.vgs[low + 1] - table.vgs[low])

    def read(key):
        values = table.data[key][length, drain]
        return (1 - step) * values[low] + step * values[low + 1]

    assert read("gm") / read("id") == pytest.approx(15.0, rel=0.01)
    assert found["id_w"] == pytest.approx(read("id") / float(table.data["w_um"]), rel=1e-9)
    assert found["gain"] == pytest.approx(read("gm") / read("gds"), rel=0.01)
    assert found["ft"] == pytest.approx(read("gm") / (2 * math.pi * read("cgg")), rel=0.01)
    assert lut.query_lines(found)[1] == f"ID/W    {read('id') * 1e6:.4g} uA/um"
