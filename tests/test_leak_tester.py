"""Readings of a self-test run, on waveforms with known answers."""

import numpy as np
import pytest

from measure import MeasureError

from benches import leak_tester

VDDD = 1.2
STEP = 0.05e-9
CLOSE, UP, DOWN, OPEN, DONE = 160e-9, 180e-9, 200e-9, 220e-9, 225e-9


def run(zero=(30, 35), reading=(2e-3, -1e-3), lsb=(0.5e-3, 0.7e-3), fail=0, up=None, done=DONE):
    """Waveforms of one sequence: codes at zero, the coupling closing, then zero + 8 and zero - 8."""
    t = np.arange(0.0, leak_tester.SEQUENCE_STOP, STEP)
    data = {"time": t}

    def level(on):
        return np.where(on, VDDD, 0.0)

    data["v(couple)"] = level((t >= CLOSE) & (t < OPEN))
    data["v(selftest)"] = level((t >= 20e-9) & (t < OPEN))
    data["v(done)"] = level(t >= done)
    data["v(fail)"] = level(t >= done) * fail
    for k, channel in enumerate(leak_tester.CHANNELS):
        steps = up[k] if up is not None else leak_tester.TRIP_LSB
        code = np.full(t.size, zero[k])
        # The last search step moves the code on the edge that closes the coupling
        code[(t >= CLOSE - 20e-9) & (t < CLOSE)] = zero[k] ^ 1
        code[(t >= UP) & (t < DOWN)] = zero[k] + steps
        code[t >= DOWN] = zero[k] + 1 - leak_tester.TRIP_LSB
        for bit, pin in zip(range(5, -1, -1), leak_tester.ZERO_PINS[channel]):
            data[f"v({pin})"] = level((code >> bit) & 1 == 1)
        output = np.full(t.size, 0.1e-3)
        output[t >= CLOSE] += reading[k]
        output -= (code - zero[k]) * lsb[k]
        positive, negative = leak_tester.CHANNEL_NETS[channel]
        data[f"v({positive})"] = 2.0 + output / 2
        data[f"v({negative})"] = 2.0 - output / 2
    return data


def test_sequence_reads_each_channel_against_its_trip():
    result = leak_tester.sequence(run(), VDDD)
    assert result["fail"] == 0
    assert result["i"]["zero"] == 30 and result["q"]["zero"] == 35
    assert result["i"]["lsb"] == pytest.approx(0.5e-3, rel=1e-3)
    assert result["q"]["lsb"] == pytest.approx(0.7e-3, rel=1e-3)
    assert result["i"]["reading"] == pytest.approx(2e-3, rel=1e-3)
    assert result["q"]["reading"] == pytest.approx(-1e-3, rel=1e-3)
    assert result["i"]["trip"] == pytest.approx(7.5 * 0.5e-3, rel=1e-3)
    assert result["i"]["reading_db"] == pytest.approx(20 * np.log10(2e-3 / 3.75e-3), abs=0.01)
    assert leak_tester.worst_reading_db(result) == pytest.approx(20 * np.log10(2e-3 / 3.75e-3), abs=0.01)


def test_sequence_worst_reading_in_both_orders():
    first = leak_tester.sequence(run(reading=(3e-3, 1e-3)), VDDD)
    second = leak_tester.sequence(run(reading=(1e-3, -3e-3), lsb=(0.5e-3, 0.5e-3)), VDDD)
    assert leak_tester.worst_reading_db(first) == pytest.approx(20 * np.log10(3 / 3.75), abs=0.01)
    assert leak_tester.worst_reading_db(second) == pytest.approx(20 * np.log10(3 / 3.75), abs=0.01)


def test_sequence_takes_the_verdict():
    assert leak_tester.sequence(run(fail=1), VDDD)["fail"] == 1


def test_sequence_clamps_the_code_at_the_top():
    result = leak_tester.sequence(run(zero=(60, 35), up=(3, 8)), VDDD)
    assert result["i"]["lsb"] == pytest.approx(0.5e-3, rel=1e-3)


def test_sequence_refuses_a_wrong_step_a_late_done_and_a_missing_vector():
    with pytest.raises(MeasureError):
        leak_tester.sequence(run(up=(7, 8)), VDDD)
    with pytest.raises(MeasureError):
        leak_tester.sequence(run(done=leak_tester.DONE_BY + 5e-9), VDDD)
    data = run()
    del data["v(couple)"]
    with pytest.raises(KeyError):
        leak_tester.sequence(data, VDDD)


def test_fixed_inputs_steps_the_pins():
    text = leak_tester.fixed_inputs([(0, 1, 0, 32, 32), (25e-9, 1, 1, 40, 32)])
    lines = text.splitlines()
    assert "vselftest selftest_source 0 {vddd}" in lines
    assert "vcouple couple_source 0 pwl(0 0 25.0000n 0 25.1000n {vddd})" in lines
    assert "vzero_i3 zero_i3_source 0 pwl(0 0 25.0000n 0 25.1000n {vddd})" in lines
    assert "vzero_q3 zero_q3_source 0 0" in lines
    with pytest.raises(MeasureError):
        leak_tester.fixed_inputs([(0, 1, 0, 64, 32)])
    with pytest.raises(MeasureError):
        leak_tester.fixed_inputs([(1e-9, 1, 0, 32, 32)])


def test_tone_sources_chain_in_series():
    text = leak_tester.tone_sources([(6e9, -39.0, 45.0), (12e9, -30.0, 90.0)])
    assert "vrf0 rf_source rf_tone1 dc 0 sin(0 0.00709627 6e+09 0 0 45)" in text
    assert "vrf1 rf_tone1 0 dc 0 sin(0 0.02 1.2e+10 0 0 90)" in text
    assert leak_tester.tone_sources([]).startswith("vrf rf_source 0 0")


def test_amplitude_at_port():
    assert leak_tester.amplitude_at_port(-46.5) == pytest.approx(1.496e-3, rel=1e-3)
