"""Phase sweep of the self-test on the leak detector model: known answers and refused parameters."""

import copy
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError

from benches import selftest_model
from benches.icarus import run_icarus

ROOT = Path(__file__).resolve().parents[1]

# Gain 10, phases 0 and 90 degrees, offsets of +10.6 and -9.4 mV and 2 mV steps
SAMPLE = {
    "i": {"gain_v_per_v": 10.0, "phase_deg": 0.0, "offset_v": 0.0106, "lsb_v": 0.002},
    "q": {"gain_v_per_v": 10.0, "phase_deg": 90.0, "offset_v": -0.0094, "lsb_v": 0.002},
}


def dbm(peak_v):
    return 10.0 * math.log10(peak_v * peak_v / 100.0 / 1e-3)


def changed(**channels):
    parameters = copy.deepcopy(SAMPLE)
    for channel, values in channels.items():
        parameters[channel].update(values)
    return parameters


def test_sample_trips_and_zeros(tmp_path):
    figures = selftest_model.sweep(SAMPLE, tmp_path)
    assert figures["failures"] == 0
    assert figures["checks"] == 24

    # Both zeros leave 0.6 mV, so each channel trips up at 15.4 mV of reading (code zero + 8) and
    # down at 14.6 mV (code zero - 7). The best phase reads the full gain and the worst, 45 degrees
    # off both channels, 1/sqrt(2) of it.
    assert figures["zero_i_code"] == 37
    assert figures["zero_q_code"] == 27
    assert figures["offset_i_before_mv"] == pytest.approx(10.6, abs=1e-6)
    assert figures["offset_q_before_mv"] == pytest.approx(-9.4, abs=1e-6)
    assert figures["offset_i_after_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["offset_q_after_mv"] == pytest.approx(0.6, abs=1e-6)
    lowest = dbm(0.0146 / 10.0)
    highest = dbm(0.0154 / 10.0 * math.sqrt(2.0))
    assert figures["trip_lowest_dbm"] == pytest.approx(lowest, abs=0.05)
    assert figures["trip_highest_dbm"] == pytest.approx(highest, abs=0.05)
    assert figures["trip_spread_db"] == pytest.approx(highest - lowest, abs=0.1)

    # A leak in phase with I raises its reading, so I trips high at 0 degrees and low at 180
    log = (tmp_path / "selftest_sweep.log").read_text()
    trips = dict(re.findall(r"^trip at (\d+) degrees: (\S+) dBm$", log, re.MULTILINE))
    assert sorted(map(int, trips)) == list(range(0, 360, 45))
    assert float(trips["0"]) == pytest.approx(dbm(0.0154 / 10.0), abs=0.05)
    assert float(trips["180"]) == pytest.approx(dbm(0.0146 / 10.0), abs=0.05)
    assert float(trips["90"]) == pytest.approx(dbm(0.0154 / 10.0), abs=0.05)
    assert float(trips["270"]) == pytest.approx(dbm(0.0146 / 10.0), abs=0.05)


def test_unequal_channels_in_both_orders(tmp_path):
    # Q at half the gain trips 6 dB higher. Swapping the channels must find the same extremes.
    weak_q = changed(q={"gain_v_per_v": 5.0})
    weak_i = changed(i={"gain_v_per_v": 5.0})
    first = selftest_model.sweep(weak_q, tmp_path / "weak_q")
    second = selftest_model.sweep(weak_i, tmp_path / "weak_i")
    for figures in (first, second):
        assert figures["trip_lowest_dbm"] == pytest.approx(dbm(0.00146), abs=0.05)
    assert first["trip_highest_dbm"] == pytest.approx(second["trip_highest_dbm"], abs=0.1)
    assert first["trip_highest_dbm"] > dbm(0.00154 * math.sqrt(2.0)) + 1.0


def test_low_gain_misses_the_failing_level(tmp_path):
    # At gain 2, -39 dBm reads at most 7.1 mV, under both trips at every phase
    figures = selftest_model.sweep(changed(i={"gain_v_per_v": 2.0}, q={"gain_v_per_v": 2.0}), tmp_path)
    assert figures["failures"] == 8
    assert figures["checks"] == 24
    assert figures["trip_lowest_dbm"] == pytest.approx(dbm(0.0146 / 2.0), abs=0.05)


def test_offset_beyond_the_dac_stops_the_sweep(tmp_path):
    # 100 mV is past the DAC's 64 mV, so I reads above zero at its high code with no leak and
    # no trip level exists
    with pytest.raises(MeasureError, match="fails at -80.0 dBm"):
        selftest_model.sweep(changed(i={"offset_v": 0.100}), tmp_path)
    log = (tmp_path / "selftest_sweep.log").read_text()
    assert "FAIL 0 degrees, no leak: the self-test failed" in log


@pytest.mark.parametrize("parameters", [
    {"i": SAMPLE["i"]},
    {**SAMPLE, "u": SAMPLE["i"]},
    changed(i={"lsb_v": 0.0}),
    changed(q={"lsb_v": -0.002}),
    changed(i={"phase_deg": float("nan")}),
    changed(q={"gain_v_per_v": "10"}),
    changed(q={"offset": 0.0}),
    {"i": SAMPLE["i"], "q": {key: value for key, value in SAMPLE["q"].items() if key != "lsb_v"}},
], ids=["no_q", "extra_channel", "zero_lsb", "negative_lsb", "nan", "text", "extra_key", "missing_key"])
def test_bad_parameters_fail(tmp_path, parameters):
    with pytest.raises(MeasureError):
        selftest_model.sweep(parameters, tmp_path)


def sample_file(folder):
    return selftest_model.write_parameters(folder / "sample.txt", SAMPLE)


def test_parameter_file_reads_back(tmp_path):
    assert selftest_model.read_parameters(sample_file(tmp_path)) == SAMPLE


@pytest.mark.parametrize("old, new", [
    ("lsb_v q", "# lsb_v q"),
    ("gain_v_per_v i 1.0", "gain_v_per_v i 1.0x"),
    ("phase_deg q", "phase_deg i"),
    ("offset_v i", "offset_volts i"),
    ("gain_v_per_v q", "gain_v_per_v z"),
])
def test_garbled_parameter_file_fails_in_python_and_in_the_model(tmp_path, old, new):
    text = sample_file(tmp_path).read_text()
    assert text.count(old) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        selftest_model.read_parameters(bad)

    # The model's own load refuses the same file
    sources = [ROOT / source for source in selftest_model.SOURCES]
    with pytest.raises(MeasureError, match="selftest_sweep failed"):
        run_icarus(tmp_path / "run", selftest_model.TOP, sources, [f"+parameters={bad}"], selftest_model.FIGURES)


def run_command(tmp_path, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, "-m", "benches.selftest_model", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_command_prints_the_figures(tmp_path):
    result = run_command(tmp_path, sample_file(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0\n" in result.stdout
    assert "zero_i_code = 37\n" in result.stdout


def test_command_without_its_file_fails(tmp_path):
    result = run_command(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
