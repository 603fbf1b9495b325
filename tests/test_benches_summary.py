# ----------------------------------------------------------------------------
# test_benches_summary.py  reading and printing signoff's table
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches.summary import (SummaryError, config_rows, finished_runs, format_table, name_rows,
                             read_table, split_cells, verdict)

CASES = Path(__file__).parent / "cases" / "summary"

SPARAMS_ROWS = [
    {"name": "gain", "figure": "sparams.gain_min_db", "about": "least |S21| from 59 to 62 GHz"},
    {"name": "input_match", "figure": "sparams.s11_max_db",
     "about": "greatest |S11| from 59 to 62 GHz"},
    {"name": "stability_k", "figure": "sparams.k_min", "about": "least Rollett K from 1 to 120 GHz"},
    {"name": "stability_delta", "figure": "sparams.delta_max",
     "about": "greatest |Delta| from 1 to 120 GHz"},
    {"name": "collector_harmonic_load", "figure": "sparams.zoc_ratio",
     "about": "output collector impedance magnitude at 121 GHz over that at 60.5 GHz, "
              "stage biased, RF ports in 50 ohm"},
]
MACRO_ABOUT = "whole macro with test logic acting, 60.5 GHz gain at the lowest drive step"


# ----------------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------------

def test_split_keeps_escaped_bars():
    assert split_cells(r"| least \|S21\| | at least 10 |") == ["least |S21|", "at least 10"]


def test_reads_rows_and_statuses():
    table = read_table(CASES / "table_sparams.md")

    assert len(table) == 5
    assert table[0]["Row"] == "least |S21| from 59 to 62 GHz"
    assert table[0]["Worst"] == "5" and table[0]["Unit"] == "dB"
    assert [verdict(row["Status"]) for row in table] == ["missed", "met", "met", None, "met"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(SummaryError):
        read_table(tmp_path / "table.md")


def test_short_row_fails():
    with pytest.raises(SummaryError):
        read_table(CASES / "table_short_row.md")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:2],                                    # header alone
    lambda lines: [lines[0].replace("Worst", "Value")] + lines[1:],
    lambda lines: [lines[0], lines[2]] + lines[3:],             # no rule
    lambda lines: lines[:3] + ["gain missed"] + lines[4:],      # not a table line
])
def test_garbled_table_fails(tmp_path, edit):
    lines = (CASES / "table_sparams.md").read_text().splitlines()
    path = tmp_path / "table.md"
    path.write_text("\n".join(edit(lines)) + "\n")

    with pytest.raises(SummaryError):
        read_table(path)


# ----------------------------------------------------------------------------
# Row names
# ----------------------------------------------------------------------------

def test_names_follow_descriptions():
    table = read_table(CASES / "table_sparams.md")

    assert name_rows(table, SPARAMS_ROWS[::-1], "sparams") == [row["name"] for row in SPARAMS_ROWS]


def test_shared_description_taken_in_order():
    rows = [{"name": "function_typical", "figure": "macro.gain_db", "about": MACRO_ABOUT},
            {"name": "function", "figure": "macro.gain_db", "about": MACRO_ABOUT}]
    table = read_table(CASES / "table_macro.md")

    assert name_rows(table, rows, "macro") == ["function_typical", "function"]


def test_row_of_another_bench_fails():
    table = read_table(CASES / "table_sparams.md")
    rows = [dict(row, figure="compression.x") if row["name"] == "gain" else row
            for row in SPARAMS_ROWS]

    with pytest.raises(SummaryError):
        name_rows(table, rows, "sparams")


def test_project_configuration_names_every_row():
    rows = config_rows("signoff/caepa60.toml")
    names = [row["name"] for row in rows]

    assert "function_typical" in names and "startup_gate_stress" in names
    assert all(row.get("about") for row in rows)


# ----------------------------------------------------------------------------
# Printed table and progress
# ----------------------------------------------------------------------------

def test_selection_still_prints_rows_not_met():
    table = read_table(CASES / "table_sparams.md")
    names = [row["name"] for row in SPARAMS_ROWS]
    text = format_table(table, names, shown={"input_match"})

    lines = text.splitlines()
    assert lines[0].split() == ["Row", "Value", "Limit", "Status"]
    assert [line.split()[0] for line in lines[1:]] == ["gain", "input_match", "stability_delta"]
    assert "5 dB" in lines[1] and "at least 10 dB" in lines[1] and "missed" in lines[1]
    assert "not measured" in lines[3]


def test_finished_runs_from_log(tmp_path):
    log = tmp_path / "macro_tt.log"
    log.write_text("macro tt: gain_db=17.3, m_s=0.026\n"
                   "compression tt: p1db_dbm=6.3\n"
                   "macro slow_hot: ngspice: Error: no such vector; see run.log\n"
                   "row function, met on the schematic: 17.3 dB (at least 10) at tt\n")

    assert finished_runs(log, "macro") == ["tt", "slow_hot"]
    assert finished_runs(tmp_path / "none.log", "macro") == []
