# ----------------------------------------------------------------------------
# test_benches_crossings.py  record of the crossed-corner runs
# ----------------------------------------------------------------------------
import pytest

from benches.crossings_record import HEADER, RecordError, main, read_record, write_record

SPARAMS = ["## sparams at commit 148833f, exit status 0",
           "sparams tt_low: gain_min_db=16.746",
           "row gain, met on the schematic: 14.7579 dB (at least 10) at ff_passives_slow"]
DETECTOR = ["## detector at commit 148833f, exit status 0",
            "detector tt_low: supply_ua=215.62"]


def record(tmp_path, sections=(SPARAMS, DETECTOR)):
    path = tmp_path / "crossings.txt"
    path.write_text("\n".join([HEADER] + [line for lines in sections for line in lines]) + "\n")
    return path


def run(folder, bench, text, status):
    folder.mkdir(exist_ok=True)
    (folder / "commit").write_text("abc1234\n")
    (folder / f"{bench}.txt").write_text(text)
    (folder / f"{bench}.status").write_text(f"{status}\n")


def test_new_bench_is_added_beside_the_old_sections(tmp_path):
    path = record(tmp_path)
    run(tmp_path / "runs", "startup", "startup tt_low: bias_ratio=1.1\n", 0)

    assert write_record(path, ["startup"], tmp_path / "runs", "abc1234") == []
    sections = read_record(path)
    assert list(sections) == ["sparams", "detector", "startup"]
    assert sections["sparams"] == SPARAMS
    assert sections["startup"] == ["## startup at commit abc1234, exit status 0",
                                   "startup tt_low: bias_ratio=1.1"]


def test_bench_run_again_replaces_its_section(tmp_path):
    path = record(tmp_path)
    run(tmp_path / "runs", "sparams", "sparams tt_low: gain_min_db=16.8\n", 0)

    write_record(path, ["sparams"], tmp_path / "runs", "abc1234")
    sections = read_record(path)
    assert list(sections) == ["sparams", "detector"]
    assert sections["sparams"][1:] == ["sparams tt_low: gain_min_db=16.8"]
    assert sections["detector"] == DETECTOR


def test_failed_run_is_written_then_fails(tmp_path):
    path = record(tmp_path)
    runs = tmp_path / "runs"
    run(runs, "startup", "startup tt_low: bias_ratio=1.1\n", 0)
    run(runs, "comparator", "comparator ss_cold_high: ngspice stopped\n", 1)

    assert main([str(path), str(runs), "startup", "comparator"]) == 1
    sections = read_record(path)
    assert sections["comparator"][0] == "## comparator at commit abc1234, exit status 1"
    assert sections["comparator"][1:] == ["comparator ss_cold_high: ngspice stopped"]
    assert "startup" in sections


@pytest.mark.parametrize("missing", ["txt", "status"])
def test_run_without_output_or_status_fails(tmp_path, missing):
    path = record(tmp_path)
    run(tmp_path / "runs", "startup", "startup tt_low: bias_ratio=1.1\n", 0)
    (tmp_path / "runs" / f"startup.{missing}").unlink()

    with pytest.raises(RecordError):
        write_record(path, ["startup"], tmp_path / "runs", "abc1234")
    assert main([str(path), str(tmp_path / "runs"), "startup"]) == 1


def test_runs_without_commit_fail(tmp_path):
    path = record(tmp_path)
    run(tmp_path / "runs", "startup", "startup tt_low: bias_ratio=1.1\n", 0)
    (tmp_path / "runs" / "commit").unlink()

    assert main([str(path), str(tmp_path / "runs"), "startup"]) == 1
    assert "startup" not in read_record(path)


def test_stamp_names_a_commit(tmp_path):
    assert main(["--stamp", str(tmp_path)]) == 0
    assert (tmp_path / "commit").read_text().split()[0].isalnum()


def test_unreadable_status_fails(tmp_path):
    path = record(tmp_path)
    run(tmp_path / "runs", "startup", "", "killed")

    with pytest.raises(RecordError):
        write_record(path, ["startup"], tmp_path / "runs", "abc1234")


@pytest.mark.parametrize("text", [
    "# make crossings: an older header\n## sparams at commit 1\n",
    HEADER + "\nsparams tt_low: gain_min_db=16.746\n",
    HEADER + "\n## sparams at commit 1\n## sparams at commit 2\n",
])
def test_damaged_record_fails(tmp_path, text):
    path = tmp_path / "crossings.txt"
    path.write_text(text)

    with pytest.raises(RecordError):
        read_record(path)
