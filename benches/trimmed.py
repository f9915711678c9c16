"""Trim at the corner's process, 27 C and 2.5 V, then gains at the corner's own conditions."""

from measure import print_figure

from benches import tester
from benches.spice import Bench, main_guard

TRIM_TEMP = 27.0
TRIM_VDD = 2.5
SETTLE = 6e-9

# RF frequency, printed name and window length holding whole RF, LO and IF periods
BAND = [
    (3.1e9, "3p1", 10e-9),
    (4.5e9, "4p5", 2e-9),
    (6.5e9, "6p5", 2e-9),
    (8.5e9, "8p5", 2e-9),
    (10.6e9, "10p6", 10e-9),
]


def gain_at(bench, name, code, frf, window_length):
    flo = frf - tester.IF_HZ
    window = (SETTLE, SETTLE + window_length)
    data = bench.run(name, tester.macro(frf, flo) + tester.fixed_code(code), tester.transient(window[1]),
                     ["v(ifp)", "v(ifn)"])
    return tester.gain_db(data, frf, flo, window)


def main():
    bench = Bench()
    data = bench.run("trim", tester.macro(6.5e9, 6.0e9) + tester.sar(), tester.transient(tester.TRIM_END),
                     tester.VECTORS, temp=TRIM_TEMP, vdd=TRIM_VDD, cosim=True)
    code = tester.latched_code(data, bench.vddd)

    gains = {}
    for frf, label, window_length in BAND:
        gains[label] = gain_at(bench, f"gain_{label}", code, frf, window_length)
    untrimmed = {mid: gain_at(bench, f"untrimmed_code{mid}", mid, 6.5e9, 2e-9) for mid in (16, 0, 31)}

    print_figure("gain_6p5_db", gains["6p5"])
    for label in ("3p1", "4p5", "8p5", "10p6"):
        print_figure(f"dev_{label}_db", gains[label] - gains["6p5"])
    print_figure("code", code)
    print_figure("untrimmed_6p5_db", untrimmed[16])
    print_figure("gain_code0_6p5_db", untrimmed[0])
    print_figure("gain_code31_6p5_db", untrimmed[31])


if __name__ == "__main__":
    main_guard(main)
