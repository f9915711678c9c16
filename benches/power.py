"""Supply power after the production trim with the LO on, and at code 0."""

from measure import print_figure

from benches import tester
from benches.spice import Bench, main_guard

FRF = tester.TRIM_RF_HZ
FLO = tester.TRIM_LO_HZ
WINDOW = (tester.TRIM_END, tester.TRIM_END + 2e-9)
CODE0_WINDOW = (2e-9, 4e-9)


def main():
    bench = Bench()
    data = bench.run("trim", tester.macro(FRF, FLO) + tester.sar(), tester.transient(WINDOW[1], FRF),
                     tester.VECTORS, cosim=tester.LOGIC_MODEL)
    code = tester.latched_code(data, bench.vddd, WINDOW)
    trimmed = tester.supply_mw(data, bench.vdd, WINDOW)

    data = bench.run("code0", tester.macro(FRF, FLO) + tester.fixed_code(0),
                     tester.transient(CODE0_WINDOW[1], FRF), ["i(vdd)"])
    print("supply_mw is the VDD power of the macro after the trim, with the LO on. The trim logic runs in "
          "d_cosim, so its VDDD power is not in this figure.", flush=True)
    print_figure("supply_mw", trimmed)
    print_figure("supply_code0_mw", tester.supply_mw(data, bench.vdd, CODE0_WINDOW))
    print_figure("code", code)


if __name__ == "__main__":
    main_guard(main)
