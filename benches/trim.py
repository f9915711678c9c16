"""Trim by the logic against an exhaustive sweep of the 32 codes, and the tail settling time at the process corners."""

import numpy as np

from measure import print_figure, settle_time

from benches import tester
from benches.spice import Bench, main_guard

FRF = tester.TRIM_RF_HZ
FLO = tester.TRIM_LO_HZ
TARGET_DB = tester.TARGET_DBM - tester.RF_DBM
STEP_AT = 2e-9
SETTLE_TOLERANCE_DB = 0.02
READING = 2e-9

# The tail decays by about 13 ns (VBIAS against QREF). The run goes on 150 ns past the step and takes
# its final value from the last 20 ns, and a settle time less than three time constants before the
# record's end fails, since its final value would still be moving.
SETTLE_STOP = STEP_AT + 150e-9
SETTLE_FINAL = 10
SETTLE_MARGIN = 40e-9

# The tester reads over this span after each code step.
TESTER_READ = (tester.STEP - tester.CLOCK_PERIOD, tester.STEP - tester.CLOCK_PERIOD + tester.DETECT_WINDOW)


def main():
    bench = Bench()
    data = bench.run("trim", tester.macro(FRF, FLO) + tester.sar(), tester.transient(tester.TRIM_END, FRF),
                     tester.VECTORS, cosim=tester.LOGIC_MODEL)
    code = tester.latched_code(data, bench.vddd)

    gains = []
    for sweep in range(32):
        gains.append(tester.trim_gain_db(tester.trim_run(bench, f"code{sweep:02d}", sweep)))
        print(f"code {sweep:2d}: {gains[-1]:.3f} dB", flush=True)
    best = int(np.argmin(np.abs(np.array(gains) - TARGET_DB)))

    # The tester's step length follows the process corners, so a mismatch sample skips the settling run.
    settled = residual = None
    if bench.seed is None:
        step = tester.fixed_code(0, then=16, at=STEP_AT)
        data = bench.run("settle", tester.macro(FRF, FLO) + step, tester.transient(SETTLE_STOP, FRF),
                         ["v(ifp)", "v(ifn)"])
        ends = np.arange(STEP_AT + READING, SETTLE_STOP + 1e-12, READING)
        gains_after = np.array([tester.gain_db(data, FRF, FLO, (end - READING, end)) for end in ends])
        settled = settle_time(ends, gains_after, STEP_AT, SETTLE_TOLERANCE_DB, SETTLE_FINAL, SETTLE_MARGIN)

        # IF power over the tester's reading against its settled value
        after = ends - STEP_AT
        read = (after > TESTER_READ[0] + READING / 2) & (after < TESTER_READ[1] + READING / 2)
        residual = np.mean(gains_after[read]) - np.mean(gains_after[-SETTLE_FINAL:])

    print_figure("code_error_lsb", abs(code - best))
    print_figure("code", code)
    print_figure("best_code", best)
    if settled is None:
        print(f"no settling run in mismatch sample {bench.seed}", flush=True)
    else:
        print_figure("settle_ns", settled * 1e9)
        print_figure("settle_residual_db", residual)


if __name__ == "__main__":
    main_guard(main)
