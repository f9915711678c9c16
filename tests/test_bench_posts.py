"""Post scripts of the plain decks on records with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, dsb_noise_figure_db, parse_figures

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


def write_record(path, scale, columns):
    """A wrdata-style file: one header line, then rows of numbers."""
    names = [scale[0]] + [name for name, _ in columns]
    rows = np.column_stack([scale[1]] + [values for _, values in columns])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def run_post(module, folder, temperature="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temperature)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_dsb_is_0p91_db_above_frozen():
    assert dsb_noise_figure_db(6.0) == pytest.approx(6.0 + 10 * math.log10(math.pi**2 / 8), abs=1e-9)
    assert dsb_noise_figure_db(6.0) == pytest.approx(6.912, abs=0.001)
    with pytest.raises(MeasureError):
        dsb_noise_figure_db(-1.0)


def test_isolation_of_a_1_mv_leak(tmp_path):
    time = np.linspace(0, 12e-9, 6001)
    write_record(tmp_path / "isolation.txt", ("time", time), [("v(rf)", 1e-3 * np.cos(2 * np.pi * 6e9 * time + 0.3))])
    result = run_post("benches.isolation_post", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert parse_figures(result.stdout, ["lo_rf_db"])["lo_rf_db"] == pytest.approx(50.0, abs=0.01)


def test_isolation_fails_without_its_record(tmp_path):
    result = run_post("benches.isolation_post", tmp_path)
    assert result.returncode != 0
    assert "lo_rf_db" not in result.stdout


@pytest.mark.parametrize("peak_at", [0, -1])
def test_s11_worst_point_at_either_end(tmp_path, peak_at):
    frequency = np.linspace(3.1e9, 10.6e9, 151)
    s11 = np.full(frequency.size, 0.1 + 0.05j)
    s11[peak_at] = 10 ** (-8.0 / 20) * np.exp(1j * 2.0)
    write_record(tmp_path / "s11.txt", ("frequency", frequency), [("s_1_1", s11.real), ("s_1_1", s11.imag)])
    result = run_post("benches.s11_post", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert parse_figures(result.stdout, ["s11_max_db"])["s11_max_db"] == pytest.approx(-8.0, abs=1e-4)


def test_noise_of_a_6_db_frozen_figure(tmp_path):
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 50 * 10 ** 0.6)
    write_record(tmp_path / "noise.txt", ("frequency", np.array([6.4e9, 6.5e9, 6.6e9])),
                 [("inoise_spectrum", np.array([2 * density, density, 3 * density]))])
    result = run_post("benches.noise_post", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_figures(result.stdout, ["nf_frozen_6p5_db", "nf_dsb_6p5_db"])
    assert figures["nf_frozen_6p5_db"] == pytest.approx(6.0, abs=0.001)
    assert figures["nf_dsb_6p5_db"] == pytest.approx(6.912, abs=0.001)


def test_noise_refuses_a_record_without_6p5_ghz(tmp_path):
    write_record(tmp_path / "noise.txt", ("frequency", np.array([6.4e9, 6.6e9])),
                 [("inoise_spectrum", np.array([1e-9, 1e-9]))])
    result = run_post("benches.noise_post", tmp_path)
    assert result.returncode != 0
    assert "nf_dsb_6p5_db" not in result.stdout
