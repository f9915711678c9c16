"""Rows, log parsing, judging and the document of the crossings generator."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from crossings.table import (
    BENCHES, FIRST_LINE, Job, Outcome, Row, collect, command, judge, limit_text, plan, read_figures, read_rows,
    read_toml, render, repeats, same_netlists,
)
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
SIGNOFF_FAILURE = (
    "headroom cold temp=85.0 vdd=2.75: the command of bench headroom exited with 1: bench failed: run code0_lo6.0 "
    "failed (exit 1): timestep too small; see build/crossings/cold/headroom/spec/headroom/cold/command.log\n"
    "Not a sign-off. Schematic of mixer_core; runs in build/crossings/cold/headroom/spec\n"
)

GAIN = Row("gain", "trimmed", "gain_6p5_db", 7.0, 9.0, "dB")
VCE = Row("vce", "headroom", "vce_max_v", None, 1.5, "V", (("temp", (-20, 85)), ("vdd", (2.75,))))
S11 = Row("s11", "s11", "s11_max_db", None, -7.0, "dB")
ISOLATION = Row("isolation", "isolation", "lo_rf_db", 35.0, None, "dB")
HEADROOM_JOB = Job("headroom", "cold", VCE.at, Path("out/cold/headroom"))


def job_folder(tmp_path, bench, runs, netlists="netlists"):
    """A signoff sim out folder holding copies of the named case runs and netlists."""
    for run in runs:
        shutil.copytree(CASES / run, tmp_path / "spec" / bench / run)
    if netlists:
        shutil.copytree(CASES / netlists, tmp_path / "netlists")
    return tmp_path


def test_rows_of_the_case_limits():
    rows, skipped = read_rows(read_toml(CASES / "limits.toml"), ("trimmed", "headroom", "isolation"))

    assert [row.name for row in rows] == ["gain", "vce", "isolation"]
    assert rows[0] == Row("gain", "trimmed", "gain_6p5_db", 7.0, 9.0, "dB", ())
    assert rows[1].at == (("temp", (-20, 85)), ("vdd", (2.75,)))
    assert (rows[1].low, rows[1].high) == (None, 1.5)
    assert (rows[2].low, rows[2].high) == (35.0, None)
    assert [name for name, _ in skipped] == ["isolation_mismatch", "trim_code"]
    assert "5 mismatch samples" in skipped[0][1]
    assert "slow, fast only" in skipped[1][1]


def test_rows_fail_for_a_bench_with_no_row():
    with pytest.raises(MeasureError, match="stability"):
        read_rows(read_toml(CASES / "limits.toml"), ("trimmed", "stability"))


def test_locked_limits_give_rows_for_every_bench():
    rows, _ = read_rows(read_toml(ROOT / "signoff" / "downmixer.limits.toml"))
    assert {row.bench for row in rows} == set(BENCHES)
    assert all(row.low is not None or row.high is not None for row in rows)


def test_own_rows_of_the_configuration_join_the_specifications():
    own = {"spec": [{"name": "hot", "figure": "headroom.vbc_max_v", "max": 0.3, "unit": "V",
                     "at": {"vdd": 2.25, "temp": 85}}]}
    rows, _ = read_rows(read_toml(CASES / "limits.toml"), ("trimmed", "headroom", "isolation"), own)

    assert [(row.name, row.own) for row in rows] == [("gain", False), ("vce", False), ("isolation", False),
                                                      ("hot", True)]
    assert rows[3].at == (("temp", (85,)), ("vdd", (2.25,)))
    assert limit_text(rows[3]) == "at most 0.3 V (own)"


def test_own_rows_alone_can_cover_a_bench():
    own = {"spec": [{"name": "hot", "figure": "headroom.vbc_max_v", "max": 0.3}]}
    rows, _ = read_rows({}, ("headroom",), own)
    assert [row.name for row in rows] == ["hot"]


def test_a_row_named_twice_fails():
    own = {"spec": [{"name": "vce", "figure": "headroom.vce_max_v", "max": 1.45}]}
    with pytest.raises(MeasureError, match="named twice: vce"):
        read_rows(read_toml(CASES / "limits.toml"), ("trimmed", "headroom", "isolation"), own)


def test_crossings_judge_the_own_rows_of_their_benches():
    config = read_toml(ROOT / "crossings" / "crossings.toml")
    rows, _ = read_rows(read_toml(ROOT / "signoff" / "downmixer.limits.toml"),
                        own=read_toml(ROOT / "signoff" / "downmixer.toml"))
    assert [row.name for row in rows if row.own] == ["flat_dense", "active_hot"]
    hot = [row for row in rows if row.name == "active_hot"]
    assert hot == [Row("active_hot", "headroom", "vbc_max_v", None, 0.3, "V", (("temp", (85,)), ("vdd", (2.25,))), True)]
    jobs = plan(rows, [corner["name"] for corner in config["corner"]], Path("out"))
    assert ("headroom", "passives_bcs_cap_hot_low_supply", hot[0].at) in [(job.bench, job.corner, job.at) for job in jobs]


def test_unreadable_limits_fail(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_toml(tmp_path / "limits.toml")
    with pytest.raises(MeasureError, match="cannot read"):
        read_toml(tmp_path / "absent.toml")


def test_plan_runs_each_set_of_conditions_once_per_corner():
    jobs = plan([GAIN, VCE, ISOLATION], ["cold", "hot"], Path("out"))
    assert [(job.bench, job.corner) for job in jobs] == [
        ("trimmed", "cold"), ("headroom", "cold"), ("isolation", "cold"),
        ("trimmed", "hot"), ("headroom", "hot"), ("isolation", "hot"),
    ]
    assert jobs[1].folder == Path("out/cold/headroom_temp_-20_85_vdd_2.75")
    assert command(jobs[1], Path("crossings/crossings.toml")) == [
        "signoff", "sim", "crossings/crossings.toml", "headroom", "--corner", "cold",
        "--out", "out/cold/headroom_temp_-20_85_vdd_2.75", "-j", "1", "--at", "temp=-20,85", "--at", "vdd=2.75",
    ]


def test_figures_of_a_command_log():
    figures = read_figures(CASES / "headroom_hot", ["vce_max_v", "vbc_max_v"])
    assert figures == {"vce_max_v": 1.459, "vbc_max_v": 0.1004}


def test_figures_of_a_deck_and_its_post_script():
    assert read_figures(CASES / "s11", ["s11_max_db"]) == {"s11_max_db": -12.19}
    assert read_figures(CASES / "stability", ["peaking_db"]) == {"peaking_db": 0.005207}


def test_missing_and_garbled_logs_fail(tmp_path):
    with pytest.raises(MeasureError, match="no log"):
        read_figures(tmp_path, ["vce_max_v"])
    with pytest.raises(MeasureError, match="garbled"):
        read_figures(CASES / "garbled", ["vbc_max_v"])
    with pytest.raises(MeasureError, match="missing"):
        read_figures(CASES / "s11", ["peaking_db"])


def test_collect_gathers_each_run(tmp_path):
    job = Job("headroom", "cold", VCE.at, job_folder(tmp_path, "headroom", ["headroom_cold", "headroom_hot"]))
    outcome = collect(job, [VCE], 0, "")
    assert outcome.failure is None
    assert outcome.values == {"vce_max_v": [1.428, 1.459]}


def test_collect_fails_without_netlists(tmp_path):
    job = Job("headroom", "cold", VCE.at, job_folder(tmp_path, "headroom", ["headroom_cold", "headroom_hot"], None))
    assert "no netlists" in collect(job, [VCE], 0, "").failure


@pytest.mark.parametrize("order", [["netlists", "netlists_changed"], ["netlists_changed", "netlists"]])
def test_changed_netlists_fail_the_later_jobs(tmp_path, order):
    jobs = []
    outcomes = {}
    for index, netlists in enumerate(order + [order[0]]):
        folder = job_folder(tmp_path / str(index), "headroom", ["headroom_cold", "headroom_hot"], netlists)
        jobs.append(Job("headroom", f"corner{index}", VCE.at, folder))
        outcomes[jobs[-1]] = collect(jobs[-1], [VCE], 0, "")
    same_netlists(jobs, outcomes)

    assert outcomes[jobs[0]].failure is None
    assert "netlists changed" in outcomes[jobs[1]].failure
    assert outcomes[jobs[2]].failure is None


def test_collect_fails_on_a_missing_run(tmp_path):
    job = Job("headroom", "cold", VCE.at, job_folder(tmp_path, "headroom", ["headroom_cold"]))
    assert "expected 2" in collect(job, [VCE], 0, "").failure


def test_collect_fails_on_a_garbled_run(tmp_path):
    job = Job("headroom", "cold", VCE.at, job_folder(tmp_path, "headroom", ["headroom_cold", "garbled"]))
    job_rows = [VCE, Row("cold", "headroom", "vbc_max_v", None, 0.3, "V", VCE.at)]
    assert "garbled" in collect(job, job_rows, 0, "").failure


def test_collect_keeps_signoffs_reason(tmp_path):
    job = Job("headroom", "cold", VCE.at, job_folder(tmp_path, "headroom", ["headroom_cold", "headroom_hot"]))
    failure = collect(job, [VCE], 1, SIGNOFF_FAILURE).failure
    assert failure.startswith("signoff sim exited with 1: the command of bench headroom exited with 1")
    assert "timestep too small" in failure
    assert "signoff sim exited with 2: no output" == collect(job, [VCE], 2, "").failure


@pytest.mark.parametrize(
    "row, value, met",
    [
        (S11, -7.5, True),
        (S11, -6.5, False),
        (S11, -7.0, True),
        (ISOLATION, 35.5, True),
        (ISOLATION, 34.5, False),
        (ISOLATION, -40.0, False),
        (GAIN, 8.0, True),
        (GAIN, 6.9, False),
        (GAIN, 9.1, False),
    ],
)
def test_judge_met_and_missed(row, value, met):
    assert judge(row, [value]) == (value, met)


@pytest.mark.parametrize("values", [[1.43, 1.52], [1.52, 1.43]])
def test_judge_takes_the_worst_in_either_order(values):
    assert judge(VCE, values) == (1.52, False)
    assert judge(ISOLATION, [value * 25 for value in values]) == (1.43 * 25, True)
    assert judge(GAIN, [value + 6.0 for value in values]) == (1.43 + 6.0, True)


def test_judge_without_values_fails():
    with pytest.raises(MeasureError):
        judge(VCE, [])


def test_limit_text():
    assert limit_text(GAIN) == "7 to 9 dB"
    assert limit_text(S11) == "at most -7 dB"
    assert limit_text(ISOLATION) == "at least 35 dB"


def test_repeats_find_a_locked_corner():
    corners = {
        "cold": {"name": "cold", "process": "ss", "vdd": 2.25, "temp": -20, "params": {"vddd": 1.08}},
        "cold_high": {"name": "cold_high", "process": "ss", "vdd": 2.75, "temp": -20, "params": {"vddd": 1.08}},
    }
    assert repeats(corners, read_toml(CASES / "limits.toml")["corner"]) == [("cold", "cold")]


def test_document_marks_met_missed_and_failed():
    corners = {
        "cold": {"process": "ss", "vdd": 2.25, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                 "params": {"vddd": 1.08}},
        "hot": {"process": "ff", "vdd": 2.25, "temp": 85, "params": {"vddd": 1.32}},
    }
    outcomes = {
        ("s11", "cold", ()): Outcome(values={"s11_max_db": [-12.19]}),
        ("s11", "hot", ()): Outcome(values={"s11_max_db": [-6.5]}),
        ("headroom", "cold", VCE.at): Outcome(values={"vce_max_v": [1.428, 1.459]}),
        ("headroom", "hot", VCE.at): Outcome(failure="signoff sim exited with 1: bench failed: `timestep` too small"),
    }
    lines = render([S11, VCE], [("isolation_mismatch", "it takes 5 mismatch samples")], corners, outcomes)
    text = "\n".join(lines)

    assert lines[0] == FIRST_LINE
    assert "crossings/table.py" in lines[0] and "make crossings" in lines[0]
    assert "   * - s11\n     - at most -7 dB\n     - -12.19 met\n     - -6.5 missed\n" in text
    assert "   * - vce (-20 and 85 C, 2.75 V)\n     - at most 1.5 V\n     - 1.459 met\n     - failed, see note 1\n" in text
    assert "- s11 at hot reads -6.5 dB against at most -7 dB." in text
    assert "1. ``signoff sim exited with 1: bench failed: 'timestep' too small``" in text
    assert "One figure missed its limit, and one run failed." in text
    assert "- isolation_mismatch, because it takes 5 mismatch samples." in text
    assert "Every figure met" not in text


def test_document_of_a_clean_run():
    corners = {"hot": {"process": "ff", "vdd": 2.25, "temp": 85}}
    lines = render([S11], [], corners, {("s11", "hot", ()): Outcome(values={"s11_max_db": [-15.8]})})
    assert "Every figure met its limit." in lines
    assert "Failed runs:" not in lines


def test_document_counts_a_lone_failure():
    corners = {"hot": {"process": "ff", "vdd": 2.25, "temp": 85}}
    lines = render([S11], [], corners, {("s11", "hot", ()): Outcome(failure="signoff sim exited with 1: no output")})
    assert "No figures missed their limits, and one run failed." in lines


def test_an_unknown_corner_fails_before_any_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "crossings.table", "--out", str(tmp_path), "--bench", "headroom",
                             "--corner", "nocorner"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "names no corner nocorner" in result.stdout
    assert not any(tmp_path.iterdir())
