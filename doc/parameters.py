#!/usr/bin/env python3
"""Parameter table of the datasheet, from the values that signoff writes and the locked rows."""
import argparse
import csv
import dataclasses
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout", "extracted")
COLUMNS = ["parameter", "conditions", "min", "typ", "max", "unit", "limit", "source", "run"]
WIDTHS = [24, 14, 7, 9, 7, 5, 9, 12, 13]

# benches that simulate no netlist, so their source is the logic they run
LOGIC_SOURCES = {
    "alloc": "allocator RTL, Verilator",
    "alloc_reset": "allocator RTL, Icarus",
    "flow": "routed allocator, OpenROAD",
}

STATISTICS = {
    "3sigma": "mean +- 3 sigma of {} samples",
    "sigma": "sigma of {} samples",
    "sigma/mean": "sigma over mean of {} samples",
    "mean": "mean of {} samples",
    "worst": "each of {} samples",
}


class ParameterError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float
    high: float
    stretch: bool
    at: dict
    corners: list
    samples: int
    statistic: str
    own: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]


@dataclasses.dataclass
class Limits:
    path: Path
    config: str
    corners: list
    typical: str
    rows: list
    cells: dict
    benches: dict
    root: Path


@dataclasses.dataclass
class Value:
    row: str
    corner: str
    value: float
    unit: str
    netlist: str
    run: str
    path: Path


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None


def read_limits(path):
    path = Path(path)
    if not path.name.endswith(".limits.toml"):
        raise ParameterError(f"{path}: a limits file is named NAME.limits.toml")
    settings = read_toml(path)
    config = path.name.removesuffix(".limits.toml")
    corners = [corner["name"] for corner in settings.get("corner", [])]
    if not corners:
        raise ParameterError(f"{path}: no [[corner]]")
    typical = next((corner["name"] for corner in settings["corner"] if corner.get("process") == "tt"), corners[0])

    # the configuration that includes the limits sits beside them, names the cells and benches and
    # may hold rows of its own after the specification's
    configuration = read_toml(path.with_name(f"{config}.toml"))
    rows = []
    for entries, own in ((settings.get("spec", []), False), (configuration.get("spec", []), True)):
        for entry in entries:
            if "." not in entry.get("figure", ""):
                raise ParameterError(f"{path}: row {entry.get('name')!r} has no figure BENCH.NAME")
            rows.append(Row(
                name=entry["name"], figure=entry["figure"], about=entry.get("about", ""), unit=entry.get("unit", ""),
                low=entry.get("min"), high=entry.get("max"), stretch=bool(entry.get("stretch", False)),
                at=entry.get("at", {}), corners=entry.get("corners", []), samples=int(entry.get("samples", 0)),
                statistic=entry.get("statistic", "worst"), own=own))
    cells = {cell["name"]: cell for cell in configuration.get("cell", [])}
    benches = {bench["name"]: bench for bench in configuration.get("bench", [])}
    return Limits(path, config, corners, typical, rows, cells, benches, path.resolve().parent.parent)


def read_values(path, limits):
    """Values of one values.csv, checked against the rows and corners of the limits files."""
    path = Path(path)
    rows = {row.name: (row, one) for one in limits for row in one.rows}
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    values = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise ParameterError(f"{path}: header is {header}, not {','.join(HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise ParameterError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
            name, where, text, unit, netlist = fields
            if name not in rows:
                raise ParameterError(f"{path}:{number}: row {name!r} is in no limits file")
            row, one = rows[name]
            try:
                value = float(text)
            except ValueError:
                raise ParameterError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ParameterError(f"{path}:{number}: value {text!r} is not finite")
            if unit != row.unit:
                raise ParameterError(f"{path}:{number}: unit {unit!r}, but row {name} is in {row.unit!r}")
            if netlist not in NETLISTS:
                raise ParameterError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
            corner = where.split(",", 1)[0].split(" ", 1)[0]
            if corner not in one.corners:
                raise ParameterError(f"{path}:{number}: corner {corner!r} is not in {one.path}")
            values.append(Value(name, corner, value, unit, netlist, run_of(path, one.config), path))
    return values


def run_of(path, config):
    """Which run wrote a values.csv, told by what signoff leaves beside it."""
    folder = path.resolve().parent
    if folder.name == "spec":
        folder = folder.parent
    report = folder / "report.json"
    if report.is_file():
        try:
            facts = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{report}: {error}") from None
        whole = not facts.get("not_run") and not facts.get("early")
        return f"{'whole' if whole else 'partial'} signoff run of signoff/{config}.toml"
    if (folder / ".signoff").exists():
        return f"signoff sim of signoff/{config}.toml"
    return f"values read from {path}"


def read_pending(path):
    if path is None:
        return {}
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    reasons = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and not words[0].startswith("#"):
            reasons[words[0]] = words[1].strip() if len(words) > 1 else ""
    return reasons


def pending_reason(pending, config, row):
    key = f"{config}:spec:{row}"
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return first_clause(reason)
    return ""


def first_clause(text):
    ends = [index for index in (text.find("; "), text.find(". ")) if index >= 0]
    return text[:min(ends)] if ends else text.rstrip(".")


def deck_cells(path, root, known, seen):
    """Cells of the configuration that a deck instantiates, through its includes."""
    found = set()
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head in (".include", ".inc") and len(words) > 1:
            target = root / words[1].strip("'\"")
            if target.is_file() and target not in seen:
                seen.add(target)
                found |= deck_cells(target, root, known, seen)
        elif head.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1].lower() in known:
                found.add(known[names[-1].lower()])
    return found


def bench_cells(limits, bench):
    entry = limits.benches.get(bench)
    if entry is None:
        raise ParameterError(f"signoff/{limits.config}.toml has no bench {bench}")
    if "command" in entry:
        cells = entry.get("cell", [])
        return {cells} if isinstance(cells, str) else set(cells)
    deck = limits.root / entry["deck"]
    if not deck.is_file():
        raise ParameterError(f"{deck}: no such file")
    return deck_cells(deck, limits.root, {name.lower(): name for name in limits.cells}, set())


def source_of(row, netlist, limits):
    if row.bench == "model":
        return "model"
    held = bench_cells(limits, row.bench)
    if not held:
        if "command" in limits.benches[row.bench]:
            return LOGIC_SOURCES.get(row.bench, "the bench's own command")
        return "schematic"
    drawn = sorted(name for name in held if limits.cells[name].get("layout"))
    plain = sorted(name for name in held if not limits.cells[name].get("layout"))
    every = {name for name, cell in limits.cells.items() if cell.get("layout")}
    extracted = "extracted core" if set(drawn) == every else "extracted " + " and ".join(drawn)
    if netlist == "schematic":
        return f"{extracted}, other blocks schematic" if drawn and plain else "schematic"
    if plain:
        raise ParameterError(f"row {row.name}: bench {row.bench} holds {', '.join(plain)} with no layout, "
                             f"yet its values are labelled {netlist}")
    return extracted


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text and abs(value) >= 1e4:
        return f"{value:,.0f}"
    return text


def span(numbers):
    low, high = min(numbers), max(numbers)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        text = f"{number(row.low)} to {number(row.high)}"
    elif row.low is not None:
        text = f"{number(row.low)} min"
    elif row.high is not None:
        text = f"{number(row.high)} max"
    else:
        text = "none"
    if row.own:
        text += " (project)"
    return text + " (stretch)" if row.stretch else text


def named_corners(row, limits):
    if row.corners:
        return list(row.corners)
    if row.samples:
        return [limits.typical]
    return list(limits.corners)


def conditions(row, limits, measured):
    lines = [f"{name} {', '.join(str(value) for value in values)}" for name, values in row.at.items()]
    if row.samples:
        lines.append(STATISTICS.get(row.statistic, row.statistic + " of {} samples").format(row.samples))
    corners = named_corners(row, limits)
    text = ", ".join(corners)
    if measured and any(corner not in measured for corner in corners):
        text += f" (values at {', '.join(corner for corner in corners if corner in measured)} only)"
    lines.append(text)
    return lines


def parameter(row):
    about = first_clause(row.about) if row.about else ""
    return f"{escape(about)} (``{row.name}``)" if about else f"``{row.name}``"


def escape(text):
    for mark in ("\\", "|", "*", "`"):
        text = text.replace(mark, "\\" + mark)
    return text


def table(limits, values, pending):
    """One line of cells for every row of the limits files, in their order."""
    found = {}
    for value in values:
        found.setdefault(value.row, []).append(value)
    lines = []
    for one in limits:
        for row in one.rows:
            mine = found.get(row.name, [])
            run = f"{row.bench} bench ({row.quantity})"
            if not mine:
                reason = pending_reason(pending, one.config, row.name)
                typ = f"not measured ({reason})" if reason else "not measured"
                source = "model" if row.bench == "model" else ""
                lines.append([parameter(row), conditions(row, one, set()), "", escape(typ), "", row.unit,
                              limit_text(row), source, run])
                continue
            files = {value.path for value in mine}
            netlists = {value.netlist for value in mine}
            if len(files) > 1:
                raise ParameterError(f"row {row.name} has values in {' and '.join(map(str, sorted(files)))}")
            if len(netlists) > 1:
                raise ParameterError(f"row {row.name} has values from more than one netlist")
            numbers = [value.value for value in mine]
            typical = [value.value for value in mine if value.corner == one.typical]
            low, high = ("", "") if len(typical) == len(numbers) else (number(min(numbers)), number(max(numbers)))
            lines.append([parameter(row), conditions(row, one, {value.corner for value in mine}),
                          low, span(typical) if typical else "", high, row.unit, limit_text(row),
                          source_of(row, netlists.pop(), one), f"{run}, {mine[0].run}"])
    return lines


def cell(text, first):
    lead = "   * - " if first else "     - "
    if isinstance(text, str) and re.fullmatch(r"[^\w\s]+", text):
        # a cell of punctuation alone (%) reads as a section adornment
        text = "\\" + text
    if isinstance(text, list):
        if len(text) == 1:
            return [lead + text[0]]
        return [lead + "| " + text[0]] + ["       | " + line for line in text[1:]]
    return [lead + text if text else lead.rstrip()]


def render(lines, inputs):
    out = [f".. generated by doc/parameters.py from {', '.join(inputs)}; do not edit by hand", "",
           ".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in WIDTHS)}", ""]
    for cells in [COLUMNS] + lines:
        for index, text in enumerate(cells):
            out += cell(text, index == 0)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="parameter table of the datasheet")
    parser.add_argument("values", nargs="+", help="values.csv of a signoff run")
    parser.add_argument("--limits", action="append", required=True, help="NAME.limits.toml, beside NAME.toml")
    parser.add_argument("--pending", help="the pending list, for the reason of a row with no value")
    parser.add_argument("--output", default="doc/parameters.rst")
    args = parser.parse_args(argv)
    try:
        limits = [read_limits(path) for path in args.limits]
        values = [value for path in args.values for value in read_values(path, limits)]
        pending = read_pending(args.pending)
        text = render(table(limits, values, pending), args.values + args.limits + [args.pending] * bool(args.pending))
    except ParameterError as error:
        sys.exit(f"parameters: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
