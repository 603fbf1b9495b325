# ----------------------------------------------------------------------------
# test_benches_summary.py  reading and printing signoff's table
# ----------------------------------------------------------------------------
import subprocess
import sys
import time
from pathlib import Path

import pytest

from benches.summary import (SummaryError, config_rows, format_table, live_commands, name_rows,
                             read_table, run_states, split_cells, verdict)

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
    rows = config_rows(Path("signoff/caepa60.toml"))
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


def test_run_states_from_folders_and_processes(tmp_path):
    for name, files in (("tt", ["run.sp", "run.log"]), ("slow_hot", ["run.sp", "run.log"]),
                        ("fast_cold", ["run.sp"]), ("notes", [])):
        (tmp_path / name).mkdir()
        for file in files:
            (tmp_path / name / file).write_text("")
    deck = str((tmp_path / "slow_hot" / "run.sp").resolve())

    assert run_states(tmp_path, 0, [f"ngspice -b {deck}"]) == (["tt"], ["slow_hot"])
    assert run_states(tmp_path, 0, []) == (["slow_hot", "tt"], [])
    assert run_states(tmp_path, time.time() + 60, []) == ([], [])
    assert run_states(tmp_path / "none", 0, []) == ([], [])


def test_live_commands_see_a_child(tmp_path):
    marker = str(tmp_path / "marker" / "run.sp")
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)", marker])
    try:
        assert any(marker in command for command in live_commands())
    finally:
        child.kill()
        child.wait()
