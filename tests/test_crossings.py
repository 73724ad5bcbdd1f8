import pytest

import crossings
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
BENCH = "buffer_settle"
CORNER = "ff_bcs_lo_hot"


def run_folder(tmp_path, case, status="0"):
    (tmp_path / f"{BENCH}.{CORNER}.log").write_text((CASES / case).read_text())
    (tmp_path / f"{BENCH}.{CORNER}.rc").write_text(status + "\n")
    return crossings.read_run(tmp_path, BENCH, CORNER)


def test_figures_and_rows_have_known_answers():
    run = crossings.parse_log((CASES / "crossings_settle.log").read_text(), BENCH, CORNER)
    assert run["failure"] is None
    assert run["figures"] == {"startup_uv": 12.5, "settle_uv": 32.5, "dip_v": 0.67, "idd_ua": -4.5}
    startup, settle, noise = run["rows"]
    assert (startup["name"], startup["status"], startup["value"], startup["unit"], startup["limit"]) == (
        "buffer_startup", "met", 12.5, "uV", "at most 100")
    assert (settle["status"], settle["value"]) == ("missed", 132.5)
    assert noise["status"] == "not measured" and noise["value"] is None


def test_missed_row_is_reported(tmp_path):
    assert crossings.verdict(run_folder(tmp_path, "crossings_settle.log")) == "missed a row"


def test_failed_exit_is_reported(tmp_path):
    run = crossings.parse_log("buffer_settle ff_bcs_lo_hot: startup_uv=1, settle_uv=2\n", BENCH, CORNER)
    run["exit"] = 1
    assert crossings.verdict(run) == "failed, exit status 1"


def test_failed_figure_and_failed_bench():
    run = crossings.parse_log("buffer_settle ff_bcs_lo_hot: startup_uv=failed, settle_uv=2\n", BENCH, CORNER)
    run["exit"] = 0
    assert run["figures"]["startup_uv"] is None
    assert crossings.verdict(run) == "failed"
    run = crossings.parse_log("buffer_settle ff_bcs_lo_hot: ngspice: Error: no such vector\n", BENCH, CORNER)
    run["exit"] = 1
    assert run["failure"] == "ngspice: Error: no such vector"
    assert crossings.verdict(run) == "failed"


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="settle_uv"):
        crossings.parse_log((CASES / "crossings_garbled.log").read_text(), BENCH, CORNER)
    assert crossings.verdict({"error": "unreadable"}) == "failed"


def test_log_of_another_corner_fails():
    with pytest.raises(ValueError):
        crossings.parse_log((CASES / "crossings_settle.log").read_text(), BENCH, "typ")


def test_missing_log_is_not_a_pass(tmp_path):
    run = crossings.read_run(tmp_path, BENCH, CORNER)
    assert crossings.verdict(run) == "not run"
    (tmp_path / f"{BENCH}.{CORNER}.log").write_text("")
    (tmp_path / f"{BENCH}.{CORNER}.rc").write_text("0\n")
    assert crossings.verdict(crossings.read_run(tmp_path, BENCH, CORNER)) == "failed"


def test_figures_that_signoff_only_counts_are_reported_not_read():
    line = "buffer_settle ff_bcs_lo_hot: startup_uv=1.5, settle_uv=2 and 4 more\n"
    run = crossings.parse_log(line, BENCH, CORNER)
    assert run["figures"] == {"startup_uv": 1.5, "settle_uv": 2.0}
    assert run["left"] == 4


def test_a_count_with_no_figure_before_it_is_unreadable():
    with pytest.raises(ValueError):
        crossings.parse_log("buffer_settle ff_bcs_lo_hot: startup_uv=1.5, and 4 more\n", BENCH, CORNER)
