from pathlib import Path

import pytest

from censize import simulate
from censize.design import load

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.sim
def test_vdss_is_a_saturation_voltage(tmp_path):
    """The headroom study reads the model's vdss, so check it against the textbook 2 ID / gm at one point."""
    mirror = load(ROOT / "design/ring_osc.toml")["device"]["m0"]
    # m0 near its operating point at the top of the bias range
    deck = f"""m0 saturation voltage against 2 ID / gm
.lib cornerMOSlv.lib mos_tt
vsource vdd 0 1.2
vgate vdd gate 0.45
vdrain vdd drain 0.4
xm0 drain gate vdd vdd {mirror["model"]} w={mirror["w_um"]}u l={mirror["l_um"]}u ng={mirror["ng"]}
.control
op
let vdss = @n.xm0.n{mirror["model"]}[vdss]
let ids = abs(@n.xm0.n{mirror["model"]}[ids])
let gm = @n.xm0.n{mirror["model"]}[gm]
print vdss ids gm
.endc
.end
"""
    found = simulate.values(simulate.run(deck, tmp_path / "vdss", name="vdss"))
    estimate = 2 * found["ids"] / found["gm"]
    assert 20e-6 < found["ids"] < 200e-6
    assert found["vdss"] == pytest.approx(estimate, rel=0.4)
