"""Whole macro on transistors: production trim by the logic, then the IF tone and the LO leak at the IF load."""

from measure import differential_component_dbm, print_figure

from benches import tester
from benches.spice import Bench, main_guard

FRF = tester.TRIM_RF_HZ
FLO = tester.TRIM_LO_HZ
IF_WINDOW = (tester.TRIM_END + 10e-9, tester.TRIM_END + 12e-9)


def main():
    bench = Bench()
    data = bench.run(
        "system",
        tester.macro(FRF, FLO) + tester.sar(),
        tester.transient(IF_WINDOW[1], FRF),
        tester.VECTORS,
        cosim=tester.LOGIC_MODEL,
    )
    code = tester.latched_code(data, bench.vddd, IF_WINDOW)
    gain = tester.gain_db(data, FRF, FLO, IF_WINDOW)
    lo_leak = differential_component_dbm(data["time"], data["v(ifp)"], data["v(ifn)"], FLO, *IF_WINDOW,
                                         tester.LOAD_OHMS)
    print_figure("if_dbm", tester.RF_DBM + gain)
    print_figure("gain_db", gain)
    print_figure("lo_if_dbm", lo_leak)
    print_figure("code", code)
    print_figure("done", 1)


if __name__ == "__main__":
    main_guard(main)
