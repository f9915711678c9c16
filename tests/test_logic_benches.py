"""The trim logic's Icarus benches: their output parser, short real runs and the planted logic fault."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError

from benches import logic_bench, logic_reset
from benches.logic_bench import read_counts, run_counts

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "sar_above_inverted.patch"

KNOWN_OUTPUT = """\
FAIL code 0, after strobe 1: expected trim 01000 and done 0, saw trim 11000 and done 0
FAIL code 0, after the fifth strobe: expected trim 00000 and done 1, saw trim 11111 and done 1
failures = 2
checks = 31
benches/logic/logic_bench.sv:190: $finish called at 10807001000 (1fs)
"""


def project_copy(folder, patch=None):
    """The logic's sources in a fresh folder, with a patch applied there if given."""
    for part in ("rtl", "model", "benches/model", "benches/logic"):
        shutil.copytree(ROOT / part, folder / part)
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return folder


def edit_logic(folder, old, new):
    path = folder / "rtl" / "trim_sar.sv"
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in trim_sar.sv"
    path.write_text(text.replace(old, new))


def test_known_output_parses():
    assert read_counts(KNOWN_OUTPUT, logic_bench.FIGURES) == {"failures": 2, "checks": 31}


@pytest.mark.parametrize("old, new", [
    ("checks = 31\n", ""),
    ("failures = 2\n", "failures = 2\nfailures = 0\n"),
    ("checks = 31\n", "checks = 3l\n"),
    ("checks = 31\n", "checks = 31.5\n"),
    ("failures = 2\n", "failures = -2\n"),
    ("failures = 2\n", "failures = nan\n"),
])
def test_missing_repeated_or_garbled_figure_fails(old, new):
    assert KNOWN_OUTPUT.count(old) == 1
    with pytest.raises(MeasureError):
        read_counts(KNOWN_OUTPUT.replace(old, new), logic_bench.FIGURES)


def test_reset_command_finds_no_unknown_output(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "benches.logic_reset"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert read_counts(result.stdout, logic_reset.FIGURES) == {"unknown_outputs": 0}


def test_reset_counts_done_left_out_of_reset(tmp_path):
    root = project_copy(tmp_path / "project")
    edit_logic(root, "      test_bit <= '0;\n      done     <= 1'b0;\n", "      test_bit <= '0;\n")
    counts = run_counts("logic_reset", logic_reset.SOURCES, logic_reset.FIGURES, root=root, folder=tmp_path / "run")

    # done is unknown at every sample of both cases, and the code never is
    log = (tmp_path / "run" / "logic_reset.log").read_text()
    samples = int(log.split("samples taken: ")[1].split()[0])
    assert samples > 0
    assert counts["unknown_outputs"] == samples


def test_reset_counts_a_synchronous_reset(tmp_path):
    root = project_copy(tmp_path / "project")
    edit_logic(root, "@(posedge clk or negedge rst_n)", "@(posedge clk)")
    counts = run_counts("logic_reset", logic_reset.SOURCES, logic_reset.FIGURES, root=root, folder=tmp_path / "run")

    # Six bits at the two samples with the clock stuck unknown in reset, in each of two cases
    assert counts["unknown_outputs"] == 24


def test_reset_command_fails_on_a_compile_error(tmp_path):
    root = project_copy(tmp_path / "project")
    edit_logic(root, "endmodule", "")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "benches.logic_reset"], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


def test_bench_lands_the_first_two_codes(tmp_path):
    counts = run_counts("logic_bench", logic_bench.SOURCES, logic_bench.FIGURES, root=ROOT, folder=tmp_path,
                        plusargs=["+code_count=2"])
    assert counts == {"failures": 0, "checks": 2}


def test_bench_fatal_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_counts("logic_bench", logic_bench.SOURCES, logic_bench.FIGURES, root=ROOT, folder=tmp_path,
                   plusargs=["+code_count=33"])


def test_logic_fault_makes_failures(tmp_path):
    root = project_copy(tmp_path / "project", patch=FAULT)
    counts = run_counts("logic_bench", logic_bench.SOURCES, logic_bench.FIGURES, root=root, folder=tmp_path / "run",
                        plusargs=["+code_count=2"])
    assert counts["failures"] > 0
    assert counts["checks"] == 0
