"""self_test through ngspice d_cosim against the ideal comparators of the smoke deck."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "tests" / "cases" / "selftest_cosim_smoke.sp"
VVP = Path("build/cosim/selftest_cosim.vvp")
RUN_LIMIT_SECONDS = 30

# Start is taken at 50 ns. The coupling closes 9 clocks later and done rises after 12, each
# behind the bridges' 0.2 ns.
COUPLE_NS = 230.2
DONE_NS = 290.2

BAD_LOG_LINE = re.compile(r"error|mismatched|unable to open|failed", re.IGNORECASE)
NAMES = ("zero_i", "zero_q", "fail", "selftest", "done_ns", "couple_ns")


class CosimRunError(Exception):
    pass


@pytest.fixture(scope="module")
def vvp():
    if shutil.which("make") is None:
        pytest.fail("make not found")
    build = subprocess.run(["make", "-f", "make/cosim.mk", str(VVP)], cwd=REPO, capture_output=True, text=True,
                           timeout=RUN_LIMIT_SECONDS)
    if build.returncode != 0:
        pytest.fail(f"cosim build failed\n{build.stdout}\n{build.stderr}")
    return REPO / VVP


def parse_result(log):
    bad = [line for line in log.splitlines() if BAD_LOG_LINE.search(line)]
    if bad:
        raise CosimRunError("ngspice reported " + "; ".join(bad))
    result = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise CosimRunError(f"expected one {name} line\n{log}")
        try:
            result[name] = float(found[0])
        except ValueError as error:
            raise CosimRunError(f"garbled {name} = {found[0]}") from error
    for name in ("zero_i", "zero_q"):
        if result[name] != int(result[name]) or not 0 <= result[name] <= 63:
            raise CosimRunError(f"garbled {name} = {result[name]}")
    for name in ("fail", "selftest"):
        if result[name] not in (0.0, 1.0):
            raise CosimRunError(f"garbled {name} = {result[name]}")
    return result


def deck(**values):
    text = DECK.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.MULTILINE)
        assert count == 1, f"parameter {name} not found in the smoke deck"
    return text


def run_deck(folder, deck_text, vvp_file):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found")
    if not Path(vvp_file).is_file():
        raise CosimRunError(f"no .vvp at {vvp_file}")
    (folder / VVP).parent.mkdir(parents=True)
    shutil.copy(vvp_file, folder / VVP)

    path = folder / "selftest_cosim_smoke.sp"
    path.write_text(deck_text)
    run = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True,
                         timeout=RUN_LIMIT_SECONDS)
    log = run.stdout + run.stderr
    if run.returncode != 0:
        raise CosimRunError(f"ngspice exit code {run.returncode}\n{log}")
    return parse_result(log)


# Zeros of 62 and 1 put the decision codes against 63 and 0
@pytest.mark.parametrize("zero_i, zero_q", [(21, 44), (44, 21), (62, 1), (1, 62)])
def test_zeros_land_in_their_own_channels(tmp_path, vvp, zero_i, zero_q):
    result = run_deck(tmp_path, deck(zi=zero_i, zq=zero_q), vvp)
    assert (result["zero_i"], result["zero_q"], result["fail"], result["selftest"]) == (zero_i, zero_q, 0, 0)
    assert result["couple_ns"] == pytest.approx(COUPLE_NS, abs=0.1)
    assert result["done_ns"] == pytest.approx(DONE_NS, abs=0.1)


@pytest.mark.parametrize("leak_i, leak_q, fails", [(9, 0, 1), (0, -9, 1), (-9, 0, 1), (6, -6, 0)])
def test_decisions(tmp_path, vvp, leak_i, leak_q, fails):
    result = run_deck(tmp_path, deck(leak_i=leak_i, leak_q=leak_q), vvp)
    assert result["fail"] == fails
    assert (result["zero_i"], result["zero_q"]) == (21, 44)


def test_missing_vvp_fails(tmp_path):
    with pytest.raises(CosimRunError, match="no .vvp"):
        run_deck(tmp_path, deck(), tmp_path / "absent.vvp")


@pytest.mark.parametrize("old, new", [
    ("fail = 0\n", ""),
    ("zero_i = 21\n", "zero_i = 21\nzero_i = 21\n"),
    ("zero_q = 44\n", "zero_q = 44.5\n"),
    ("fail = 0\n", "fail = 0.6\n"),
    ("done_ns = 310.195\n", "done_ns = \n"),
    ("selftest = 0\n", "selftest = 0\nError: unknown model\n"),
])
def test_garbled_log_fails(old, new):
    log = "zero_i = 21\nzero_q = 44\nfail = 0\nselftest = 0\ndone_ns = 310.195\ncouple_ns = 230.195\n"
    assert parse_result(log)["zero_q"] == 44
    assert log.count(old) == 1
    with pytest.raises(CosimRunError):
        parse_result(log.replace(old, new))
