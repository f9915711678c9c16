"""The self-test logic's Icarus bench against scripted comparators, and faults planted in the logic."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import selftest_bench
from benches.logic_bench import read_counts, run_counts

ROOT = Path(__file__).resolve().parents[1]


def logic_copy(folder, old, new):
    """The bench and the logic in a fresh folder, with one edit of the logic."""
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, folder / part)
    path = folder / "rtl" / "self_test.sv"
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in self_test.sv"
    path.write_text(text.replace(old, new))
    return folder


def run_edited(tmp_path, old, new):
    root = logic_copy(tmp_path / "project", old, new)
    return run_counts("selftest_bench", selftest_bench.SOURCES, selftest_bench.FIGURES, root=root,
                      folder=tmp_path / "run")


def test_command_passes_every_check(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "benches.selftest_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert read_counts(result.stdout, selftest_bench.FIGURES) == {"failures": 0, "checks": 1118,
                                                                  "sequence_clocks": 12}


@pytest.mark.parametrize("old, new", [
    # The I search keeps a bit on a flag of 0
    ("zero_i   <= (flag_i ? zero_i", "zero_i   <= (!flag_i ? zero_i"),
    # The high decision code wraps past 63
    ("return (int'(code) + TRIP > 63) ? 6'd63 : 6'(int'(code) + TRIP);", "return 6'(int'(code) + TRIP);"),
    # The low decision code wraps below 0
    ("return (int'(code) + 1 < TRIP) ? 6'd0 : 6'(int'(code) + 1 - TRIP);", "return 6'(int'(code) + 1 - TRIP);"),
    # Q is not judged at the low code
    ("fail     <= high_failed | !flag_i | !flag_q;", "fail     <= high_failed | !flag_i;"),
    # The search takes its flags at the wrong edge, one clock early in the lengthened copy
    ("count <= COUNT_WIDTH'(STEP_CYCLES - 1);\n          end", "count <= COUNT_WIDTH'(STEP_CYCLES - 2);\n          end"),
    # The coupling stays closed after done
    ("          couple   <= 1'b0;\n          zero_i   <= found_i;", "          zero_i   <= found_i;"),
], ids=["search_inverted", "high_wraps", "low_wraps", "q_low_ignored", "early_flag", "coupling_left_closed"])
def test_planted_logic_fault_fails(tmp_path, old, new):
    counts = run_edited(tmp_path, old, new)
    assert counts["failures"] > 0
    assert counts["checks"] == 1118


def test_synchronous_reset_fails_at_the_reset_checks(tmp_path):
    # Two copies at each of the three resets pulsed between clock edges
    counts = run_edited(tmp_path, "@(posedge clk or negedge rst_n)", "@(posedge clk)")
    assert counts["failures"] == 6


def test_compile_error_fails(tmp_path):
    root = logic_copy(tmp_path / "project", "endmodule", "")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "benches.selftest_bench"], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
