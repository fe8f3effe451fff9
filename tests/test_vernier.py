import subprocess
import sys
from pathlib import Path

import pytest

from censize import vernier
from censize.vernier import VernierError

ROOT = Path(__file__).resolve().parents[1]
TABLE = Path(__file__).resolve().parent / "fixtures" / "prototype_table1.tsv"
ROWS = 6
COLUMNS = 7
COARSE_BITS = 13


def table():
    header, *rows = TABLE.read_text().splitlines()
    return header, [row.split("\t") for row in rows]


def censize(*args):
    return subprocess.run([sys.executable, "-m", "censize", "vernier", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def printed(value, like):
    """value with as many decimals as the paper's string like."""
    decimals = len(like.partition(".")[2])
    return f"{value:.{decimals}f}"


def test_fixture_rows():
    header, rows = table()
    assert header.startswith("$f_{Osc1}$")
    assert len(rows) == ROWS
    assert all(len(row) == COLUMNS for row in rows)


# table 1 of the prototype readout paper, coarse counter of 13 bits

@pytest.mark.parametrize("index", range(ROWS))
def test_table_row(index):
    row = table()[1][index]
    f_slow, f_fast, fine_bits, span, resolution, conversion, tot = row
    found = vernier.figures(float(f_slow) * 1e9, float(f_fast) * 1e9, COARSE_BITS)
    assert [str(found.fine_bits), printed(found.range * 1e6, span), printed(found.t_lsb * 1e12, resolution),
            printed(found.conversion_time * 1e9, conversion),
            printed(found.tot_resolution * 1e12, tot)] == [fine_bits, span, resolution, conversion, tot]


def test_five_ps_example():
    # "Time of arrival measurement using ring oscillator-based Vernier time-to-digital converter in 28 nm CMOS",
    # section Time interval measurement circuit (Ring oscillator circuit): about 5 ps at 5 GHz with the fast
    # oscillator at 5.13 GHz, from equation (1)
    found = vernier.figures(5.0e9, 5.13e9, COARSE_BITS)
    assert f"{found.t_lsb * 1e12:.2f}" == "5.07"
    assert round(found.t_lsb * 1e12) == 5


@pytest.mark.parametrize("f_slow, f_fast, bits", [(0.75e9, 1.0e9, 2), (0.9375e9, 1.0e9, 4), (1.0e9, 2.0e9, 1)])
def test_fine_bits_at_power_of_two(f_slow, f_fast, bits):
    assert vernier.figures(f_slow, f_fast, COARSE_BITS).fine_bits == bits


def test_cli_first_row():
    done = censize("--f-slow", "1.0e9", "--f-fast", "1.02e9", "--coarse-bits", "13")
    assert done.returncode == 0, done.stderr
    assert done.stdout == ("f_slow 1.000 GHz, f_fast 1.020 GHz, 13 coarse bits\n"
                           "T_LSB            19.6 ps\n"
                           "conversion time  51.0 ns\n"
                           "fine counter        6 bits\n"
                           "range            8.19 us\n"
                           "ToT resolution   1000 ps\n")


@pytest.mark.parametrize("bits", ["1", "32"])
def test_cli_coarse_bits_at_ends(bits):
    done = censize("--f-slow", "1e9", "--f-fast", "1.02e9", "--coarse-bits", bits)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("args", [
    ["--f-slow", "1e9", "--f-fast", "1e9", "--coarse-bits", "13"],
    ["--f-slow", "1e9", "--f-fast", "0.999999e9", "--coarse-bits", "13"],
    ["--f-slow", "0", "--f-fast", "1.02e9", "--coarse-bits", "13"],
    ["--f-slow=-1e9", "--f-fast", "1.02e9", "--coarse-bits", "13"],
    ["--f-slow", "-1e9", "--f-fast", "1.02e9", "--coarse-bits", "13"],
    ["--f-slow", "inf", "--f-fast", "1.02e9", "--coarse-bits", "13"],
    ["--f-slow", "1e9", "--f-fast", "1.02e9", "--coarse-bits", "0"],
    ["--f-slow", "1e9", "--f-fast", "1.02e9", "--coarse-bits", "33"],
    ["--f-slow", "1e9", "--f-fast", "1.02e9", "--coarse-bits", "13.5"],
    ["--f-slow", "1e9x", "--f-fast", "1.02e9", "--coarse-bits", "13"],
    ["--f-fast", "1.02e9", "--coarse-bits", "13"],
])
def test_cli_bad_input(args):
    done = censize(*args)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("censize: ")


@pytest.mark.parametrize("args", [(1e9, 1e9, 13), (1e9, 0.99e9, 13), (0.0, 1e9, 13), (-1e9, 1e9, 13),
                                  (float("nan"), 1e9, 13), (1e9, float("inf"), 13), ("1e9", 1.02e9, 13),
                                  (1e9, 1.02e9, 0), (1e9, 1.02e9, 33), (1e9, 1.02e9, 13.0), (1e9, 1.02e9, True),
                                  (1e-300, 1e9, 13)])
def test_bad_input(args):
    with pytest.raises(VernierError):
        vernier.figures(*args)
