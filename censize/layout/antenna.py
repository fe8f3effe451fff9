import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import folder
from .templates import LayoutError

RUNS = Path("build/antenna")

# every rule of the antenna table, Ant.a to Ant.i, must have a category in the report
TABLE = "abcdefghi"

GEOMETRY = ("polygon", "box", "edge", "edge-pair", "path")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"({NUMBER}),({NUMBER})")
VALUE = re.compile(rf"\[#(\w+)\] float: ({NUMBER}|nan|inf)$")


class AntennaError(LayoutError):
    pass


@dataclass
class Violation:
    rule: str
    cell: str
    x: float
    y: float
    values: dict = field(default_factory=dict)

    def __str__(self):
        # print the layer ratios only, the running sums repeat them
        ratios = ", ".join(f"{name} {value:g}" for name, value in self.values.items()
                           if value and name.endswith("_ratio"))
        return f"{self.rule} in {self.cell} at ({self.x:.2f}, {self.y:.2f}) um" + (f", {ratios}" if ratios else "")


def deck():
    """run_drc.py and the antenna deck of the installed kit."""
    drc = folder() / "libs.tech" / "klayout" / "tech" / "drc"
    runner, rules = drc / "run_drc.py", drc / "rule_decks" / "antenna.drc"
    for path in (runner, rules):
        if not path.is_file():
            raise AntennaError(f"the kit has no {path.name} at {path.parent}")
    if shutil.which("klayout") is None:
        raise AntennaError("klayout is not on PATH, run_drc.py needs it")
    return runner, rules


def _place(text, where):
    points = [(float(x), float(y)) for x, y in POINT.findall(text)]
    if not points:
        raise AntennaError(f"{where}: no coordinates in the marker {text!r}")
    xs, ys = zip(*points)
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def _violation(item, rules, where):
    rule = (item.findtext("category") or "").strip().strip("'")
    if rule not in rules:
        raise AntennaError(f"{where}: a marker of the unknown rule {rule!r}")
    cell = (item.findtext("cell") or "").strip()
    place, values = None, {}
    for value in item.iterfind("values/value"):
        text = (value.text or "").strip()
        kind = text.split(":", 1)[0]
        tagged = VALUE.match(text)
        if kind in GEOMETRY and place is None:
            place = _place(text, where)
        elif tagged:
            values[tagged.group(1)] = float(tagged.group(2))
        else:
            raise AntennaError(f"{where}: unreadable value {text!r} of a {rule} marker")
    if place is None:
        raise AntennaError(f"{where}: a {rule} marker without a place")
    return Violation(rule, cell, *place, values)


def parse(report):
    """The violations in a KLayout report of the kit's antenna deck."""
    report = Path(report)
    if not report.is_file():
        raise AntennaError(f"{report}: no such report")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise AntennaError(f"{report}: not a readable report ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{report}: not a KLayout report database")

    if "antenna.drc" not in (root.findtext("generator") or ""):
        raise AntennaError(f"{report}: not written by the kit's antenna deck")
    rules = {(name.text or "").strip() for name in root.iterfind("categories/category/name")}
    missing = [letter for letter in TABLE if not any(re.fullmatch(rf"Ant\.{letter}(_\w+)?", rule) for rule in rules)]
    if missing:
        raise AntennaError(f"{report}: no result of rule(s) {', '.join('Ant.' + letter for letter in missing)}")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{report}: no items section")

    return [_violation(item, rules, report) for item in items.iterfind("item")]


def run(gds, runs=RUNS):
    """Runs the kit's antenna deck on one GDS file, in its own run folder, and returns its violations."""
    gds = Path(gds)
    if not gds.is_file():
        raise AntennaError(f"{gds}: no such GDS file")
    runner, _ = deck()

    # a report left from an earlier run must never be read as this one's
    run_dir = Path(runs) / gds.stem
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    # the interpreter of censize always has klayout.db, the one module run_drc.py needs beyond the standard library
    command = [sys.executable, str(runner), f"--path={gds.resolve()}", "--antenna_only",
               f"--run_dir={run_dir.resolve()}", "--mp=1", "--density_thr=1"]
    with open(run_dir / "run_drc.out", "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    lines = (run_dir / "run_drc.out").read_text(errors="replace").strip().splitlines()
    last = lines[-1].strip() if lines else "no output"

    # run_drc.py exits 1 when its report lists violations
    if status not in (0, 1):
        raise AntennaError(f"{gds}: run_drc.py exited with {status}: {last}")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"{gds}: run_drc.py (exit {status}) wrote {len(reports)} reports in {run_dir}, expected one: {last}")
    violations = parse(reports[0])
    if bool(violations) != (status == 1):
        raise AntennaError(f"{gds}: run_drc.py exited with {status} but its report lists {len(violations)} violations")
    return violations


def check(paths, runs=RUNS):
    """Prints the violations of every file and returns 1 when there are any."""
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        raise AntennaError(f"no such GDS file: {', '.join(missing)}")
    names = [Path(path).stem for path in paths]
    shared = sorted({name for name in names if names.count(name) > 1})
    if shared:
        raise AntennaError(f"GDS files share the run folder name {', '.join(shared)}")
    deck()

    failed = 0
    for path in paths:
        violations = run(path, runs)
        count = len(violations)
        print(f"{path}: {count} antenna violation{'s' * (count > 1)}" if count else f"{path}: no antenna violations")
        for violation in violations:
            print(f"{path}: {violation}")
        failed += bool(violations)
    return 1 if failed else 0
