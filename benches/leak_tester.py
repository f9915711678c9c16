"""The tester around the LO-leakage self-test: tones at the RF port, the self-test logic in d_cosim
and the readings of the detector's channels."""

import math
from pathlib import Path

import numpy as np

from measure import MeasureError, decode_code, first_crossing, reading_db, window_mean

from benches import tester

LOGIC_MODEL = Path("build/cosim/selftest_cosim.vvp")
DETECTOR_NETLIST = "leak_detector"
CHANNELS = ("i", "q")
CODE_BITS = 6
MIDDLE_CODE = 32
TOP_CODE = 2 ** CODE_BITS - 1
# The self-test logic's TRIP. A channel is tested at its zero code plus TRIP and at its zero code
# plus 1 less TRIP, so it flags beyond TRIP - 1/2 LSB either side of the point between its zero code
# and the code above, where it reads zero.
TRIP_LSB = 8
ZERO_PINS = {channel: [f"zero_{channel}{bit}" for bit in range(CODE_BITS - 1, -1, -1)] for channel in CHANNELS}
INPUT_PINS = ["selftest", "couple"] + ZERO_PINS["i"] + ZERO_PINS["q"]
CHANNEL_NETS = {channel: (f"xdut.xdet.channel_{channel}p", f"xdut.xdet.channel_{channel}n")
                for channel in CHANNELS}
CHANNEL_VECTORS = [f"v({net})" for channel in CHANNELS for net in CHANNEL_NETS[channel]]
LOGIC_VECTORS = ["v(couple)", "v(selftest)", "v(fail)", "v(done)"] + [
    f"v({pin})" for channel in CHANNELS for pin in ZERO_PINS[channel]]

TEST_LO_HZ = 6.0e9
BAND_LOS_HZ = (2.6e9, 10.1e9)
TRIP_FLAG_DBM = -39.0
TRIP_QUIET_DBM = -51.0
SECOND_HARMONIC_DBM = -30.0

# Sequence timeline: reset released at 15 ns, start over the rising clock edge at START, done within
# SEQUENCE_CLOCKS clocks of it, and the run ends one clock later.
CLOCK_PERIOD = tester.CLOCK_PERIOD
START = 20e-9
SEQUENCE_CLOCKS = 13
DONE_BY = START + SEQUENCE_CLOCKS * CLOCK_PERIOD
SEQUENCE_STOP = DONE_BY + CLOCK_PERIOD
# A reading averages a channel over the last 4 ns before the step that ends it, which stops 0.3 ns
# short of the step so that the bridges' 100 ps edges stay out of it.
READ_TIME = 4e-9
READ_GUARD = 0.3e-9


def tone_sources(tones):
    """The RF port's 50 ohm source carrying tones (frequency, available dBm, phase in degrees) in
    series. The phase is that of the tone against the LOP source's sine."""
    if not tones:
        return "vrf rf_source 0 0\nrrf rf_source rf 50"
    lines = []
    for k, (frequency, dbm, phase) in enumerate(tones):
        upper = "rf_source" if k == 0 else f"rf_tone{k}"
        lower = "0" if k == len(tones) - 1 else f"rf_tone{k + 1}"
        lines.append(f"vrf{k} {upper} {lower} dc 0 sin(0 {tester.rf_amplitude(dbm):.6g} {frequency:.6g} 0 0 "
                     f"{phase:.6g})")
    lines.append("rrf rf_source rf 50")
    return "\n".join(lines)


def macro(flo, tones=()):
    """The macro with the LO at 0 dBm, the RF port's source carrying tones, and the self-test pins
    left to the bench."""
    return f"""
.include {tester.FIXTURE.resolve()}
.include {Path('benches/mid_code.spice').resolve()}
{tone_sources(tones)}
vlop lop_source 0 dc 0 sin(0 {tester.lo_amplitude(tester.LO_DBM):.6g} {flo:.6g})
vlon lon_source 0 dc 0 sin(0 {-tester.lo_amplitude(tester.LO_DBM):.6g} {flo:.6g})
rlop lop_source lop 50
rlon lon_source lon 50
cflag_i flag_i 0 10f
cflag_q flag_q 0 10f
"""


def _levels(state):
    """Logic levels of the self-test pins, 1 or 0, for a state (selftest, couple, code_i, code_q)."""
    selftest, couple, code_i, code_q = state
    levels = {"selftest": selftest, "couple": couple}
    for channel, code in (("i", code_i), ("q", code_q)):
        if not 0 <= code <= TOP_CODE:
            raise MeasureError(f"code {code} of channel {channel} is outside 0 to {TOP_CODE}")
        for bit, pin in zip(range(CODE_BITS - 1, -1, -1), ZERO_PINS[channel]):
            levels[pin] = (code >> bit) & 1
    return levels


def fixed_inputs(states):
    """Self-test pins held by sources through the logic's source resistance. states lists
    (time, selftest, couple, code_i, code_q), the first at time 0; each later state is reached with
    100 ps edges."""
    if not states or states[0][0] != 0:
        raise MeasureError("the first state must start at time 0")
    lines = []
    for pin in INPUT_PINS:
        levels = [(time, "{vddd}" if _levels(state)[pin] else "0") for time, *state in states]
        points = [f"0 {levels[0][1]}"]
        for (_, before), (time, after) in zip(levels, levels[1:]):
            if after != before:
                points += [f"{time * 1e9:.4f}n {before}", f"{time * 1e9 + 0.1:.4f}n {after}"]
        source = f"pwl({' '.join(points)})" if len(points) > 1 else levels[0][1]
        lines.append(f"v{pin} {pin}_source 0 {source}")
        lines.append(f"r{pin} {pin}_source {pin} {tester.SOURCE_OHMS}")
    return "\n".join(lines)


def logic():
    """The self-test logic in d_cosim, its outputs on the self-test pins through bridges."""
    pins = INPUT_PINS + ["fail", "done"]
    bridged = " ".join(f"{pin}_bridge" for pin in pins)
    resistors = "\n".join(f"r{pin} {pin}_bridge {pin} {tester.SOURCE_OHMS}" for pin in INPUT_PINS)
    return f"""
vclock clock_level 0 pulse(0 1 0 100p 100p {CLOCK_PERIOD / 2 * 1e9 - 0.1:.4f}n {CLOCK_PERIOD * 1e9:.4f}n)
vreset reset_level 0 {tester.toggle_pwl([15e-9])}
vstart start_level 0 {tester.toggle_pwl([START - 10e-9, START + 10e-9])}
atester_in [clock_level reset_level start_level] [clk rst_n start] tester_adc
.model tester_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p

* The flags swing to VDDD, 1.08 V at the lowest
aflags [flag_i flag_q] [flag_i_logic flag_q_logic] flag_adc
.model flag_adc adc_bridge in_low=0.5 in_high=0.55 rise_delay=10p fall_delay=10p

aselftest [clk rst_n start flag_i_logic flag_q_logic] [{' '.join(f'{pin}_logic' for pin in pins)}] selftest_logic
.model selftest_logic d_cosim simulation="ivlng" sim_args=["{LOGIC_MODEL.name}"] delay=100p
abridge [{' '.join(f'{pin}_logic' for pin in pins)}] [{bridged}] logic_bridge
.model logic_bridge dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} t_rise=100p t_fall=100p
{resistors}
rfail fail_bridge fail {tester.SOURCE_OHMS}
rdone done_bridge done {tester.SOURCE_OHMS}
cfail fail 0 10f
cdone done 0 10f
"""


def channel_output(data, channel):
    positive, negative = CHANNEL_NETS[channel]
    return data[f"v({positive})"] - data[f"v({negative})"]


def read_before(data, channel, time):
    """A channel's differential output over READ_TIME before a time."""
    return window_mean(data["time"], channel_output(data, channel), time - READ_GUARD - READ_TIME,
                       time - READ_GUARD)


def codes_at(data, time, vddd):
    t = data["time"]
    return {channel: decode_code([float(np.interp(time, t, data[f"v({pin})"])) for pin in ZERO_PINS[channel]], vddd)
            for channel in CHANNELS}


def _next_change(data, vddd, after, stop):
    """First time after `after` at which a zero pin or couple moves."""
    times = []
    for pin in ZERO_PINS["i"] + ZERO_PINS["q"] + ["couple"]:
        level = float(np.interp(after, data["time"], data[f"v({pin})"])) > vddd / 2
        try:
            times.append(first_crossing(data["time"], data[f"v({pin})"], vddd / 2, after, rising=not level))
        except MeasureError:
            continue
    times = [time for time in times if time < stop]
    if not times:
        raise MeasureError(f"no self-test pin moved between {after * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return min(times)


def sequence(data, vddd):
    """Check a self-test run and read it.

    done must rise within SEQUENCE_CLOCKS clocks of start, the coupling must close once and open
    again, and the codes must step from each channel's zero to zero + TRIP and to zero + 1 - TRIP.
    Returns fail and, per channel, the zero, its reading with the coupling closed less that with
    it open, the trip voltage between the two decision codes and the reading in dB against it.
    """
    t = data["time"]
    done_at = first_crossing(t, data["v(done)"], vddd / 2, START)
    if done_at > DONE_BY:
        raise MeasureError(f"done rose at {done_at * 1e9:.1f} ns, after {DONE_BY * 1e9:.1f} ns")
    closed_at = first_crossing(t, data["v(couple)"], vddd / 2, START)
    opened_at = first_crossing(t, data["v(couple)"], vddd / 2, closed_at, rising=False)
    up_at = _next_change(data, vddd, closed_at + 1e-9, opened_at)
    down_at = _next_change(data, vddd, up_at + 1e-9, opened_at)
    end_at = _next_change(data, vddd, down_at + 1e-9, opened_at + 1e-9)

    zero = codes_at(data, (closed_at + up_at) / 2, vddd)
    # The last search step sets the zero on the edge that closes the coupling, so the open
    # reading is taken at the code under test and moved to the zero by the measured LSB.
    tested = codes_at(data, closed_at - READ_GUARD, vddd)
    up = codes_at(data, (up_at + down_at) / 2, vddd)
    down = codes_at(data, (down_at + end_at) / 2, vddd)
    result = {"fail": int(float(np.interp(t[-1], t, data["v(fail)"])) > vddd / 2)}
    for channel in CHANNELS:
        expected = (min(zero[channel] + TRIP_LSB, TOP_CODE), max(zero[channel] + 1 - TRIP_LSB, 0))
        if (up[channel], down[channel]) != expected:
            raise MeasureError(f"channel {channel} stepped from zero {zero[channel]} to {up[channel]} and "
                               f"{down[channel]}, not {expected[0]} and {expected[1]}")
        opened = read_before(data, channel, closed_at)
        closed = read_before(data, channel, up_at)
        above = read_before(data, channel, down_at)
        below = read_before(data, channel, end_at)
        lsb = (below - above) / (up[channel] - down[channel])
        if lsb <= 0:
            raise MeasureError(f"channel {channel} did not fall as its code rose ({above:.4g} V at code "
                               f"{up[channel]}, {below:.4g} V at {down[channel]})")
        trip = (TRIP_LSB - 0.5) * lsb
        opened -= (zero[channel] - tested[channel]) * lsb
        result[channel] = {"zero": zero[channel], "lsb": lsb, "trip": trip, "reading": closed - opened,
                           "reading_db": reading_db(closed - opened, trip)}
    return result


def run_sequence(bench, name, flo, tones=()):
    """One self-test from start to done on the macro, with tones at the RF port."""
    highest = max([flo] + [frequency for frequency, _, _ in tones])
    data = bench.run(name, macro(flo, tones) + logic(), tester.transient(SEQUENCE_STOP, highest),
                     LOGIC_VECTORS + CHANNEL_VECTORS, cosim=LOGIC_MODEL)
    result = sequence(data, bench.vddd)
    for channel in CHANNELS:
        reading = result[channel]
        print(f"{name}: channel {channel} zero {reading['zero']}, LSB {reading['lsb'] * 1e3:.3f} mV, reading "
              f"{reading['reading'] * 1e3:+.3f} mV, {reading['reading_db']:.2f} dB against the trip", flush=True)
    print(f"{name}: fail = {result['fail']}", flush=True)
    return result


def coupling_reading(bench, name, flo, tones, close_at=25e-9, stop=45e-9):
    """Each channel's output with the coupling closed less that with it open, both at the middle
    code, from one fixed-code run with tones at the RF port."""
    states = [(0, 1, 0, MIDDLE_CODE, MIDDLE_CODE), (close_at, 1, 1, MIDDLE_CODE, MIDDLE_CODE)]
    highest = max([flo] + [frequency for frequency, _, _ in tones])
    data = bench.run(name, macro(flo, tones) + fixed_inputs(states), tester.transient(stop, highest),
                     CHANNEL_VECTORS, shunt=True)
    return {channel: read_before(data, channel, stop) - read_before(data, channel, close_at)
            for channel in CHANNELS}


def worst_reading_db(result):
    return max(result[channel]["reading_db"] for channel in CHANNELS)


def amplitude_at_port(dbm):
    """Peak fLO voltage at the RF port for a power in dBm into the port's 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))
