#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py   datasheet tables from sign-off figures
# ==============================================================================

import argparse
import csv
import dataclasses
import io
import math
import re
import statistics
import sys
import tomllib
from decimal import Decimal
from fnmatch import fnmatchcase
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
OUTPUT      = ROOT / "doc" / "datasheet_tables.rst"
PENDING     = ROOT / "signoff" / "pending"
HEADER      = ["row", "where", "value", "unit", "netlist"]
COLUMNS     = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Status"]
SOURCES     = {"schematic": "schematic", "layout": "extracted layout"}
MODEL_BENCH = "model"

# signoff marks a bench "schematic" as soon as one of its cells has no layout,
# so a bench that holds the extracted core beside the schematic bias and clock
# phases reads "schematic" in values.csv. These benches are named here.
BENCH_SOURCES = {
    "track_hold":  "extracted core",
    "settle":      "extracted core",
    "feedthrough": "extracted core",
    "wake":        "extracted core",
    "pd_current":  "extracted core",
    "model":       "model",
    "sequencer":   "RTL",
    "flow":        "routed layout",
}
DIGITS      = 4
BLANK       = "—"


class Failure(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Figure:
    value: float
    corner: str
    conditions: tuple
    sample: str
    netlist: str


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{shown(path)}: no such {what}")
    try:
        return path.read_text()
    except UnicodeDecodeError as error:
        raise Failure(f"{shown(path)}: not text ({error.reason} at byte {error.start})") from None


def read_limits(path, included=()):
    text = read_text(path, "limits file")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{shown(path)}: {error}") from None

    # tomllib keeps no positions, so each [[spec]] is matched to its header line
    headers = [number for number, line in enumerate(text.splitlines(), 1) if re.fullmatch(r"\s*\[\[\s*spec\s*\]\]\s*(#.*)?", line)]
    own = data.get("spec", [])
    for index, row in enumerate(own):
        line = headers[index] if len(headers) == len(own) else "?"
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise Failure(f"{shown(path)}:{line}: a [[spec]] row needs a name and a figure")
        if "min" not in row and "max" not in row and not row.get("stretch"):
            raise Failure(f"{shown(path)}:{line}: row {row['name']} has neither min nor max")

    # A sign-off configuration adds its own rows to the locked file it
    # includes, whose path is taken from the project's root as signoff does.
    rows, corners = [], []
    include = data.get("include")
    if include is not None:
        target = (ROOT / include).resolve() if isinstance(include, str) else None
        if target is None or target in included or target == Path(path).resolve():
            raise Failure(f"{shown(path)}: include {include!r} is no file name or includes itself")
        rows, corners = read_limits(target, included + (Path(path).resolve(),))
    rows = rows + own
    corners = corners + data.get("corner", [])
    if not rows:
        raise Failure(f"{shown(path)}: no [[spec]] rows")
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise Failure(f"{shown(path)}: a row name is given twice")
    return rows, corners


def read_pending(path):
    keys = []
    for line in read_text(path, "pending file").splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.append(words[0])
    return keys


def parse_where(text, place):
    head, _, statistic = text.partition(",")
    words = head.split()
    if not words:
        raise Failure(f"{place}: no corner in the where column")
    corner, conditions, sample = words[0], [], None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and sample is None:
            sample = rest.pop(0)
        elif "=" in word:
            name, _, value = word.partition("=")
            conditions.append((name, value))
        else:
            raise Failure(f"{place}: unread word {word!r} in the where column {text!r}")
    if statistic and not re.fullmatch(r"\s*\S+ of \d+ samples\s*", statistic):
        raise Failure(f"{place}: unread statistic {statistic.strip()!r} in the where column")
    return corner, tuple(sorted(conditions, key=condition_key)), sample


def read_values(path, rows, limits_path):
    units = {row["name"]: row.get("unit", "") for row in rows}
    figures = {name: [] for name in units}
    reader = csv.reader(io.StringIO(read_text(path, "values file"), newline=""))
    try:
        header = next(reader, None)
        if header != HEADER:
            raise Failure(f"{shown(path)}:1: the header must be {','.join(HEADER)}")
        for record in reader:
            place = f"{shown(path)}:{reader.line_num}"
            if not record:
                continue
            if len(record) != len(HEADER):
                raise Failure(f"{place}: {len(record)} fields, {len(HEADER)} expected")
            name, where, text, unit, netlist = (field.strip() for field in record)
            if name not in figures:
                raise Failure(f"{place}: row {name!r} is not in {shown(limits_path)}")
            try:
                value = float(text)
            except ValueError:
                raise Failure(f"{place}: unread number {text!r}") from None
            if not math.isfinite(value):
                raise Failure(f"{place}: {text!r} is not a finite number")
            if unit != units[name]:
                raise Failure(f"{place}: unit {unit!r} of row {name}, {shown(limits_path)} gives {units[name]!r}")
            if not netlist:
                raise Failure(f"{place}: the netlist column is empty")
            corner, conditions, sample = parse_where(where, place)
            figures[name].append(Figure(value, corner, conditions, sample, netlist))
    except csv.Error as error:
        raise Failure(f"{shown(path)}:{reader.line_num}: {error}") from None
    return figures


# ------------------------------------------------------------------------------
# Words and numbers
# ------------------------------------------------------------------------------

def number(value):
    text = format(Decimal(f"{value:.{DIGITS}g}"), "f")
    return "0" if text.lstrip("-") == "0" else text


def plain(value):
    return format(Decimal(str(value)).normalize(), "f") if isinstance(value, (int, float)) else str(value)


def condition_key(pair):
    name, value = pair
    try:
        return name, 0, float(value), ""
    except (TypeError, ValueError):
        return name, 1, 0.0, str(value)


def listed(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def condition_words(name, values):
    values = [value for _, value in sorted(((name, value) for value in values), key=condition_key)]
    if name.lower() == "vdd":
        return "VDD " + listed(plain(value) for value in values) + " V"
    if name.lower() == "temp":
        return listed(plain(value) for value in values) + " C"
    return f"{name} " + listed(plain(value) for value in values)


def conditions(row, typical):
    corners = row.get("corners") or (typical[:1] if row.get("samples") else [])
    parts = [listed(corners) if corners else "every corner"]
    for name, value in sorted(row.get("at", {}).items()):
        parts.append(condition_words(name, value if isinstance(value, list) else [value]))
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples")
    return ", ".join(parts)


def corner_words(corner):
    parts = [corner["process"]] if corner.get("process", corner["name"]) != corner["name"] else []
    if "vdd" in corner:
        parts.append(f"{plain(corner['vdd'])} V")
    if "temp" in corner:
        parts.append(f"{plain(corner['temp'])} C")
    return f"{corner['name']} ({', '.join(parts)})" if parts else corner["name"]


def limit_words(row):
    parts = [f"{word} {plain(row[word])}" for word in ("min", "max") if word in row]
    return ", ".join(parts) or "none"


def escaped(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\s|$)", r"\\_", text)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def is_pending(configuration, name, keys):
    for key in keys:
        parts = key.split(":", 2)
        if len(parts) < 2 or parts[1] != "spec" or not fnmatchcase(configuration, parts[0]):
            continue
        if len(parts) == 2 or fnmatchcase(name, parts[2]) or fnmatchcase(f"{name}/schematic", parts[2]):
            return True
    return False


def typical_value(row, figures, typical):
    samples = sorted((figure for figure in figures if figure.sample is not None), key=lambda figure: figure.value)
    if row.get("samples") and samples:
        chosen = [figure.value for figure in samples if figure.corner in typical] or [figure.value for figure in samples]
        return f"{number(statistics.fmean(chosen))} (mean)"

    # a row swept over conditions has one tt figure a condition, given in the order of its Conditions text
    at_typical = sorted((figure for figure in figures if figure.corner in typical),
                        key=lambda figure: ([condition_key(pair) for pair in figure.conditions], figure.value))
    return " / ".join(number(figure.value) for figure in at_typical) or BLANK


def table_row(configuration, row, figures, typical, keys):
    values = [figure.value for figure in figures]
    bench = row["figure"].rpartition(".")[0]
    if bench in BENCH_SOURCES and figures:
        source = BENCH_SOURCES[bench]
    elif bench == MODEL_BENCH:
        source = "model"
    else:
        source = ", ".join(sorted({SOURCES.get(figure.netlist, figure.netlist) for figure in figures})) or BLANK

    if values:
        least, typical_text, greatest = number(min(values)), typical_value(row, figures, typical), number(max(values))
        within = all(row.get("min", value) <= value <= row.get("max", value) for value in values)
        status = "measured" if "min" not in row and "max" not in row else "met" if within else "missed"
    else:
        least, typical_text, greatest = BLANK, "not measured", BLANK
        status = "not measured"
    if is_pending(configuration, row["name"], keys):
        status = "pending"
    elif row.get("stretch"):
        status = f"stretch, {status}"

    return [row.get("about") or row["name"], conditions(row, typical), least, typical_text, greatest,
            row.get("unit", ""), limit_words(row), source, status]


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def simple_table(rows):
    cells = [COLUMNS] + [[escaped(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]
    return [rule, lines[0], rule, *lines[1:], rule]


def configuration_table(values_path, limits_path, run, keys):
    configuration = Path(limits_path).name.split(".")[0]
    rows, corners = read_limits(limits_path)
    figures = read_values(values_path, rows, limits_path)
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"] or ["tt"]

    table = [table_row(configuration, row, figures[row["name"]], typical, keys) for row in rows]
    over = f" at the corner{'s' * (len(corners) > 1)} {listed(corner_words(corner) for corner in corners)}," if corners else ""
    sentence = (f"The following table gives the electrical characteristics of {configuration}{over}"
                f" as measured by the run \"{escaped(run)}\".")
    return [sentence, "", *simple_table(table)]


def document(pairs, run, pending, out):
    keys = read_pending(pending)
    sources = listed(shown(values) for values, _ in pairs)
    lines = [".. " + "=" * 78,
             f".. {Path(out).name}   generated by scripts/datasheet_tables.py",
             ".. " + "=" * 78,
             f".. Written from {sources}.",
             ".. It must not be edited by hand. Run the script again on a new sign-off run.",
             ""]
    for values, limits in pairs:
        lines += [*configuration_table(values, limits, run, keys), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from sign-off values.csv files")
    parser.add_argument("--run", required=True, help="name of the sign-off run, printed with every table")
    parser.add_argument("--config", nargs=2, action="append", required=True, metavar=("VALUES", "LIMITS"),
                        help="values.csv of a run and the limits file of its configuration; repeat for each")
    parser.add_argument("--pending", default=PENDING, help="pending list (default signoff/pending)")
    parser.add_argument("--out", default=OUTPUT, help="RST file to write (default doc/datasheet_tables.rst)")
    options = parser.parse_args(argv)

    if not options.run.strip():
        parser.error("--run needs a name")
    try:
        text = document(options.config, options.run.strip(), options.pending, options.out)
    except Failure as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1

    Path(options.out).write_text(text)
    print(f"datasheet_tables: wrote {shown(options.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
