"""trim_sar in Icarus, its strobes answered step by step, against ideal plants and planted logic faults."""

import shutil
import subprocess
from pathlib import Path

import pytest

from measure import MeasureError

from benches import tester
from tests.test_logic_benches import edit_logic, project_copy

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "sar_above_inverted.patch"

# Output of a trim to code 13, as the Icarus bench prints it
KNOWN_OUTPUT = """\
level 0 00000 0
level 40000 10000 0
step 0 code 16
level 120000 01000 0
step 1 code 8
level 200000 01100 0
step 2 code 12
level 280000 01110 0
step 3 code 14
level 360000 01101 0
step 4 code 13
level 440000 01101 1
end 490000
benches/logic/trim_steps.sv:62: $finish called at 490000 (1ps)
"""


def plant(kcode, asked=None):
    """Above target for every code up to kcode, as a gain that falls with the code."""
    def above_target(step, code):
        if asked is not None:
            asked.append((step, code))
        return code <= kcode
    return above_target


@pytest.mark.parametrize("kcode", [0, 31, 16, 15, 21, 6])
def test_search_latches_the_plant_code(tmp_path, kcode):
    asked = []
    assert tester.stepped_trim(tmp_path, plant(kcode, asked), ROOT) == kcode
    assert [step for step, _ in asked] == [0, 1, 2, 3, 4]
    assert asked[0] == (0, 16)


def test_codes_under_test_follow_the_answers(tmp_path):
    asked = []
    assert tester.stepped_trim(tmp_path, plant(13, asked), ROOT) == 13
    assert [code for _, code in asked] == [16, 8, 12, 14, 13]


def test_the_logic_is_compiled_from_its_source(tmp_path):
    # The planted inversion clears every bit that the plant keeps, so the search ends at 0.
    root = project_copy(tmp_path / "project", FAULT)
    assert tester.stepped_trim(tmp_path / "run", plant(21), root) == 0


def test_done_that_never_rises_fails(tmp_path):
    root = project_copy(tmp_path / "project")
    edit_logic(root, "done     <= test_bit[0];", "done     <= 1'b0;")
    with pytest.raises(MeasureError, match="done never rose"):
        tester.stepped_trim(tmp_path / "run", plant(13), root)


def test_code_that_moves_after_done_fails(tmp_path):
    root = project_copy(tmp_path / "project")
    edit_logic(root, "end else if (strobe && test_bit != '0) begin",
               "end else if (done) begin\n      trim <= trim + 1'b1;\n    end else if (strobe && test_bit != '0) begin")
    with pytest.raises(MeasureError, match="differs from the latched code"):
        tester.stepped_trim(tmp_path / "run", plant(13), root)


def test_answer_that_is_not_true_or_false_fails(tmp_path):
    with pytest.raises(MeasureError, match="not True or False"):
        tester.stepped_trim(tmp_path, lambda step, code: 1, ROOT)


def test_missing_source_fails(tmp_path):
    root = project_copy(tmp_path / "project")
    (root / "rtl" / "trim_sar.sv").unlink()
    with pytest.raises(MeasureError, match="missing"):
        tester.stepped_trim(tmp_path / "run", plant(13), root)


def test_known_output_gives_its_code():
    assert tester.logic_code(KNOWN_OUTPUT) == 13


@pytest.mark.parametrize("old, new", [
    ("level 0 00000 0\n", ""),
    ("level 0 00000 0\n", "level 0 xxxxx x\n"),
    ("level 200000 01100 0\n", "level 200000 01z00 0\n"),
    ("step 2 code 12\n", "step 2 code x\n"),
    ("step 3 code 14\n", ""),
    ("end 490000\n", ""),
    ("end 490000\n", "end 450000\n"),
    ("end 490000\n", "end 490000\nend 490000\n"),
    ("benches/logic/trim_steps.sv:62: $finish called at 490000 (1ps)\n", ""),
    ("end 490000\n", "end 490000\nFATAL: trim_steps: no answer of 0 or 1 at step 4\n"),
    ("level 440000 01101 1\n", "level 440000 01101 1\nlevel 480000 01110 1\n"),
    ("level 440000 01101 1\n", "level 280000 01101 1\n"),
    ("level 440000 01101 1\n", "level 440000 01101 1\nlevel 448000 01101 0\n"),
])
def test_missing_garbled_or_failed_output_fails(old, new):
    assert KNOWN_OUTPUT.count(old) == 1
    with pytest.raises(MeasureError):
        tester.logic_code(KNOWN_OUTPUT.replace(old, new))
