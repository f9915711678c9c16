"""The LO-leakage self-test on a healthy macro: one sequence with its zero, the detector's off
current and an estimate of its decision noise."""

import math

import numpy as np

from measure import MeasureError, print_figure, read_wrdata, window_mean

from benches import leak_tester, tester
from benches.spice import Bench, main_guard

OFF_STOP = 20e-9
OFF_WINDOW = (10e-9, 20e-9)
# The zero cancels what moves slower than the sequence, so the decision sees noise above about
# 1 / (200 ns).
NOISE_FROM_HZ = 5e6
NOISE_TO_HZ = 20e9


def detector_alone(inputs, lo=True):
    """The detector alone on its own supply, its RF pin on 50 ohm and the LO at 0 dBm at 6.0 GHz,
    or static."""
    flo = leak_tester.TEST_LO_HZ
    amplitude = tester.lo_amplitude(tester.LO_DBM) if lo else 0.0
    pins = " ".join(leak_tester.INPUT_PINS)
    return f"""
vdd vdd 0 {{vdd}}
vvddd vddd 0 {{vddd}}
xdetector rf lop lon {pins} flag_i flag_q vdd vddd 0 {leak_tester.DETECTOR_NETLIST}
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50
vlop lop_source 0 dc 0 sin(0 {amplitude:.6g} {flo:.6g})
vlon lon_source 0 dc 0 sin(0 {-amplitude:.6g} {flo:.6g})
rlop lop_source lop 50
rlon lon_source lon 50
cflag_i flag_i 0 10f
cflag_q flag_q 0 10f
{inputs}
"""


def off_current_ua(bench):
    """Mean current from VDD into the detector with the self-test off, over whole LO periods."""
    inputs = leak_tester.fixed_inputs([(0, 0, 0, 0, 0)])
    data = bench.run("off", detector_alone(inputs), tester.transient(OFF_STOP, leak_tester.TEST_LO_HZ),
                     ["i(vdd)", "v(flag_i)", "v(flag_q)"])
    for flag in ("flag_i", "flag_q"):
        level = float(np.max(np.abs(data[f"v({flag})"][data["time"] >= OFF_WINDOW[0]])))
        if level > 0.1 * bench.vddd:
            raise MeasureError(f"{flag} reached {level:.3f} V with the self-test off")
    return -window_mean(data["time"], data["i(vdd)"], *OFF_WINDOW) * 1e6


def decision_noise_v(bench):
    """RMS noise of channel I's output from NOISE_FROM_HZ up, with the coupling closed and no LO.

    The quads sit balanced with the LO static, which is the noisiest state they pass through.
    """
    inputs = leak_tester.fixed_inputs([(0, 1, 1, leak_tester.MIDDLE_CODE, leak_tester.MIDDLE_CODE)])
    body = detector_alone(inputs, lo=False)
    # The bench's save list holds no noise vectors, and ngspice then skips the analysis
    control = "\n".join([
        "save all",
        f"noise v(xdetector.channel_ip, xdetector.channel_in) vrf dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata decision_noise.txt onoise_spectrum",
        # A short transient gives the temperature and supply that every run reports
        "tran 10p 100p",
    ])
    bench.run("noise", body, control, [], klu=False)
    data = read_wrdata(bench.folder / "noise" / "decision_noise.txt", ["onoise_spectrum"])
    frequency = data["frequency"]
    density = np.abs(data["onoise_spectrum"])
    return math.sqrt(float(np.sum(np.diff(frequency) * (density[1:] ** 2 + density[:-1] ** 2) / 2)))


def main():
    bench = Bench()
    result = leak_tester.run_sequence(bench, "sequence", leak_tester.TEST_LO_HZ)
    for channel in leak_tester.CHANNELS:
        reading = result[channel]
        print_figure(f"reading_{channel}_db", reading["reading_db"])
        print_figure(f"zero_{channel}", reading["zero"])
        print_figure(f"trip_{channel}_mv", reading["trip"] * 1e3)
    print_figure("reading_db", leak_tester.worst_reading_db(result))
    print_figure("fail", result["fail"])

    print_figure("off_current_ua", off_current_ua(bench))

    noise = decision_noise_v(bench)
    trip = min(result[channel]["trip"] for channel in leak_tester.CHANNELS)
    print_figure("decision_noise_uv", noise * 1e6)
    print_figure("noise_to_trip_db", 20 * math.log10(noise / trip))


if __name__ == "__main__":
    main_guard(main)
