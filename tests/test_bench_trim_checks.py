"""The command benches on a behavioural stand-in, clean and with planted bugs."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, parse_figures

from benches import tester, trimmed

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "standin"
PLANTED = ROOT / "tests" / "cases" / "planted"


@pytest.fixture(scope="module")
def cosim_model():
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True, capture_output=True)
    return ROOT / "build" / "cosim" / "trim_cosim.vvp"


def copy_project(folder, cosim_model, patch=None):
    """A copy of the bench scripts with the stand-in in place of the macro."""
    shutil.copytree(ROOT / "benches", folder / "benches", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "measure", folder / "measure", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    (folder / "build" / "cosim").mkdir(parents=True)
    (folder / "build" / "netlist").mkdir(parents=True)
    shutil.copy(cosim_model, folder / "build" / "cosim" / "trim_cosim.vvp")
    shutil.copy(STANDIN / "downmixer.spice", folder / "build" / "netlist" / "downmixer.spice")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-s", "-i", str(PLANTED / patch)], cwd=folder, check=True)


def run_bench(folder, name, **settings):
    (folder / "run").mkdir()
    (folder / "spice").mkdir()
    (folder / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_DIR": str(folder / "run"),
        "SIGNOFF_HEADER": str(STANDIN / "header.spice"),
        "SIGNOFF_NETLIST": str(STANDIN / "cells.spice"),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "2.5",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_VDDD": "1.2",
        "SPICE_USERINIT_DIR": str(folder / "spice"),
        **settings,
    })
    return subprocess.run([sys.executable, "-m", f"benches.{name}", "--top", "build/netlist/downmixer.spice"],
                          cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_system_trims_the_standin(tmp_path, cosim_model):
    copy_project(tmp_path, cosim_model)
    result = run_bench(tmp_path, "system")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_figures(result.stdout, ["if_dbm", "gain_db", "lo_if_dbm", "code", "done"])
    assert figures["code"] == 13
    assert figures["if_dbm"] == pytest.approx(-40 + 10 - 0.15 * 13, abs=0.05)
    assert figures["gain_db"] == pytest.approx(10 - 0.15 * 13, abs=0.05)
    assert figures["done"] == 1
    assert figures["lo_if_dbm"] < -100.0


def test_system_reads_a_planted_lo_leak(tmp_path, cosim_model):
    copy_project(tmp_path, cosim_model, "lo_leak.patch")
    result = run_bench(tmp_path, "system")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_figures(result.stdout, ["lo_if_dbm", "code"])
    # The bench interpolates linearly between time points 7 ps apart, which passes the 6 GHz LO at
    # sinc^2(f h) of its amplitude, 0.05 dB low.
    interpolation_db = 20 * np.log10(np.sinc(6e9 * 7e-12) ** 2)
    assert figures["lo_if_dbm"] == pytest.approx(-33.01 + interpolation_db, abs=0.02)
    assert figures["code"] == 13


def test_system_fails_without_strobe(tmp_path, cosim_model):
    copy_project(tmp_path, cosim_model, "strobe_removed.patch")
    result = run_bench(tmp_path, "system")
    assert result.returncode != 0
    assert "done never rose" in result.stdout


def test_trimmed_on_the_standin(tmp_path, cosim_model):
    copy_project(tmp_path, cosim_model)
    result = run_bench(tmp_path, "trimmed")
    assert result.returncode == 0, result.stdout + result.stderr
    names = ["gain_6p5_db", "dev_3p1_db", "dev_4p5_db", "dev_8p5_db", "dev_10p6_db", "code",
             "untrimmed_6p5_db", "gain_code0_6p5_db", "gain_code31_6p5_db"]
    figures = parse_figures(result.stdout, names)
    assert figures["code"] == 13
    assert figures["gain_6p5_db"] == pytest.approx(8.05, abs=0.05)
    for band in ("3p1", "4p5", "8p5", "10p6"):
        assert figures[f"dev_{band}_db"] == pytest.approx(0, abs=0.01)
    assert figures["untrimmed_6p5_db"] == pytest.approx(7.6, abs=0.05)
    assert figures["gain_code0_6p5_db"] == pytest.approx(10.0, abs=0.05)
    assert figures["gain_code31_6p5_db"] == pytest.approx(5.35, abs=0.05)

    names = [f"band_{trimmed.frequency_label(frequency)}_db" for frequency in trimmed.SWEEP]
    band = parse_figures(result.stdout, names)
    assert len(names) == 20
    assert band["band_3p5_db"] == pytest.approx(8.05, abs=0.05)
    assert band["band_12p0_db"] == pytest.approx(8.05, abs=0.05)
    for label in ("3p1", "4p5", "6p5", "8p5", "10p6"):
        row = figures["gain_6p5_db"] + (0 if label == "6p5" else figures[f"dev_{label}_db"])
        assert band[f"band_{label}_db"] == pytest.approx(row, abs=0.01)
        assert not (tmp_path / "run" / f"band_{label}").exists()
    assert (tmp_path / "run" / "band_7p0").is_dir()

    judged = [band[name] - figures["gain_6p5_db"] for name, frequency in zip(names, trimmed.SWEEP)
              if frequency <= 10.6e9]
    dense = parse_figures(result.stdout, ["dense_dev_db"])["dense_dev_db"]
    assert dense == pytest.approx(max(judged, key=abs), abs=0.01)
    assert abs(dense) < 0.05


def test_trimmed_fails_with_a_deleted_subrun(tmp_path, cosim_model):
    copy_project(tmp_path, cosim_model, "subrun_deleted.patch")
    result = run_bench(tmp_path, "trimmed")
    assert result.returncode != 0
    assert "gain_8p5" in result.stdout
    assert "dev_8p5_db" not in result.stdout


def test_trim_on_the_standin(tmp_path, cosim_model):
    copy_project(tmp_path, cosim_model)
    result = run_bench(tmp_path, "trim")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_figures(result.stdout, ["code_error_lsb", "code", "best_code", "settle_ns", "settle_residual_db"])
    assert figures["code"] == 13
    assert figures["best_code"] == 13
    assert figures["code_error_lsb"] == 0
    assert 0 < figures["settle_ns"] <= 4
    assert abs(figures["settle_residual_db"]) < 0.005


def test_trim_in_a_mismatch_sample_leaves_the_settling_run_out(tmp_path, cosim_model):
    copy_project(tmp_path, cosim_model)
    result = run_bench(tmp_path, "trim", SIGNOFF_SEED="2")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_figures(result.stdout, ["code_error_lsb", "code", "best_code"])
    assert figures == {"code_error_lsb": 0, "code": 13, "best_code": 13}
    assert "settle_ns" not in result.stdout
    assert "settle_residual_db" not in result.stdout
    assert "no settling run in mismatch sample 2" in result.stdout
    assert not (tmp_path / "run" / "settle").exists()


def test_power_on_the_standin(tmp_path, cosim_model):
    # The stand-in's 250 ohm and the 50 uA bias source draw 25.125 mW at 2.5 V, at any code.
    copy_project(tmp_path, cosim_model)
    result = run_bench(tmp_path, "power")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_figures(result.stdout, ["supply_mw", "supply_code0_mw", "code"])
    assert figures["code"] == 13
    assert figures["supply_mw"] == pytest.approx(25.125, abs=0.005)
    assert figures["supply_code0_mw"] == pytest.approx(25.125, abs=0.005)


def record(done_at, codes, vddd=1.2):
    """A synthetic trim record: done rising at done_at and the T pins stepping through codes."""
    time = np.linspace(0, 480e-9, 4801)
    data = {"time": time, "v(done)": np.where(time >= done_at, vddd, 0.0)}
    for bit, pin in zip(range(4, -1, -1), tester.PINS):
        level = np.zeros_like(time)
        for start, code in codes:
            level[time >= start] = vddd if (code >> bit) & 1 else 0.0
        data[f"v({pin})"] = level
    return data


def test_latched_code_reads_the_code_after_done():
    data = record(440.5e-9, [(0, 0), (40e-9, 16), (440e-9, 19)])
    assert tester.latched_code(data, 1.2, (460e-9, 470e-9)) == 19


def test_latched_code_refuses_an_early_done():
    data = record(120e-9, [(0, 0), (40e-9, 19)])
    with pytest.raises(MeasureError, match="outside the fifth step"):
        tester.latched_code(data, 1.2)


def test_latched_code_refuses_a_code_that_moves_in_the_window():
    data = record(440.5e-9, [(0, 0), (440e-9, 19), (465e-9, 18)])
    with pytest.raises(MeasureError, match="differs from the latched code"):
        tester.latched_code(data, 1.2, (460e-9, 470e-9))


def test_latched_code_refuses_a_done_that_never_rose():
    data = record(1.0, [(0, 0), (40e-9, 16)])
    with pytest.raises(MeasureError, match="never rose"):
        tester.latched_code(data, 1.2)


def test_transient_step_follows_the_highest_stimulus():
    assert tester.transient(8e-9, 6.5e9) == "tran 7p 8.0000n 0 7p"
    assert tester.transient(12e-9, 3.1e9) == "tran 16p 12.0000n 0 16p"
    assert tester.transient(12e-9, 10.6e9) == "tran 4p 12.0000n 0 4p"


def test_transient_refuses_a_step_under_one_ps():
    with pytest.raises(MeasureError):
        tester.transient(1e-9, 1e12)
