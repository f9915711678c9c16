"""Trim by the logic against an exhaustive sweep of the 32 codes, and the tail settling time."""

import numpy as np

from measure import differential_tone_power_dbm, print_figure, settle_time, tone

from benches import tester
from benches.spice import Bench, main_guard

FRF = 6.5e9
FLO = 6.0e9
TARGET_DB = tester.TARGET_DBM - tester.RF_DBM
SWEEP_WINDOW = (6e-9, 8e-9)
STEP_AT = 6e-9
SETTLE_STOP = 60e-9
SETTLE_TOLERANCE_DB = 0.02


def code_step(before, after):
    """T[4:0] moving from one code to another at STEP_AT with 100 ps edges."""
    lines = []
    for bit, pin in zip(range(4, -1, -1), tester.PINS):
        start = "{vddd}" if (before >> bit) & 1 else "0"
        end = "{vddd}" if (after >> bit) & 1 else "0"
        lines.append(f"v{pin} {pin}_source 0 pwl(0 {start} {STEP_AT * 1e9:g}n {start} "
                     f"{STEP_AT * 1e9 + 0.1:g}n {end})")
        lines.append(f"r{pin} {pin}_source {pin} {tester.SOURCE_OHMS}")
    lines.append("vdone done 0 {vddd}")
    return "\n".join(lines)


def main():
    bench = Bench()
    data = bench.run("trim", tester.macro(FRF, FLO) + tester.sar(), tester.transient(tester.TRIM_END),
                     tester.VECTORS, cosim=True)
    code = tester.latched_code(data, bench.vddd)

    gains = []
    for sweep in range(32):
        data = bench.run(f"code{sweep:02d}", tester.macro(FRF, FLO) + tester.fixed_code(sweep),
                         tester.transient(SWEEP_WINDOW[1]), ["v(ifp)", "v(ifn)"])
        gains.append(tester.gain_db(data, FRF, FLO, SWEEP_WINDOW))
        print(f"code {sweep:2d}: {gains[-1]:.3f} dB", flush=True)
    best = int(np.argmin(np.abs(np.array(gains) - TARGET_DB)))

    data = bench.run("settle", tester.macro(FRF, FLO) + code_step(0, 16), tester.transient(SETTLE_STOP),
                     ["v(ifp)", "v(ifn)"])
    ends = np.arange(STEP_AT + 2e-9, SETTLE_STOP + 1e-12, 2e-9)
    powers = []
    for end in ends:
        window = (end - 2e-9, end)
        positive = tone(data["time"], data["v(ifp)"], tester.IF_HZ, *window, points=1664)
        negative = tone(data["time"], data["v(ifn)"], tester.IF_HZ, *window, points=1664)
        powers.append(differential_tone_power_dbm(positive, negative, 100.0))
    settled = settle_time(ends, np.array(powers), STEP_AT, SETTLE_TOLERANCE_DB, 3)

    print_figure("code_error_lsb", abs(code - best))
    print_figure("code", code)
    print_figure("best_code", best)
    print_figure("settle_ns", settled * 1e9)


if __name__ == "__main__":
    main_guard(main)
