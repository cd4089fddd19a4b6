# ==============================================================================
# test_datasheet_tables.py   datasheet tables from made-up sign-off figures
# ==============================================================================

import re
from pathlib import Path

import pytest

from scripts import datasheet_tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
LIMITS = CASES / "cases.limits.toml"
PENDING = CASES / "pending"
RUN = "signoff run, commit 0123abc"


def run(capsys, out, *configs, pending=PENDING, name=RUN):
    argv = ["--run", name, "--pending", str(pending), "--out", str(out)]
    for values, limits in configs:
        argv += ["--config", str(values), str(limits)]
    status = datasheet_tables.main(argv)
    output = capsys.readouterr()
    return status, output.err


def tables(text):
    """Each simple table of the text as a list of {column: cell} rows."""
    lines = text.splitlines()
    rules = [number for number, line in enumerate(lines) if re.fullmatch(r"=+( +=+)*", line)]
    assert len(rules) % 3 == 0, "every table has three rules"
    found = []
    for first, _, last in zip(rules[0::3], rules[1::3], rules[2::3]):
        spans = [match.span() for match in re.finditer(r"=+", lines[first])]
        assert all(lines[number] == lines[first] for number in (first + 2, last))
        rows = []
        for line in lines[first + 1:last]:
            if line == lines[first]:
                continue
            for (_, end), (start, _) in zip(spans, spans[1:]):
                assert line[end:start].strip() == "", f"column text outside its rule: {line!r}"
            cells = [line[start:next_start].strip() for (start, _), (next_start, _) in zip(spans, spans[1:] + [(None, None)])]
            rows.append(cells)
        header, *body = rows
        found.append([dict(zip(header, row)) for row in body])
    return found


def table_of(capsys, tmp_path, values=CASES / "values.csv"):
    out = tmp_path / "tables.rst"
    status, error = run(capsys, out, (values, LIMITS))
    assert status == 0, error
    return {row["Parameter"]: row for row in tables(out.read_text())[0]}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("parameter, conditions, least, typical, greatest, source, status", [
    ("Open-loop gain", "every corner", "41.25", "52.5", "57.75", "extracted layout", "met"),
    ("Output swing margin", "every corner, VDD 1.14 and 1.26 V", "-5", "30 / 80", "95", "schematic", "missed"),
    ("Input offset", "tt, 4 mismatch samples", "-1.5", "0.5 (mean)", "2", "extracted layout", "met"),
    ("Output noise", "every corner, 125 C", "80", "95", "120", "sampled", "pending"),
    ("Power-down current", "fast", "0.00012", "—", "0.00012", "extracted layout", "met"),
    ("Open-loop gain, stretch", "every corner", "41.25", "52.5", "57.75", "extracted layout", "stretch, missed"),
])
def test_figures_over_corners(capsys, tmp_path, parameter, conditions, least, typical, greatest, source, status):
    row = table_of(capsys, tmp_path)[parameter]
    assert row["Conditions"] == conditions
    assert (row["Min"], row["Typ"], row["Max"]) == (least, typical, greatest)
    assert row["Source"] == source
    assert row["Status"] == status


def test_limits_and_units(capsys, tmp_path):
    rows = table_of(capsys, tmp_path)
    assert (rows["Open-loop gain"]["Limit"], rows["Open-loop gain"]["Unit"]) == ("min 40", "dB")
    assert (rows["Input offset"]["Limit"], rows["Input offset"]["Unit"]) == ("max 2", "mV")


def test_order_of_lines_does_not_matter(capsys, tmp_path):
    forward = table_of(capsys, tmp_path, CASES / "values.csv")
    reversed_ = table_of(capsys, tmp_path, CASES / "values_reversed.csv")
    assert forward == reversed_


def test_every_row_in_file_order(capsys, tmp_path):
    rows = list(table_of(capsys, tmp_path))
    assert rows == ["Open-loop gain", "Output swing margin", "Input offset", "Output noise", "Power-down current",
                    "Supply current", "Model gain against the transistors", "Open-loop gain, stretch"]


def test_configuration_adds_its_rows_to_the_included_limits(capsys, tmp_path):
    out = tmp_path / "tables.rst"
    status, error = run(capsys, out, (CASES / "values_hot.csv", CASES / "cases.config.toml"))
    assert status == 0, error
    rows = {row["Parameter"]: row for row in tables(out.read_text())[0]}
    assert list(rows)[-1] == "Gain at 125 C"
    hot = rows["Gain at 125 C"]
    assert (hot["Min"], hot["Max"], hot["Limit"], hot["Status"]) == ("44.5", "44.5", "min 40", "met")
    assert "125 C" in hot["Conditions"]
    assert rows["Open-loop gain"]["Typ"] == "52.5"


@pytest.mark.parametrize("config, text", [
    ("self.config.toml", 'include = "tests/cases/datasheet/self.config.toml"\n'),
    ("absent.config.toml", 'include = "tests/cases/datasheet/absent.limits.toml"\n'),
])
def test_bad_include_fails(capsys, tmp_path, config, text):
    limits = CASES / config if config == "self.config.toml" else tmp_path / config
    if config != "self.config.toml":
        limits.write_text(text + '\n[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 40\nunit = "dB"\n')
    status, error = run(capsys, tmp_path / "tables.rst", (CASES / "core_values.csv", limits))
    assert status != 0
    assert "self.config.toml" in error or "absent.limits.toml" in error


# ------------------------------------------------------------------------------
# Missing figures and pending rows
# ------------------------------------------------------------------------------

def test_row_without_value(capsys, tmp_path):
    row = table_of(capsys, tmp_path)["Supply current"]
    assert row["Typ"] == "not measured"
    assert row["Status"] == "not measured"
    assert not any(re.search(r"\d", row[column]) for column in ("Min", "Typ", "Max", "Source"))


def test_pending_row_without_value(capsys, tmp_path):
    row = table_of(capsys, tmp_path)["Model gain against the transistors"]
    assert (row["Typ"], row["Source"], row["Status"]) == ("not measured", "model", "pending")


def test_pending_key_of_another_configuration(capsys, tmp_path):
    assert table_of(capsys, tmp_path)["Open-loop gain"]["Status"] == "met"


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_comment_and_introduction(capsys, tmp_path):
    out = tmp_path / "tables.rst"
    status, error = run(capsys, out, (CASES / "values.csv", LIMITS), (CASES / "core_values.csv", CASES / "core.limits.toml"))
    assert status == 0, error
    text = out.read_text()
    comment = text.split("\n\n")[0]
    assert all(line.startswith("..") for line in comment.splitlines())
    assert "generated by scripts/datasheet_tables.py" in comment
    assert "tests/cases/datasheet/values.csv" in comment and "tests/cases/datasheet/core_values.csv" in comment
    assert "must not be edited by hand" in comment

    sentences = [line for line in text.splitlines() if line.startswith("The following table gives")]
    assert len(sentences) == 2
    assert all(f'"{RUN}"' in sentence for sentence in sentences)
    assert "of cases at the corners tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C)" in sentences[0]
    assert " of core at the corner tt (1.2 V, 27 C)," in sentences[1]

    first, second = tables(text)
    assert len(first) == 8
    assert [(row["Parameter"], row["Min"], row["Typ"], row["Max"]) for row in second] == [("Core gain", "48", "48", "48")]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, place, words", [
    ("header.csv", "header.csv:1", "header"),
    ("number.csv", "number.csv:3", "41.2.5"),
    ("empty_value.csv", "empty_value.csv:2", "unread number"),
    ("unknown_row.csv", "unknown_row.csv:3", "bandwidth' is not in tests/cases/datasheet/cases.limits.toml"),
    ("short_line.csv", "short_line.csv:3", "fields"),
    ("absent.csv", "absent.csv", "no such"),
])
def test_bad_values_fail(capsys, tmp_path, name, place, words):
    out = tmp_path / "tables.rst"
    status, error = run(capsys, out, (CASES / name, LIMITS))
    assert status != 0
    assert place in error and words in error
    assert not out.exists()


def test_unit_differs_from_limits(capsys, tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,52.5,V,layout\n")
    status, error = run(capsys, tmp_path / "tables.rst", (values, LIMITS))
    assert status != 0 and "values.csv:2" in error


def test_unread_where_fails(capsys, tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt at noon,52.5,dB,layout\n")
    status, error = run(capsys, tmp_path / "tables.rst", (values, LIMITS))
    assert status != 0 and "values.csv:2" in error


@pytest.mark.parametrize("missing", ["limits", "pending"])
def test_missing_limits_or_pending_fails(capsys, tmp_path, missing):
    limits = tmp_path / "absent.limits.toml" if missing == "limits" else LIMITS
    pending = tmp_path / "absent_pending" if missing == "pending" else PENDING
    status, error = run(capsys, tmp_path / "tables.rst", (CASES / "values.csv", limits), pending=pending)
    assert status != 0 and "absent" in error


def test_limits_row_without_figure_fails(capsys, tmp_path):
    limits = tmp_path / "broken.limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 40\nunit = "dB"\n\n'
                      '[[spec]]\nname = "swing"\nmin = 0\n')
    status, error = run(capsys, tmp_path / "tables.rst", (CASES / "core_values.csv", limits))
    assert status != 0 and "broken.limits.toml:7" in error
