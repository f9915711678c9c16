"""The tester's readings of fixed-code runs: the gain fit and the detector's steady-state margin."""

import math

import numpy as np
import pytest

from measure import MeasureError

from benches import tester


def record(stop, tones, step=5e-12, seed=3):
    """A differential IF record holding the given (frequency, differential peak, degrees) tones."""
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(1.2 * stop / step))
    t = np.cumsum(steps)
    t = np.concatenate(([0.0], t[t < stop - 1e-13], [stop]))
    difference = sum(peak * np.cos(2 * math.pi * frequency * t + math.radians(degrees))
                     for frequency, peak, degrees in tones)
    return {"time": t, "v(ifp)": 1.3 + difference / 2, "v(ifn)": 1.3 - difference / 2}


def peak_for(dbm):
    return math.sqrt(2 * tester.LOAD_OHMS * 1e-3 * 10 ** (dbm / 10))


def test_products_hold_the_lo_and_sum_products_but_not_the_if():
    products = tester.products(2.6e9)

    for frequency in (1.0e9, 1.5e9, 2.6e9, 3.1e9, 5.7e9, 7.8e9, 4.7e9):
        assert any(math.isclose(frequency, each) for each in products)
    assert not any(math.isclose(tester.IF_HZ, each) for each in products)
    assert all(each > 0 for each in products)
    assert len(set(products)) == len(products)


def test_gain_at_3p1_ghz_from_one_if_period_beside_strong_products():
    # -32 dBm IF from -40 dBm RF, with the LO and the sum product 20 dB above it
    tones = [(0.5e9, peak_for(-32.0), 20.0), (2.6e9, 10 * peak_for(-32.0), 0.0), (5.7e9, 10 * peak_for(-32.0), 70.0)]
    data = record(4e-9, tones)

    assert tester.gain_db(data, 3.1e9, 2.6e9, (2e-9, 4e-9)) == pytest.approx(8.0, abs=0.01)
    weaker = record(4e-9, [(0.5e9, peak_for(-35.0), 20.0)] + tones[1:])
    assert tester.gain_db(weaker, 3.1e9, 2.6e9, (2e-9, 4e-9)) == pytest.approx(5.0, abs=0.01)


def test_gain_refuses_a_window_of_partial_if_periods():
    data = record(4e-9, [(0.5e9, peak_for(-32.0), 0.0)])

    with pytest.raises(MeasureError, match="whole periods"):
        tester.gain_db(data, 3.1e9, 2.6e9, (2e-9, 3.5e-9))


def expected_margin_db(dbm, degrees):
    """The detector's reading of a steady IF tone, integrated from the reset's opening to the flop's sample."""
    omega = 2 * math.pi * tester.IF_HZ
    phase = math.radians(degrees)
    start = tester.detect_window(0)[0] - tester.code_sample(0) - tester.RESET_OPENS
    end = tester.detect_window(0)[1] - tester.code_sample(0) + tester.FLOP_SAMPLE_DELAY
    peak = peak_for(dbm)
    energy = (peak**2 / 2 * (end - start)
              + peak**2 / (4 * omega) * (math.sin(2 * (omega * end + phase)) - math.sin(2 * (omega * start + phase))))
    return 10 * math.log10(energy / tester.LOAD_OHMS / 1e-12 / tester.DETECT_ENERGY)


@pytest.mark.parametrize("degrees", [0.0, 45.0, 130.0])
def test_detector_margin_of_a_steady_tone(degrees):
    # The band-pass passes the IF whole, so the reading is the tone's energy over the detector's interval
    at_target = record(4e-9, [(0.5e9, peak_for(-32.0), degrees)])
    above = record(4e-9, [(0.5e9, peak_for(-29.0), degrees)])

    margin = tester.detector_margin_db(at_target)

    assert margin == pytest.approx(expected_margin_db(-32.0, degrees), abs=0.002)
    assert 0.0 < margin < 0.12
    assert tester.detector_margin_db(above) == pytest.approx(margin + 3.0, abs=0.002)


def test_detector_margin_ignores_the_lo_and_the_sign():
    tone = [(0.5e9, peak_for(-32.0), 10.0)]
    with_lo = record(4e-9, tone + [(6.0e9, peak_for(-32.0), 0.0), (12.5e9, peak_for(-32.0), 0.0)])
    swapped = record(4e-9, [(0.5e9, -peak_for(-32.0), 10.0)])

    plain = tester.detector_margin_db(record(4e-9, tone))

    assert tester.detector_margin_db(with_lo) == pytest.approx(plain, abs=0.01)
    assert tester.detector_margin_db(swapped) == pytest.approx(plain, abs=1e-6)


def test_detector_margin_needs_the_if_record():
    data = record(4e-9, [(0.5e9, peak_for(-32.0), 0.0)])

    with pytest.raises(MeasureError, match="outside"):
        tester.detector_margin_db(record(3e-9, [(0.5e9, peak_for(-32.0), 0.0)]))
    with pytest.raises(KeyError):
        tester.detector_margin_db({"time": data["time"], "v(ifp)": data["v(ifp)"]})
    with pytest.raises(MeasureError, match="non-finite"):
        tester.detector_margin_db({**data, "v(ifn)": np.where(data["time"] > 3e-9, np.nan, data["v(ifn)"])})
