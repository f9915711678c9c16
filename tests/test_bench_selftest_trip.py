"""The LO that the self-test trip bench runs at."""

import pytest

from benches import leak_tester
from benches.selftest_trip import trip_lo_hz
from measure import MeasureError


def test_trip_lo_defaults_to_the_test_lo():
    assert trip_lo_hz({}) == leak_tester.TEST_LO_HZ


@pytest.mark.parametrize("text, hertz", [("2.6", 2.6e9), ("10.1", 10.1e9), ("6", 6.0e9)])
def test_trip_lo_from_the_row(text, hertz):
    assert trip_lo_hz({"SIGNOFF_LO_GHZ": text}) == hertz


@pytest.mark.parametrize("text", ["", "ten", "26", "1.01", "2.6e9", "5.0"])
def test_trip_lo_refuses_a_garbled_or_unknown_lo(text):
    with pytest.raises(MeasureError):
        trip_lo_hz({"SIGNOFF_LO_GHZ": text})
