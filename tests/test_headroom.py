import pytest

from censize import simulate

# m0 of design/ring_osc.toml near its operating point at the top of the bias range
DECK = """m0 saturation voltage against 2 ID / gm
.lib cornerMOSlv.lib mos_tt
vsource vdd 0 1.2
vgate vdd gate 0.45
vdrain vdd drain 0.4
xm0 drain gate vdd vdd sg13_lv_pmos w=96u l=0.5u ng=16
.control
op
let vdss = @n.xm0.nsg13_lv_pmos[vdss]
let ids = abs(@n.xm0.nsg13_lv_pmos[ids])
let gm = @n.xm0.nsg13_lv_pmos[gm]
print vdss ids gm
.endc
.end
"""


@pytest.mark.sim
def test_vdss_is_a_saturation_voltage(tmp_path):
    """The headroom study reads the model's vdss, so check it against the textbook 2 ID / gm at one point."""
    found = simulate.values(simulate.run(DECK, tmp_path / "vdss", name="vdss"))
    estimate = 2 * found["ids"] / found["gm"]
    assert 20e-6 < found["ids"] < 200e-6
    assert found["vdss"] == pytest.approx(estimate, rel=0.4)
