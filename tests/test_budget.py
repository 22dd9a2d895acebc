import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kauri.budget import BudgetError, deck_minutes, in_decks, main, shell_cpu_minutes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# KNOWN ANSWER

def test_times_add_the_shell_and_its_children():
    assert shell_cpu_minutes((CASES / "budget_times.txt").read_text()) == pytest.approx(120.0)


def test_report_gives_the_deck_minutes():
    assert deck_minutes(CASES / "budget_report.json") == pytest.approx(0.3)


def test_whole_run_in_decks():
    assert in_decks(120.0, 0.3) == pytest.approx(400.0)
    assert in_decks(120.0, 0.9) == pytest.approx(133.3, abs=0.1)


def test_main_prints_the_total_beside_the_ceiling(capsys):
    assert main([str(CASES / "budget_times.txt"), str(CASES / "budget_report.json")]) == 0
    printed = capsys.readouterr().out
    assert "whole run: 120.0 CPU minutes" in printed
    assert "detector deck at tt: 0.300 CPU minutes" in printed
    assert "whole run: 400 detector decks (ceiling 450)" in printed


def test_bash_times_count_a_waited_child():
    busy = f"{sys.executable} -c 'import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass'"
    text = subprocess.run(["bash", "-c", f"{busy}; times"], capture_output=True, text=True, check=True).stdout
    assert 0.6 / 60 <= shell_cpu_minutes(text) < 1.2 / 60


def test_comma_decimal_mark():
    assert shell_cpu_minutes("0m0,000s 0m0,000s\n1m30,000s 0m30,000s\n") == pytest.approx(2.0)


# THE ROW SIGN-OFF AVERAGES

def test_deck_row_is_the_mean_of_the_typical_detector_decks():
    config = tomllib.loads((ROOT / "signoff" / "kauri.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "kauri.limits.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "detector_deck_minutes")
    offset = next(row for row in limits["spec"] if row["name"] == "detector_offset")
    assert row["figure"] == "bbpd.bbpd_cpu_minutes"
    assert row["corners"] == ["tt"] and row["statistic"] == "mean" and row["stretch"] is True
    assert row["samples"] == offset["samples"]


# MISSING OR GARBLED

def test_missing_report_fails(tmp_path):
    with pytest.raises(BudgetError, match="can't read"):
        deck_minutes(tmp_path / "report.json")


def test_report_without_the_figure_fails():
    with pytest.raises(BudgetError, match="no figure spec.detector_deck_minutes"):
        deck_minutes(CASES / "budget_report_no_deck.json")


def test_garbled_figure_fails():
    with pytest.raises(BudgetError, match="not a positive number"):
        deck_minutes(CASES / "budget_report_garbled.json")


def test_truncated_report_fails():
    with pytest.raises(BudgetError, match="not JSON"):
        deck_minutes(CASES / "budget_report_truncated.json")


@pytest.mark.parametrize("value", [0, -0.3, None, True, float("nan")])
def test_figure_that_is_no_deck_time_fails(tmp_path, value):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"spec.detector_deck_minutes": value}}))
    with pytest.raises(BudgetError):
        deck_minutes(report)


@pytest.mark.parametrize("text", ["", "0m1.000s 0m1.000s\n", "0m1.000s 0m1.000s\n1.5s 0m0.000s\n"])
def test_garbled_times_fail(text):
    with pytest.raises(BudgetError):
        shell_cpu_minutes(text)


def test_cli_fails_loudly_without_its_inputs(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kauri.budget", str(CASES / "budget_times_garbled.txt"),
                             str(CASES / "budget_report.json")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "two lines of two times" in result.stderr and not result.stdout
    result = subprocess.run([sys.executable, "-m", "kauri.budget", str(CASES / "budget_times.txt"),
                             str(tmp_path / "report.json")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "can't read sign-off's report" in result.stderr and not result.stdout
