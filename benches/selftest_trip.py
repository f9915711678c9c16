"""The self-test's trip: each channel's transfer fitted from fixed-code runs, then an fLO tone at the
RF port that must flag at -39 dBm at the phase of the smallest reading and must not at -51 dBm at the
phase of the largest, and the real-number model's sweep of the phase."""

import os

from measure import MeasureError, channel_fit, larger_reading, phase_extremes, print_figure, reading_db

from benches import leak_tester, selftest_model, tester
from benches.spice import Bench, main_guard

MIDDLE = leak_tester.MIDDLE_CODE
# Fit tone, well inside the channels' linear range
FIT_DBM = -39.0
# Fixed-code timeline: coupling open at the middle code, then closed, then closed at the middle code
# plus the trip, each held long enough for the channels to settle.
CLOSE_AT = 25e-9
STEP_AT = 45e-9
FIT_STOP = 65e-9
TONE_STOP = 30e-9


def fit(bench, flo):
    """Offset, LSB, gain and phase of each channel at one LO."""
    name = f"lo{flo / 1e9:.1f}"
    states = [(0, 1, 0, MIDDLE, MIDDLE), (CLOSE_AT, 1, 1, MIDDLE, MIDDLE),
              (STEP_AT, 1, 1, MIDDLE + leak_tester.TRIP_LSB, MIDDLE + leak_tester.TRIP_LSB)]
    data = bench.run(f"fit_{name}", leak_tester.macro(flo) + leak_tester.fixed_inputs(states),
                     tester.transient(FIT_STOP, flo), leak_tester.CHANNEL_VECTORS, shunt=True)
    fitted = {}
    for channel in leak_tester.CHANNELS:
        fitted[channel] = {
            "offset": leak_tester.read_before(data, channel, CLOSE_AT),
            "closed": leak_tester.read_before(data, channel, STEP_AT),
            "lsb": (leak_tester.read_before(data, channel, STEP_AT)
                    - leak_tester.read_before(data, channel, FIT_STOP)) / leak_tester.TRIP_LSB,
        }

    amplitude = leak_tester.amplitude_at_port(FIT_DBM)
    changes = {}
    for phase in (0, 90):
        data = bench.run(f"fit_{name}_tone{phase}",
                         leak_tester.macro(flo, [(flo, FIT_DBM, phase)])
                         + leak_tester.fixed_inputs([(0, 1, 1, MIDDLE, MIDDLE)]),
                         tester.transient(TONE_STOP, flo), leak_tester.CHANNEL_VECTORS,
                         shunt=True)
        for channel in leak_tester.CHANNELS:
            changes[channel, phase] = leak_tester.read_before(data, channel, TONE_STOP) - fitted[channel]["closed"]
    for channel in leak_tester.CHANNELS:
        gain, phase = channel_fit(changes[channel, 0], changes[channel, 90], amplitude)
        fitted[channel].update(gain=gain, phase=phase)
        print(f"{name}: channel {channel} gain {gain:.3f} V/V at {phase:.1f} degrees, offset "
              f"{fitted[channel]['offset'] * 1e3:+.3f} mV, LSB {fitted[channel]['lsb'] * 1e3:.4f} mV", flush=True)
    return fitted


def trip_at(bench, flo):
    """Fit, pick the two phases, run the sequence at both, and run the model."""
    name = f"lo{flo / 1e9:.1f}"
    fitted = fit(bench, flo)
    gains = [fitted[channel]["gain"] for channel in leak_tester.CHANNELS]
    phases = [fitted[channel]["phase"] for channel in leak_tester.CHANNELS]
    smallest, largest = phase_extremes(gains, phases)
    quadrature = (phases[1] - phases[0]) % 360.0
    print_figure(f"quadrature_{name}_deg", quadrature if quadrature <= 180.0 else 360.0 - quadrature)

    for dbm, theta in ((leak_tester.TRIP_FLAG_DBM, smallest), (leak_tester.TRIP_QUIET_DBM, largest)):
        amplitude = leak_tester.amplitude_at_port(dbm)
        expected = max(reading_db(larger_reading([fitted[channel]["gain"]], [fitted[channel]["phase"]], theta)
                                  * amplitude, (leak_tester.TRIP_LSB - 0.5) * fitted[channel]["lsb"])
                       for channel in leak_tester.CHANNELS)
        print(f"{name}: {dbm:g} dBm at {theta:.0f} degrees, fitted reading {expected:+.2f} dB against the trip",
              flush=True)

    flagged = leak_tester.run_sequence(bench, f"flag_{name}", flo, [(flo, leak_tester.TRIP_FLAG_DBM, smallest)])
    quiet = leak_tester.run_sequence(bench, f"quiet_{name}", flo, [(flo, leak_tester.TRIP_QUIET_DBM, largest)])
    print_figure(f"flag_39dbm_{name}", flagged["fail"])
    print_figure(f"flag_51dbm_{name}", quiet["fail"])

    # The model's phase grid starts at channel I, so that its 45-degree steps fall on the best
    # phases and midway between the channels wherever the LO puts them.
    reference = fitted["i"]["phase"]
    parameters = {channel: {"gain_v_per_v": fitted[channel]["gain"],
                            "phase_deg": (fitted[channel]["phase"] - reference) % 360.0,
                            "offset_v": fitted[channel]["offset"], "lsb_v": fitted[channel]["lsb"]}
                  for channel in leak_tester.CHANNELS}
    figures = selftest_model.sweep(parameters, bench.folder / f"model_{name}")
    for key, value in figures.items():
        print_figure(f"model_{key}_{name}", value)
    return flagged["fail"], quiet["fail"], figures


def trip_lo_hz(environment=os.environ):
    """The LO that a row's lo_ghz names, or the test LO."""
    text = environment.get("SIGNOFF_LO_GHZ")
    if text is None:
        return leak_tester.TEST_LO_HZ
    try:
        flo = round(float(text) * 1e3) * 1e6
    except ValueError:
        raise MeasureError(f"lo_ghz = {text!r} is not a number") from None
    if flo not in (leak_tester.TEST_LO_HZ, *leak_tester.BAND_LOS_HZ):
        raise MeasureError(f"lo_ghz = {text} is none of the self-test's LOs")
    return flo


def main():
    bench = Bench()
    flagged, quiet, figures = trip_at(bench, trip_lo_hz())
    print_figure("flag_39dbm", flagged)
    print_figure("flag_51dbm", quiet)
    print_figure("model_failures", figures["failures"])
    print_figure("model_trip_spread_db", figures["trip_spread_db"])


if __name__ == "__main__":
    main_guard(main)
