"""The self-test channels' curve: fits read from a bench log, readings with known answers."""

import math
from pathlib import Path

import pytest

from doc import selftest_plot
from measure import MeasureError

CASE = Path(__file__).resolve().parent / "cases" / "selftest_trip"


def test_fits_of_the_test_lo_only():
    fits = selftest_plot.channel_fits(CASE)
    assert fits == {"i": (6.0, 30.0, 1.2e-3), "q": (3.0, 120.0, 1.2e-3)}


def test_reading_at_the_best_phase_and_half_the_gain():
    fits = selftest_plot.channel_fits(CASE)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-4.5))
    expected = 20 * math.log10(6.0 * amplitude / (7.5 * 1.2e-3))
    assert selftest_plot.readings_db(fits["i"], [30.0, 210.0]) == pytest.approx([expected, expected])
    assert selftest_plot.readings_db(fits["q"], [120.0])[0] == pytest.approx(expected - 6.0206, abs=1e-3)
    assert selftest_plot.readings_db(fits["i"], [120.0])[0] == selftest_plot.FLOOR_DB


def test_missing_log_and_garbled_or_missing_lines_fail(tmp_path):
    with pytest.raises(MeasureError):
        selftest_plot.channel_fits(tmp_path)
    text = (CASE / "command.log").read_text()
    for old, new in (("gain 3.000 V/V", "gain three V/V"), ("LSB 1.2000 mV", "LSB -1.2 mV"),
                     ("lo6.0: channel q", "lo6.1: channel q")):
        folder = tmp_path / str(abs(hash(old)))
        folder.mkdir()
        (folder / "command.log").write_text(text.replace(old, new, 1))
        with pytest.raises(MeasureError):
            selftest_plot.channel_fits(folder)
