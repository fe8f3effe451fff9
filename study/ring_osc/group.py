"""Supply current of the 2x2 group (four fast rings and the shared slow ring on one LDO), and a keeper that
lets a waiting ring draw less, both from the startup and power benches of `signoff sim`."""

import argparse
import json
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from censize import kit, netlist, simulate
from censize.ring import model as ring
from censize.ring import predict

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build/study/group"
CONFIG = "signoff/osc_domain.toml"
CORNERS = ("tt_27", "ss_m25")
RINGS = 5
LOAD_UA = 200.0
BUDGET_UA = 38.0


def project_copy(folder, design=None, cell_text=None):
    if folder.exists():
        shutil.rmtree(folder)
    for name in ("signoff", "benches", "cells"):
        shutil.copytree(ROOT / name, folder / name)

    # the startup bench's post step runs .venv/bin/python from the copy
    (folder / ".venv").symlink_to(ROOT / ".venv")
    if design:
        netlist.write("ring_osc", "netlist", folder / "cells/ring_osc.spice", design)
        netlist.write("ring_osc", "params", folder / "benches/ring_osc/params.spice", design)
    if cell_text:
        (folder / "cells/ring_osc.spice").write_text(cell_text)
    return folder


def bench_runs(root, out, corners, schematic, jobs):
    """{corner: figures} of the power and startup benches; a run that fails leaves its message under 'failed'."""
    runs = [(bench, corner) for corner in corners for bench in ("startup", "power")]

    def one(run):
        bench, corner = run
        try:
            return simulate.signoff_sim(CONFIG, bench, corner, out / f"{bench}_{corner}", root=root,
                                        schematic=schematic, missed=True)
        except simulate.SimulationError as error:
            return {"failed": str(error)}

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, runs))
    figures = {corner: {"failed": []} for corner in corners}
    for (bench, corner), found in zip(runs, results):
        if "failed" in found:
            figures[corner]["failed"].append(found["failed"])
            continue
        for key in ("idd_ua", "idd_off_ua", "period_err_ps", "advance_ps"):
            if key in found:
                figures[corner][key] = found[key]
        figures[corner][f"ibias_{bench}_ua"] = found.get("ibias_ua")
    return figures


def group_rows(found):
    """Both group currents, or None where a bench gave no figure."""
    idd, idd_off = found.get("idd_ua"), found.get("idd_off_ua")
    return {"all_running_ua": RINGS * idd if idd is not None else None,
            "one_running_ua": idd + (RINGS - 1) * idd_off if None not in (idd, idd_off) else None}


def number(value, width=8, digits=2):
    return f"{value:>{width}.{digits}f}" if value is not None else f"{'failed':>{width}}"


def table(args):
    view = "extracted" if args.extracted else "schematic"
    folder = OUT / args.label / view
    if args.extracted:
        # the extracted view is the committed layout, so the design file only feeds the model's terms
        folder.mkdir(parents=True, exist_ok=True)
        figures = bench_runs(ROOT, folder / "sim", CORNERS, False, args.jobs)
    else:
        copy = project_copy(folder / "copy", args.design)
        figures = bench_runs(copy, folder / "sim", CORNERS, True, args.jobs)

    corners = kit.corners(ROOT / predict.LIMITS)
    for name in CORNERS:
        found = figures[name]
        model = ring.predict(args.design, corners[name], ROOT / "build/lut")
        found["model"] = {key: model[key] for key in ("ibias_ua", "i_y_ua", "buffer_ua", "idd_ua", "idd_off_ua", "v_y")}
        found.update(group_rows(found))
        if None not in (found.get("idd_off_ua"), found.get("ibias_startup_ua")):
            found["mirror_off_ua"] = found["idd_off_ua"] - found["ibias_startup_ua"]
        if None not in (found.get("idd_ua"), found.get("idd_off_ua")):
            found["running_extra_ua"] = found["idd_ua"] - found["idd_off_ua"]

    print(f"{args.label} {view}, group load row {LOAD_UA:g} uA, budget {RINGS} x {BUDGET_UA:g} = {RINGS * BUDGET_UA:g} uA")
    print(f"{'corner':<8}{'idd':>8}{'idd_off':>8}{'ibias':>8}{'5 run':>8}{'1+4 off':>8}{'p_err':>8}{'advance':>8}")
    for name in CORNERS:
        found = figures[name]
        print(f"{name:<8}" + "".join(number(found.get(key)) for key in
                                     ("idd_ua", "idd_off_ua", "ibias_power_ua", "all_running_ua", "one_running_ua",
                                      "period_err_ps", "advance_ps")))
        for message in found["failed"]:
            print(f"  {message}")

    # the diode is ibias, the mirror's current into the keeper is what en low adds to it, and running adds the
    # buffer; the model's i_y and buffer are of the schematic
    print(f"{'terms':<8}{'diode':>8}{'mirror':>8}{'running':>8}{'i_y':>8}{'buffer':>8}")
    for name in CORNERS:
        found, model = figures[name], figures[name]["model"]
        print(f"{name:<8}{number(found.get('ibias_startup_ua'))}{number(found.get('mirror_off_ua'))}"
              f"{number(found.get('running_extra_ua'))}{number(model['i_y_ua'])}{number(model['buffer_ua'])}")

    result = {"label": args.label, "view": view, "design": str(args.design), "load_ua": LOAD_UA, "figures": figures}
    (OUT / args.label / f"{view}.json").write_text(json.dumps(result, indent=1))


# keeper variants

def compensation(text, share):
    """pmos capacitors from en onto the mirror gate for M0, and from en and trim<k> for each trim leg, with share of
    the gate area of what they compensate, and the nor gate that drives each leg's capacitor."""
    area = {}
    for found in re.finditer(r"(?m)^xm(0|t\d)(?:_\d)? \S+ ibias .* w=([\d.]+)u l=([\d.]+)u", text):
        area[found[1]] = area.get(found[1], 0) + float(found[2]) * float(found[3])
    lines = []
    for name, gate_area in area.items():
        width = max(0.15, round(share * gate_area / 0.6, 2))
        if name == "0":
            lines.append(f"xmcompm en ibias en vdd sg13_lv_pmos w={width:g}u l=0.6u ng=1")
            continue
        bit = name[1]
        lines += [f"xmnorp{bit} ns{bit} enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1",
                  f"xmnorq{bit} e{bit} tb{bit} ns{bit} vdd sg13_lv_pmos w=0.3u l=0.13u ng=1",
                  f"xmnorn{bit} e{bit} enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1",
                  f"xmnorm{bit} e{bit} tb{bit} vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1",
                  f"xmcomp{bit} e{bit} ibias e{bit} vdd sg13_lv_pmos w={width:g}u l=0.6u ng=1"]
    return lines


def cut_keeper(text, share=None):
    """M0 and the trim DAC drive y through mcut, which opens while en is low. A pilot leg of a quarter of M0 feeds
    y at every time, and a keeper sized down to the pilot holds y at its running voltage while en is low."""
    added = [] if share is None else compensation(text, share)
    text = re.sub(r"(?m)^(xm0|xmts\d) y ", r"\1 ym ", text)
    m0 = re.search(r"(?m)^xm0 .* w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", text)
    added = [f"xmpilot y ibias vdd vdd sg13_lv_pmos w={float(m0[1]) / 4:.4g}u l={m0[2]}u ng={round(int(m0[3]) / 4)}",
             "xmcut ym enb y vdd sg13_lv_pmos w=8u l=0.13u ng=4", *added]
    text = text.replace("* nand stage\n", "* pilot leg, cut switch and charge compensation\n" + "\n".join(added) + "\n* nand stage\n")

    # keeper sizes from an operating point at tt_27 with en low, y within 6 mV of its running voltage
    text = re.sub(r"(?m)^xmkeep .*$", "xmkeep ks ks y vdd sg13_lv_pmos w=0.15u l=0.16u ng=1", text)
    return re.sub(r"(?m)^xmkeepn .*$", "xmkeepn y y ks vss sg13_lv_nmos w=0.3u l=5u ng=1", text)


VARIANTS = {"cut": cut_keeper, "cut_comp": lambda text: cut_keeper(text, 0.374)}


def keeper(args):
    figures = {}
    for name, build in VARIANTS.items():
        text = build((ROOT / "cells/ring_osc.spice").read_text())
        text = re.sub(r"^\*.*", f"* keeper variant {name} of cells/ring_osc.spice, from `study/ring_osc/group.py keeper`", text, count=1)
        folder = OUT / "keeper" / name
        copy = project_copy(folder / "copy", cell_text=text)
        (folder / "ring_osc.spice").write_text(text)
        figures[name] = bench_runs(copy, folder / "sim", args.corners, True, args.jobs)
        for corner, found in figures[name].items():
            print(f"{name} {corner}: idd {number(found.get('idd_ua'), 0)} uA, idd_off {number(found.get('idd_off_ua'), 0)} uA, "
                  f"ibias {number(found.get('ibias_startup_ua'), 0)} uA, period_err {number(found.get('period_err_ps'), 0)} ps, "
                  f"advance {number(found.get('advance_ps'), 0)} ps" + "".join(f"\n  {line}" for line in found["failed"]))
    (OUT / "keeper.json").write_text(json.dumps(figures, indent=1))


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    group = commands.add_parser("table")
    group.add_argument("--design", default=str(ROOT / "design/ring_osc.toml"))
    group.add_argument("--label", required=True)
    group.add_argument("--extracted", action="store_true")
    group.add_argument("--jobs", type=int, default=2)
    trial = commands.add_parser("keeper")
    trial.add_argument("--corners", nargs="+", default=["tt_27"])
    trial.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    (table if args.command == "table" else keeper)(args)


if __name__ == "__main__":
    main()
