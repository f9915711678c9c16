"""Trim by the logic against an exhaustive sweep of the 32 codes, and the tail settling time at the process corners."""

import numpy as np

from measure import print_figure, settle_time

from benches import tester
from benches.spice import Bench, main_guard

FRF = tester.TRIM_RF_HZ
FLO = tester.TRIM_LO_HZ
TARGET_DB = tester.TARGET_DBM - tester.RF_DBM
STEP_AT = 2e-9
SETTLE_STOP = 56e-9
SETTLE_TOLERANCE_DB = 0.02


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
    settled = None
    if bench.seed is None:
        step = tester.fixed_code(0, then=16, at=STEP_AT)
        data = bench.run("settle", tester.macro(FRF, FLO) + step, tester.transient(SETTLE_STOP, FRF),
                         ["v(ifp)", "v(ifn)"])
        ends = np.arange(STEP_AT + 2e-9, SETTLE_STOP + 1e-12, 2e-9)
        gains_after = [tester.gain_db(data, FRF, FLO, (end - 2e-9, end)) for end in ends]
        settled = settle_time(ends, np.array(gains_after), STEP_AT, SETTLE_TOLERANCE_DB, 3)

    print_figure("code_error_lsb", abs(code - best))
    print_figure("code", code)
    print_figure("best_code", best)
    if settled is None:
        print(f"no settling run in mismatch sample {bench.seed}", flush=True)
    else:
        print_figure("settle_ns", settled * 1e9)


if __name__ == "__main__":
    main_guard(main)
