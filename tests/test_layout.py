import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from censize.design import load
from censize.layout import check, export, ring_osc
from censize.layout.tech import LAYERS, TAP_WIDTH, nm
from censize.layout.templates import LayoutError, mos_active

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ring_osc.toml"
FIRST_SIZING = ROOT / "tests" / "cases" / "ring_osc_first_sizing.toml"
BANK_PORTS = {"cap0", "cap1", "cap2"}
TRIM_PORTS = set(ring_osc.TRIM_PORTS)


def port_labels(gds):
    """{label: metal} of the top cell, each label on its own metal and every pin shape on drawn metal."""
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
    return found


def nmos_gates(gds):
    layout, cell = check.read(gds)
    gates = (check.region(layout, cell, "Activ") - check.region(layout, cell, "pSD")) & check.region(layout, cell, "GatPoly")
    return (gates - check.region(layout, cell, "NWell")).count()


def pmos_gates(gds):
    layout, cell = check.read(gds)
    gates = check.region(layout, cell, "Activ") & check.region(layout, cell, "pSD") & check.region(layout, cell, "GatPoly")
    return (gates & check.region(layout, cell, "NWell")).count()


def phase_bars(gds):
    """Poly shapes that cross more than one nmos activ: the bank's bars, one on each phase node."""
    layout, cell = check.read(gds)
    activ = (check.region(layout, cell, "Activ") - check.region(layout, cell, "pSD")) - check.region(layout, cell, "NWell")
    return [bar for bar in check.region(layout, cell, "GatPoly").each()
            if activ.interacting(db.Region(bar)).count() > 1]


def gates(gds):
    """Counter of (kind, length, width) in nm over every drawn gate."""
    layout, cell = check.read(gds)
    activ, implant, poly = (check.region(layout, cell, name) for name in ("Activ", "pSD", "GatPoly"))
    found = Counter()
    for kind, region in (("pmos", activ & implant & poly), ("nmos", (activ - implant) & poly)):
        found.update((kind, gate.bbox().width(), gate.bbox().height()) for gate in region.each())
    return found


def dac_gates(sizes):
    """The gates that the trim table of a sizing calls for, as gates() counts them."""
    devices, trim = sizes["device"], sizes["trim"]
    found = Counter()

    def add(entry, width, count):
        kind = "pmos" if entry["model"] == "sg13_lv_pmos" else "nmos"
        found[(kind, nm(entry["l_um"]), nm(width / entry["ng"]))] += count * entry["ng"]

    for name, series, parallel in zip(trim["device"], trim["series"], trim["parallel"]):
        add(devices[name], devices[name]["w_um"], series * parallel)
        add(devices["mtrimsw"], devices["mtrimsw"]["w_um"] * parallel, 1)
        for other in ("mtrimup", "mtrimp", "mtrimn"):
            add(devices[other], devices[other]["w_um"], 1)
    return found


def with_trim(path, series, parallel):
    """The design's sizing with other series and parallel counts, or with no trim table for series None."""
    text = DESIGN.read_text()
    trim = re.search(r"(?m)^\[trim\]\n(?:[^\[\n].*\n|\n)*", text)
    assert trim
    device = re.search(r"(?m)^device = .*\n", trim.group(0)).group(0)
    table = f"[trim]\n{device}series = {series}\nparallel = {parallel}\n\n" if series else ""
    path.write_text(text.replace(trim.group(0), table))
    return path


@pytest.fixture(scope="module")
def untrimmed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("untrimmed")
    design, _ = ring_osc.build(with_trim(folder / "ring_osc.toml", None, None))
    return export.write(design, folder / "ring_osc.gds", "ring_osc")


def with_bank(path, units):
    """The design's sizing with other bank units, or with no bank for units None."""
    text = DESIGN.read_text()
    bank = re.search(r"(?m)^\[bank\]\n(?:[^\[\n].*\n|\n)*", text)
    assert bank
    path.write_text(text.replace(bank.group(0), f"[bank]\nunits = {units}\n\n" if units else ""))
    return path


def test_top_cell_and_port_labels(gds):
    assert set(port_labels(gds)) == set(ring_osc.PORTS)


def test_each_phase_gets_the_same_bar(built, gds):
    assert set(built[1]["phase_tracks_um"]) == set(ring_osc.PHASES)
    bars = phase_bars(gds)
    assert len(bars) == len(ring_osc.PHASES)
    assert len({(bar.area(), bar.perimeter()) for bar in bars}) == 1


def test_first_sizing_has_no_bank(tmp_path):
    design, report = ring_osc.build(FIRST_SIZING)
    gds = export.write(design, tmp_path / "ring_osc.gds", "ring_osc")
    assert set(port_labels(gds)) == set(ring_osc.PORTS) - BANK_PORTS - TRIM_PORTS
    assert phase_bars(gds) == []
    assert len(set(report["phase_tracks_um"].values())) == 1


def test_bank_follows_its_units(tmp_path):
    units = [2, 1, 4]
    devices = load(DESIGN)["device"]
    scaled = {"c": devices["mcap"]["ng"], "s": devices["mcapsw"]["ng"]}
    design, _ = ring_osc.build(with_bank(tmp_path / "bank.toml", units))
    gds = export.write(design, tmp_path / "bank.gds", "ring_osc")
    bare, _ = ring_osc.build(with_bank(tmp_path / "bare.toml", None))
    bare_gds = export.write(bare, tmp_path / "bare.gds", "ring_osc")

    phases = range(len(ring_osc.PHASES))
    drawn = {name: item.params["ng"] for name, item in design.items() if re.fullmatch(r"m[csu]\d\d", name)}
    expected = {f"m{kind}{phase}{bit}": count * scaled[kind]
                for kind in scaled for phase in phases for bit, count in enumerate(units)}
    expected.update({f"mu{phase}{bit}": devices["mcapup"]["ng"] for phase in phases for bit in range(len(units))})
    assert drawn == expected
    assert nmos_gates(gds) - nmos_gates(bare_gds) == len(phases) * sum(units) * sum(scaled.values())
    assert pmos_gates(gds) - pmos_gates(bare_gds) == len(phases) * len(units) * devices["mcapup"]["ng"]
    assert set(port_labels(gds)) == set(ring_osc.PORTS)
    assert len(phase_bars(gds)) == len(phases)
    assert check.faults(gds) == []


def test_bank_without_pullups(tmp_path):
    text = DESIGN.read_text()
    path = tmp_path / "ring_osc.toml"
    path.write_text(re.sub(r"(?m)^\[device\.mcapup\]\n(?:[^\[\n].*\n)*", "", text))
    assert "mcapup" not in path.read_text()
    design, _ = ring_osc.build(path)
    gds = export.write(design, tmp_path / "ring_osc.gds", "ring_osc")
    assert not [name for name, _ in design.items() if re.fullmatch(r"mu\d\d", name)]
    assert set(port_labels(gds)) == set(ring_osc.PORTS)
    assert check.faults(gds) == []


@pytest.mark.parametrize("device, model, message", [("mcap", "sg13_lv_pmos", "must be an nmos"),
                                                     ("mcapup", "sg13_lv_nmos", "must be a pmos")])
def test_bank_refuses_a_unit_of_the_wrong_type(tmp_path, device, model, message):
    text = DESIGN.read_text()
    changed = re.sub(rf'(\[device\.{device}\]\nmodel = )"\w+"', rf'\1"{model}"', text)
    assert changed != text
    path = tmp_path / "ring_osc.toml"
    path.write_text(changed)
    with pytest.raises(LayoutError, match=message):
        ring_osc.build(path)


def test_trim_ports_on_metal2(gds):
    labels = port_labels(gds)
    assert {port: labels.get(port) for port in TRIM_PORTS} == {port: "Metal2" for port in TRIM_PORTS}


def test_dac_draws_the_sizing(gds, untrimmed):
    assert gates(gds) - gates(untrimmed) == dac_gates(load(DESIGN))
    assert gates(untrimmed) - gates(gds) == Counter()


@pytest.mark.parametrize("series, parallel", [([3, 2, 1, 1, 1, 1, 1], [1, 1, 2, 2, 2, 4, 8]),
                                              ([4, 2, 2, 1, 1, 1, 1], [1, 1, 1, 1, 3, 5, 8])])
def test_dac_follows_series_and_parallel(tmp_path, untrimmed, series, parallel):
    path = with_trim(tmp_path / "ring_osc.toml", series, parallel)
    design, _ = ring_osc.build(path)
    gds = export.write(design, tmp_path / "ring_osc.gds", "ring_osc")
    assert gates(gds) - gates(untrimmed) == dac_gates(load(path))
    assert set(port_labels(gds)) == set(ring_osc.PORTS)
    assert check.faults(gds) == []


def test_dac_between_the_frame_and_the_core(built):
    items = dict(built[0].items())
    spans = {name: (item.xy[0], item.xy[0] + mos_active(item.params)) for name, item in items.items()
             if "ng" in (getattr(item, "params", None) or {})}
    units = [name for name in spans if re.fullmatch(r"mt\d+", name)]
    lower = [name for name in spans if re.fullmatch(r"mt[a-z]+\d", name)]
    core = [name for pair in ring_osc.CORE for name in pair if name in spans]
    assert len(lower) >= 3 * len(ring_osc.TRIM_PORTS) and units
    assert max(spans[name][1] for name in lower) < min(spans[name][0] for name in core)
    assert max(spans[name][1] for name in units) < spans["m0a"][0]
    assert min(spans[name][0] for name in units + lower) > items["frame"].xy[0] + TAP_WIDTH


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
