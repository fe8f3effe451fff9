import re
from pathlib import Path

import klayout.db as db
import pytest

from censize.layout import check, export, ring_osc
from censize.layout.templates import LayoutError
from censize.layout.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ring_osc.toml"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    design, _ = ring_osc.build(DESIGN)
    return export.write(design, tmp_path_factory.mktemp("gds") / "ring_osc.gds", "ring_osc")


def test_top_cell_and_port_labels(gds):
    layout, cell = check.read(gds)
    assert cell.name == "ring_osc"
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        drawn = db.Region(cell.shapes(layout.layer(*LAYERS[(metal, "drawing")])))
        pins = db.Region(cell.shapes(layout.layer(*LAYERS[(metal, "pin")])))
        assert (pins - drawn).is_empty(), f"a {metal} pin shape lies outside its {metal}"
        for shape in cell.shapes(layout.layer(*LAYERS[(metal, "text")])).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
                assert drawn.interacting(spot).count(), f"the label {shape.text.string} is on no {metal}"
                found[shape.text.string] = metal
    assert set(found) == set(ring_osc.PORTS)


def test_nmos_inside_isolated_pwell(gds):
    layout, cell = check.read(gds)
    nmos = (check.region(layout, cell, "Activ") - check.region(layout, cell, "pSD")) & check.region(layout, cell, "GatPoly")
    nmos -= check.region(layout, cell, "NWell")
    assert nmos.count() > 0
    assert (nmos - check.region(layout, cell, "nBuLay")).is_empty()
    assert check.isolation_faults(layout, cell) == []


def test_isolation_check_finds_an_nmos_without_nbulay(gds):
    layout, cell = check.read(gds)
    cell.shapes(layout.layer(*LAYERS[("nBuLay", "drawing")])).clear()
    assert any("not over nBuLay" in fault for fault in check.isolation_faults(layout, cell))


def test_guard_ring_closed(gds):
    layout, cell = check.read(gds)
    assert check.guard_ring_faults(layout, cell) == []


def test_guard_ring_with_a_gap_fails(gds):
    layout, cell = check.read(gds)
    box = cell.bbox()
    gap = db.Region(db.Box(box.center().x - 500, box.top - 1000, box.center().x + 500, box.top))
    activ = cell.shapes(layout.layer(*LAYERS[("Activ", "drawing")]))
    opened = db.Region(activ) - gap
    activ.clear()
    activ.insert(opened)
    faults = check.guard_ring_faults(layout, cell)
    assert faults and re.search("open", faults[0])


def test_finger_below_a_contact_is_refused(tmp_path):
    text = DESIGN.read_text()
    narrow = re.sub(r"(\[device\.mnq\][^\[]*?w_um = )[0-9.]+", r"\g<1>0.2", text)
    assert narrow != text
    path = tmp_path / "ring_osc.toml"
    path.write_text(narrow)
    with pytest.raises(LayoutError, match="below one contact"):
        ring_osc.build(path)


def test_cuts_and_the_metal23_grid():
    from laygo2.object.database import Design

    from censize.layout.grid import TRACK_PITCH, metal23, placement
    from censize.layout.templates import TEMPLATES

    design = Design(name="cuts", libname="censize")
    tracks = metal23(1000)
    tracks.wire(design, 1, 0, 2 * TRACK_PITCH)
    tracks.via(design, TRACK_PITCH, 1)
    design.place(TEMPLATES["cont"].generate(name="cont"), placement, [0, 0])
    regions, _ = export.shapes(design)
    contact = regions[("Cont", "drawing")]
    assert contact.bbox().width() == 160 and (contact - regions[("Metal1", "drawing")]).is_empty()
    cut = regions[("Via2", "drawing")].bbox()
    assert (cut.width(), cut.center().x, cut.center().y) == (190, TRACK_PITCH, 1000 + TRACK_PITCH)
    assert (regions[("Via2", "drawing")] - regions[("Metal2", "drawing")]).is_empty()
    assert (regions[("Via2", "drawing")] - regions[("Metal3", "drawing")]).is_empty()
