import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import LIMITS
from .layout import check as layout_check
from .layout.templates import LayoutError
from .ring import predict

GDS_FOLDER = Path("build/gds")
PREDICTION = Path("build/ring/prediction.csv")
PENDING = Path("signoff/pending")

HEADER = predict.HEADER
FIGURES = {figure: unit for figure, (_, _, unit) in predict.FIGURES.items()}
MISS_PCT = predict.TOLERANCE_PCT
PRINTED_SLACK_PCT = 0.1
KEY = "censize:predict"


@dataclass
class Row:
    part: str
    item: str
    passed: bool
    detail: str


def layout_rows(paths=None, folder=GDS_FOLDER):
    """One row per GDS, or one per fault found in it."""
    if paths is None:
        folder = Path(folder)
        if not folder.is_dir():
            return [Row("layout", str(folder), False, "no such folder, make ring-gds builds it")]
        paths = sorted(folder.glob("*.gds"))
        if not paths:
            return [Row("layout", str(folder), False, "holds no GDS file")]

    rows = []
    for path in map(Path, paths):
        try:
            if path.is_file() and path.stat().st_size == 0:
                raise LayoutError("empty file")
            layout, cell = layout_check.read(path)
            faults = layout_check.guard_ring_faults(layout, cell) + layout_check.isolation_faults(layout, cell)
        except LayoutError as error:
            faults = [str(error).removeprefix(f"{path}: ")]
        except RuntimeError as error:
            # klayout raises RuntimeError on a file it cannot read
            faults = [f"unreadable: {str(error).split(':')[0]}"]
        rows += [Row("layout", str(path), False, fault) for fault in faults]
        if not faults:
            rows.append(Row("layout", str(path), True, "guard ring closed, every NMOS isolated"))
    return rows


def corners(limits=LIMITS):
    with open(limits, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file).get("corner", [])]


def pending_keys(path):
    keys = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(KEY + ":"):
            keys.append(words[0])
    return keys


def _number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError
    return value


def prediction_rows(path=PREDICTION, pending=PENDING, limits=LIMITS):
    """The predicted figures against the simulated ones, and the pending rows of the misses."""
    path, pending = Path(path), Path(pending)
    try:
        names = corners(limits)
    except (OSError, tomllib.TOMLDecodeError, TypeError, KeyError) as error:
        return [Row("predict", str(limits), False, f"no corners read: {error}")]
    if not names:
        return [Row("predict", str(limits), False, "no [[corner]] tables")]
    missing = [Row("predict", str(path), False, "no such file, make predict writes it")] if not path.is_file() else []
    if not pending.is_file():
        missing.append(Row("predict", str(pending), False, "no such file"))
    if missing:
        return missing
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except (UnicodeDecodeError, csv.Error) as error:
        return [Row("predict", str(path), False, f"unreadable: {error}")]
    if not any(lines):
        return [Row("predict", str(path), False, "empty file")]
    if lines[0] != HEADER:
        return [Row("predict", str(path), False, f"header {','.join(lines[0])}, expected {','.join(HEADER)}")]

    rows, errors, seen = [], {}, {}
    listed = set(pending_keys(pending))
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path.name} line {number}"
        if len(fields) != len(HEADER):
            rows.append(Row("predict", where, False, f"{len(fields)} fields, expected {len(HEADER)}"))
            continue
        figure, corner, guess_text, simulated_text, unit, printed = (field.strip() for field in fields)
        if figure not in FIGURES:
            rows.append(Row("predict", where, False, f"unknown figure {figure}"))
            continue
        if corner not in names:
            rows.append(Row("predict", where, False, f"unknown corner {corner}"))
            continue

        item = f"{figure} {corner}"
        if (figure, corner) in seen:
            rows.append(Row("predict", item, False, f"line {number} repeats line {seen[figure, corner]}"))
            continue
        seen[figure, corner] = number
        try:
            predicted, simulated, printed = (_number(value) for value in (guess_text, simulated_text, printed))
        except ValueError:
            rows.append(Row("predict", item, False, f"line {number} holds a value that is not a finite number"))
            continue
        if simulated <= 0:
            rows.append(Row("predict", item, False, f"simulated {simulated_text} {unit}, not positive"))
            continue
        if unit != FIGURES[figure]:
            rows.append(Row("predict", item, False, f"unit {unit}, expected {FIGURES[figure]}"))
            continue

        error = 100 * (predicted - simulated) / simulated
        errors[figure, corner] = error
        values = f"{error:+.2f}% ({guess_text} against {simulated_text} {unit})"
        if abs(printed - error) > PRINTED_SLACK_PCT:
            rows.append(Row("predict", item, False, f"error_pct {printed:+.2f} printed, the values give {values}"))
        elif abs(error) <= MISS_PCT:
            rows.append(Row("predict", item, True, values))
        elif f"{KEY}:{figure}:{corner}" in listed:
            rows.append(Row("predict", item, True, f"{values}, a miss listed in {pending}"))
        else:
            rows.append(Row("predict", item, False, f"{values}, a miss past {MISS_PCT:g}% not listed in {pending}"))

    rows += [Row("predict", f"{figure} {corner}", False, f"no row in {path.name}")
             for figure in FIGURES for corner in names if (figure, corner) not in seen]

    # pending rows must name a miss
    for key in sorted(listed):
        pair = tuple(key.removeprefix(KEY + ":").split(":"))
        if pair in errors and abs(errors[pair]) <= MISS_PCT:
            rows.append(Row("predict", key, False, f"{errors[pair]:+.2f}% is no longer a miss, the pending row must go"))
        elif pair not in seen:
            rows.append(Row("predict", key, False, f"names no figure and corner of {path.name}"))
    return rows


def table(rows):
    head = Row("part", "item", True, "detail")
    results = ["result"] + ["pass" if row.passed else "FAIL" for row in rows]
    width = [max(len(row.part) for row in [head] + rows), max(len(row.item) for row in [head] + rows)]
    return "\n".join(f"{row.part:<{width[0]}}  {row.item:<{width[1]}}  {result:<6}  {row.detail}".rstrip()
                     for row, result in zip([head] + rows, results))
