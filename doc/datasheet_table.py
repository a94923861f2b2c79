#!/usr/bin/env python3
"""Electrical characteristics of the datasheet from a sign-off run's values.csv."""
import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts.model_run import RJ_RMS_UI  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"lane": "schematic", "offset": "schematic", "review": "schematic", "crossed": "schematic",
           "rtl": "RTL", "reset": "RTL", "model": "model", "flow": "layout of the logic (flow)"}
ERRORS_FIGURE = "lane.errors"
BITS_FIGURE = "lane.bits_compared"
TOLERANCE_FIGURE = "model.tolerance_uipp"
NOT_MEASURED = "not measured"
NOT_JUDGED = "n/a"


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    corners: list
    low: float = None
    high: float = None
    at: dict = field(default_factory=dict)
    stretch: bool = False
    own: bool = False
    source: str = ""


@dataclass
class Config:
    corners: list
    rows: dict


def source(row):
    """Model, schematic, RTL or the logic's layout, from the row's about text and its bench."""
    if "(model" in row.about:
        return "model"
    bench = row.figure.split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"row {row.name}: no source known for figure {row.figure}")
    return SOURCES[bench]


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    """Corners and [[spec]] rows of a configuration, included files first."""
    top = read_toml(path)
    includes = top.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows = [], {}
    for text, own in [(read_toml(Path(root) / name), False) for name in includes] + [(top, True)]:
        corners += [entry["name"] for entry in text.get("corner", [])]
        for entry in text.get("spec", []):
            try:
                row = Row(name=entry["name"], figure=entry["figure"], about=entry["about"],
                          unit=entry["unit"], corners=entry.get("corners"), low=entry.get("min"),
                          high=entry.get("max"), at=entry.get("at", {}),
                          stretch=entry.get("stretch", False), own=own)
            except KeyError as error:
                raise TableError(f"{path}: a [[spec]] row lacks {error}") from None
            if row.name in rows:
                raise TableError(f"{path}: row {row.name} is defined twice")
            rows[row.name] = row
    if not corners:
        raise TableError(f"{path}: no [[corner]] entries")
    for row in rows.values():
        row.corners = row.corners or list(corners)
        unknown = set(row.corners) - set(corners)
        if unknown:
            raise TableError(f"row {row.name}: unknown corners {sorted(unknown)}")
        row.source = source(row)
    return Config(corners, rows)


def parse_where(where, row, config):
    """The corner of a where field, after checking its settings against the row's own."""
    corner, *settings = where.split()
    if corner not in config.corners:
        raise TableError(f"unknown corner in {where!r}")
    if corner not in row.corners:
        raise TableError(f"row {row.name} is not judged at {corner}")
    given = {}
    for setting in settings:
        key, equals, value = setting.partition("=")
        if not equals:
            raise TableError(f"setting {setting!r} in {where!r} is not key=value")
        given[key] = float(value)
    if given != {key: float(value) for key, value in row.at.items()}:
        raise TableError(f"settings in {where!r} are not those of row {row.name} ({row.at})")
    return corner


def read_values(path, config):
    """{row name: {where: value}} from values.csv, every line checked against the configuration."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != len(COLUMNS) or not all(fields):
                raise TableError("expected five non-empty fields")
            name, where, text, unit, _netlist = fields
            if name not in config.rows:
                raise TableError(f"row {name} is not in the configuration")
            row = config.rows[name]
            parse_where(where, row, config)
            value = float(text)
            if not math.isfinite(value):
                raise TableError(f"value {text} is not a finite number")
            if unit != row.unit:
                raise TableError(f"unit {unit} where row {name} has {row.unit}")
            if where in values.setdefault(name, {}):
                raise TableError(f"row {name} at {where} appears twice")
        except (TableError, ValueError) as error:
            raise TableError(f"{path}, line {number}: {error}: {','.join(fields)}") from None
        values[name][where] = value
    return values


def logged_bits(folder, bench, where):
    """bits_compared from the lane bench's own log of a point that values.csv does not hold."""
    # The sign-off run keeps each point's log in <bench>/<where, spaces and = as _>/.
    log = Path(folder) / bench / re.sub(r"[ =]", "_", where) / "command.log"
    try:
        found = re.findall(r"^bits_compared = (\d+)$", log.read_text(), re.M)
    except FileNotFoundError:
        raise TableError(f"{log}: no such file, so the bits compared at {where} are unknown") from None
    if not found:
        raise TableError(f"{log}: no bits_compared line")
    return int(found[-1])


def number(value):
    """Three significant figures, whole numbers as integers and never an exponent."""
    value = float(f"{value:.3g}")
    if value == int(value):
        return str(int(value))
    return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


def limit(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.high is not None:
        return f"at most {row.high:g}"
    if row.low is not None:
        return f"at least {row.low:g}"
    return "none"


def worst(row, points):
    """(where, value) of the worst point, ties going to the first of the points given."""
    def shortfall(item):
        value = item[1]
        if row.low is not None and row.high is not None:
            return -min(value - row.low, row.high - value)
        return value if row.high is not None else -value
    if row.low is None and row.high is None:
        return None
    return max(points, key=shortfall) if points else None


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    # A cell of punctuation alone (a unit of %) would read as a section adornment.
    return "\\" + text if re.fullmatch(r"[^\w\s]+", text) else text


class Table:
    def __init__(self, config, values, folder):
        self.config, self.values, self.folder = config, values, Path(folder)

    def points(self, row):
        """The row's measured points, as (where, corner, value), in the configuration's corner order."""
        found = [(where, parse_where(where, row, self.config), value)
                 for where, value in self.values.get(row.name, {}).items()]
        return sorted(found, key=lambda point: self.config.corners.index(point[1]))

    def bits(self, where):
        for row in self.config.rows.values():
            if row.figure == BITS_FIGURE and where in self.values.get(row.name, {}):
                return int(self.values[row.name][where])
        return logged_bits(self.folder, "lane", where)

    def figure(self, row, where, value):
        if row.figure == ERRORS_FIGURE:
            return f"{number(value)} of {self.bits(where)}"
        return number(value)

    def cells(self, row):
        points = self.points(row)
        by_corner = {corner: self.figure(row, where, value) for where, corner, value in points}
        cells = [by_corner.get(corner, NOT_MEASURED) if corner in row.corners else NOT_JUDGED
                 for corner in self.config.corners]
        picked = worst(row, [(where, value) for where, _, value in points])
        if row.low is None and row.high is None:
            picked_cell = NOT_JUDGED
        elif picked is None:
            picked_cell = NOT_MEASURED
        else:
            picked_cell = f"{number(picked[1])} at {picked[0]}"
        about = escape(row.about)
        if row.figure == TOLERANCE_FIGURE:
            about += (f". This is an estimate, because the model assumes {RJ_RMS_UI:g} UI rms random"
                      " jitter on the transmitter and no other noise, and it says nothing of a low"
                      " error rate.")
        return [f"``{row.name}``", about] + cells + [picked_cell, limit(row), escape(row.unit), row.source]

    def list_table(self, title, rows):
        header = ["Row", "Figure"] + self.config.corners + ["Worst", "Limit", "Unit", "Source"]
        widths = [14, 40] + [8] * len(self.config.corners) + [10, 10, 7, 11]
        lines = [f".. list-table:: {title}", "   :header-rows: 1",
                 f"   :widths: {' '.join(str(width) for width in widths)}", ""]
        for cells in [header] + [self.cells(row) for row in rows]:
            lines.append(f"   * - {cells[0]}")
            lines += [f"     - {cell}" for cell in cells[1:]]
        return "\n".join(lines) + "\n"

    def groups(self):
        rows = list(self.config.rows.values())
        return [("Rows of the specification", [row for row in rows if not row.own and not row.stretch]),
                ("Rows of our own", [row for row in rows if row.own and not row.stretch]),
                ("Stretch rows, which gate nothing", [row for row in rows if row.stretch])]


def render(config, values, folder, command, run, values_path):
    table = Table(config, values, folder)
    parts = [f".. Generated by ``{command}``, which read ``{values_path}`` of the run \"{run}\";"
             " rerun it rather than editing.",
             "",
             f"Every figure below comes from the run *{escape(run)}*. A cell of a PRBS row gives the"
             " errors and the bits compared at that corner. A row that the run did not measure reads"
             f" \"{NOT_MEASURED}\", and \"{NOT_JUDGED}\" marks a corner at which the row is not judged"
             " or a row without a limit.",
             ""]
    for title, rows in table.groups():
        if rows:
            parts += [table.list_table(title, rows)]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="the command and commit that made the run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default="signoff/narvo.toml")
    parser.add_argument("--root", default=str(ROOT), help="the folder that configuration paths start from")
    args = parser.parse_args(argv)
    words = ["python3", "doc/datasheet_table.py", "--values", args.values, "--run", args.run, "--out", args.out]
    for option in ("config", "root"):
        if getattr(args, option) != parser.get_default(option):
            words += [f"--{option}", getattr(args, option)]
    command = shlex.join(words)
    try:
        config = read_config(Path(args.root) / args.config, args.root)
        values = read_values(args.values, config)
        text = render(config, values, Path(args.values).parent, command, args.run, args.values)
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
    Path(args.out).write_text(text)
    print(args.out)


if __name__ == "__main__":
    main()
