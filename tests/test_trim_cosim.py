"""trim_sar through ngspice d_cosim against the ideal plant of the smoke deck."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "tests" / "cases" / "cosim_smoke.sp"
VVP = Path("build/cosim/trim_cosim.vvp")
RUN_LIMIT_SECONDS = 30

KCODE_LINE = re.compile(r"^\.param kcode=\d+$", re.MULTILINE)
STROBE_DRIVER_LINE = re.compile(r"^astrobe .*\n", re.MULTILINE)
BAD_LOG_LINE = re.compile(r"error|mismatched|unable to open", re.IGNORECASE)


class CosimRunError(Exception):
    pass


@pytest.fixture(scope="module")
def vvp():
    if shutil.which("make") is None:
        pytest.fail("make not found")
    build = subprocess.run(
        ["make", "-f", "make/cosim.mk", str(VVP)],
        cwd=REPO, capture_output=True, text=True, timeout=RUN_LIMIT_SECONDS,
    )
    if build.returncode != 0:
        pytest.fail(f"cosim build failed\n{build.stdout}\n{build.stderr}")
    return REPO / VVP


def parse_result(log):
    bad = [line for line in log.splitlines() if BAD_LOG_LINE.search(line)]
    if bad:
        raise CosimRunError("ngspice reported " + "; ".join(bad))

    codes = re.findall(r"^code = (\S+)$", log, re.MULTILINE)
    dones = re.findall(r"^done = (\S+)$", log, re.MULTILINE)
    if len(codes) != 1 or len(dones) != 1:
        raise CosimRunError(f"expected one code and one done line\n{log}")

    code = float(codes[0])
    done = float(dones[0])
    if code != int(code) or not 0 <= code <= 31 or done not in (0.0, 1.0):
        raise CosimRunError(f"garbled result code={codes[0]} done={dones[0]}")
    return int(code), int(done)


def run_deck(folder, deck_text, vvp_file):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found")

    # ngspice without the .vvp may hang or report all outputs low, so refuse to start.
    # The deck names the file relative to its run folder.
    if not Path(vvp_file).is_file():
        raise CosimRunError(f"no .vvp at {vvp_file}")
    (folder / VVP).parent.mkdir(parents=True)
    shutil.copy(vvp_file, folder / VVP)

    deck = folder / "cosim_smoke.sp"
    deck.write_text(deck_text)
    run = subprocess.run(
        [ngspice, "-b", deck.name],
        cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_SECONDS,
    )
    log = run.stdout + run.stderr
    if run.returncode != 0:
        raise CosimRunError(f"ngspice exit code {run.returncode}\n{log}")
    return parse_result(log)


def deck_with_kcode(kcode):
    text, count = KCODE_LINE.subn(f".param kcode={kcode}", DECK.read_text())
    assert count == 1, "kcode parameter line not found in the smoke deck"
    return text


@pytest.mark.parametrize("kcode", [0, 31, 16, 15, 21, 6])
def test_search_finds_kcode(tmp_path, vvp, kcode):
    assert run_deck(tmp_path, deck_with_kcode(kcode), vvp) == (kcode, 1)


def test_missing_strobe_never_reports_done(tmp_path, vvp):
    text, count = STROBE_DRIVER_LINE.subn("", deck_with_kcode(21))
    assert count == 1, "strobe driver not found in the smoke deck"

    # Start alone loads the MSB
    assert run_deck(tmp_path, text, vvp) == (16, 0)


def test_missing_vvp_fails(tmp_path):
    with pytest.raises(CosimRunError, match="no .vvp"):
        run_deck(tmp_path, deck_with_kcode(21), tmp_path / "absent.vvp")


@pytest.mark.parametrize("log", [
    "code = 21\n",
    "done = 1\n",
    "code = 21\ncode = 21\ndone = 1\n",
    "code = 20.5\ndone = 1\n",
    "code = 21\ndone = 0.6\n",
    "code = 21\ndone = 1\nError: unknown model\n",
    "Instance: atrim   Message: Warning: mismatched XSPICE/co-simulator"
    " input counts: 5/0.\ncode = 0\ndone = 0\n",
])
def test_garbled_log_fails(log):
    with pytest.raises(CosimRunError):
        parse_result(log)
