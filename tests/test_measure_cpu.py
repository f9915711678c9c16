"""CPU summary of the sign-off runs, on a small result folder with known sums."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.cpu import command_cpu, deck_cpu, results_cpu, shell_times_cpu, summary

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cpu"
RESULTS = CASES / "downmixer"


@pytest.fixture
def results(tmp_path):
    """A copy of the result folder that a test may damage."""
    return Path(shutil.copytree(RESULTS, tmp_path / "downmixer"))


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {path}"
    path.write_text(text.replace(old, new))


def test_known_sums():
    rows = {(part, bench): (runs, cpu) for part, bench, runs, cpu in results_cpu(RESULTS)}
    assert rows.keys() == {("spec", "system"), ("spec", "trimmed"), ("spec", "s11"),
                           ("fault buffer_sink_feed_width", "model"), ("fault sar_above_inverted", "logic_bench")}
    assert rows[("spec", "system")] == (2, pytest.approx(391.5))
    assert rows[("spec", "trimmed")] == (1, pytest.approx(8.0))
    assert rows[("spec", "s11")] == (1, pytest.approx(2.345))
    assert rows[("fault buffer_sink_feed_width", "model")] == (1, pytest.approx(3.4))
    assert rows[("fault sar_above_inverted", "logic_bench")] == (1, pytest.approx(1.5))


def test_summary_prints_each_bench_and_the_totals():
    text = summary([RESULTS], (CASES / "times.txt").read_text())
    assert "| downmixer | spec | system | 2 | 391.5 |" in text
    assert "| downmixer | fault buffer_sink_feed_width | model | 1 | 3.4 |" in text
    assert "Benches in all: 407 CPU s (6.8 min)" in text
    assert "Whole CI run: 3726 CPU s (62.1 min), 3663 s user and 63 s system" in text


def test_times_reads_the_shell_and_its_children():
    user, system = shell_times_cpu("0m1.500s 0m0.250s\n2m0.000s 0m30.000s\n")
    assert user == pytest.approx(121.5)
    assert system == pytest.approx(30.25)


@pytest.mark.parametrize("text", ["", "0m1.500s 0m0.250s\n", "0m1.500s 0m0.250s\n2m0.000s 0m3o.000s\n",
                                  "0m1.500s 0m0.250s\n2m0.000s\n"])
def test_garbled_times_fail(text):
    with pytest.raises(MeasureError):
        shell_times_cpu(text)


def test_a_log_missing_its_cpu_line_fails(results):
    edit(results / "spec" / "system" / "slow" / "command.log", "run system: -20.0 C, VDD 2.250 V, CPU time 201.0 s\n",
         "")
    with pytest.raises(MeasureError, match="no CPU line"):
        results_cpu(results)


def test_a_deck_missing_its_rusage_line_fails(results):
    edit(results / "spec" / "s11" / "tt" / "run.log", "Total elapsed time (seconds) = 2.345 \n", "")
    with pytest.raises(MeasureError, match="found 0"):
        results_cpu(results)


def test_a_fault_rerun_missing_its_cpu_line_fails(results):
    edit(results / "faults" / "sar_above_inverted" / "run" / "spec" / "logic_bench" / "tt" / "command.log",
         "icarus logic_bench: CPU time 1.5 s\n", "")
    with pytest.raises(MeasureError, match="no CPU line"):
        results_cpu(results)


def test_a_run_without_its_log_fails(results):
    (results / "spec" / "trimmed" / "tt" / "command.log").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        results_cpu(results)


@pytest.mark.parametrize("line", ["run system: CPU time 2o1.0 s", "run system: CPU time s",
                                  "run system: CPU time 201.0", "run system: CPU time nan s",
                                  "run system: CPU time 201.0 s, again"])
def test_garbled_cpu_line_fails(line):
    with pytest.raises(MeasureError):
        command_cpu(f"{line}\ngain_db = 8.0\n", "command.log")


@pytest.mark.parametrize("text", ["Total elapsed time (seconds) = n/a \n", "Total CPU time (seconds) = \n",
                                  "Total elapsed time (seconds) = 1.0 \nTotal elapsed time (seconds) = 2.0 \n"])
def test_garbled_or_repeated_rusage_line_fails(text):
    with pytest.raises(MeasureError):
        deck_cpu(text, "run.log")


def test_a_folder_that_is_no_signoff_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="neither"):
        results_cpu(tmp_path)


def test_command_fails_on_a_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.cpu", str(tmp_path / "absent")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "neither" in result.stderr
