"""Supply power after the production trim with the LO on, and at code 0."""

from measure import print_figure

from benches import tester
from benches.spice import Bench, main_guard

FRF = 6.5e9
FLO = 6.0e9
# Self-heating settles the supply to within 0.01 mW some 20 ns after a run starts at its code.
TRIMMED_WINDOW = (20e-9, 30e-9)
CODE0_WINDOW = (6e-9, 8e-9)


def main():
    bench = Bench()
    code = tester.production_trim(bench)
    data = bench.run("trimmed", tester.macro(FRF, FLO) + tester.fixed_code(code),
                     tester.transient(TRIMMED_WINDOW[1]), ["i(vdd)"])
    trimmed = tester.supply_mw(data, bench.vdd, TRIMMED_WINDOW)

    data = bench.run("code0", tester.macro(FRF, FLO) + tester.fixed_code(0), tester.transient(CODE0_WINDOW[1]),
                     ["i(vdd)"])
    print("supply_mw is the VDD power of the macro after the trim, with the LO on. The trim logic runs in "
          "Icarus, so its VDDD power is not in this figure.", flush=True)
    print_figure("supply_mw", trimmed)
    print_figure("supply_code0_mw", tester.supply_mw(data, bench.vdd, CODE0_WINDOW))
    print_figure("code", code)


if __name__ == "__main__":
    main_guard(main)
