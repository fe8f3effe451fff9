from pathlib import Path

import pytest

from censize import kit, simulate
from censize.ring import bank

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ring_osc"
CASES = Path(__file__).resolve().parent / "cases"

# name: process, vdd, temperature
CORNERS = {"tt_27": ("tt", 1.2, 27), "ss_m25": ("ss", 1.08, -25), "ff_m25": ("ff", 1.32, -25)}


# hand charge from the model files

def test_hand_charge_at_round_numbers():
    # toxo 2 nm at tt scaled to the electrical 2.65 nm: C_ox = 3.9 * 8.8541878128e-12 / 2.65e-9 = 13.0307 fF/um2,
    # L_eff = 0.26 - 2 * 0.03 = 0.2 um
    typical = bank.gate("tt", CASES / "bank_unit_good")
    assert typical.scale == pytest.approx(1.325)
    assert typical.cox == pytest.approx(13.03069150e-3, rel=1e-8)
    assert typical.charge_fc(1.0, 0.26, 1.5, 0.5) == pytest.approx(2.606138300, rel=1e-8)
    assert bank.gate("ss", CASES / "bank_unit_good").charge_fc(1.0, 0.26, 1.5, 0.5) == pytest.approx(2.606138300 / 1.04)
    assert typical.charge_fc(1.0, 0.26, 0.45, 0.5) == 0.0


def test_hand_charge_refuses_no_channel():
    typical = bank.gate("tt", CASES / "bank_unit_good")
    with pytest.raises(bank.BankError, match="no channel"):
        typical.charge_fc(1.0, 0.06, 1.2, 0.4)
    with pytest.raises(bank.BankError, match="not positive"):
        typical.charge_fc(0.0, 0.13, 1.2, 0.4)


def test_kit_oxide_follows_the_corners():
    typical, slow, fast = (bank.gate(process) for process in ("tt", "ss", "ff"))
    assert fast.cox > typical.cox > slow.cox
    assert typical.lov == slow.lov == fast.lov > 0


def test_missing_and_garbled_model_files_fail():
    with pytest.raises(bank.BankError, match="sg13g2_lv_nmos_psp has no toxo"):
        bank.gate("tt", CASES / "bank_unit_missing")
    with pytest.raises(bank.BankError, match="toxo of sg13g2_lv_nmos_psp at mos_tt is not a number"):
        bank.gate("tt", CASES / "bank_unit_garbled")
    with pytest.raises(bank.BankError, match="sg13g2_lv_nmos_toxo of mos_ss is not a number"):
        bank.gate("ss", CASES / "bank_unit_garbled")
    with pytest.raises(bank.BankError, match="cannot be read"):
        bank.gate("tt", CASES / "bank_unit_none")


def test_unknown_corner_and_kit_fail():
    with pytest.raises(bank.BankError, match="no corner mos_xx"):
        bank.gate("xx", CASES / "bank_unit_good")
    with pytest.raises(bank.BankError, match="no corner mos_ff"):
        bank.gate("ff", CASES / "bank_unit_good")
    with pytest.raises(kit.KitError, match="nokit"):
        bank.gate("tt", kit_name="nokit")


# tolerance of the bench against the hand value

@pytest.mark.parametrize("ratio", [bank.TOLERANCE, 1 / bank.TOLERANCE, 1.0])
def test_check_takes_the_limits(ratio):
    assert bank.check(0.2 * ratio, 0.2) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [bank.TOLERANCE * 1.001, 1 / bank.TOLERANCE / 1.001, 2.0, 0.5])
def test_check_fails_past_the_limits(ratio):
    with pytest.raises(bank.BankError, match="times the hand value"):
        bank.check(0.2 * ratio, 0.2)


@pytest.mark.parametrize("bench_fc, hand_fc", [(0.0, 0.2), (-0.2, 0.2), (0.2, 0.0)])
def test_check_fails_without_charge(bench_fc, hand_fc):
    with pytest.raises(bank.BankError, match="not positive"):
        bank.check(bench_fc, hand_fc)


# one-unit bench at three corners

@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    found = {}

    def run(corner):
        if corner not in found:
            process, vdd, temp = CORNERS[corner]
            folder = tmp_path_factory.mktemp(f"bank_unit_{corner}")
            found[corner] = simulate.values(simulate.run(simulate.bench_deck(BENCH / "bank_unit.sp", corner=(process, vdd, temp)), folder, name="bank_unit"))
        return found[corner]

    return run


@pytest.mark.sim
@pytest.mark.parametrize("corner", ["tt_27", "ss_m25", "ff_m25"])
def test_bench_matches_hand_charge(benches, corner):
    found = benches(corner)
    assert found["v_top_v"] == pytest.approx(CORNERS[corner][1])
    assert found["q_switched_fc"] > 0
    hand = bank.gate(CORNERS[corner][0]).charge_fc(found["cap_w_um"], found["cap_l_um"], found["v_top_v"], found["vt_v"])
    bank.check(found["q_switched_fc"], hand)


@pytest.mark.sim
def test_switched_charge_grows_from_ss_to_ff(benches):
    slow, fast = benches("ss_m25")["q_switched_fc"], benches("ff_m25")["q_switched_fc"]
    assert 0 < slow < fast
