from pathlib import Path

import pytest

from censize.layout import export, ring_osc

DESIGN = Path(__file__).resolve().parents[1] / "design" / "ring_osc.toml"


@pytest.fixture(scope="session")
def built():
    return ring_osc.build(DESIGN)


@pytest.fixture(scope="session")
def gds(built, tmp_path_factory):
    return export.write(built[0], tmp_path_factory.mktemp("gds") / "ring_osc.gds", "ring_osc")
