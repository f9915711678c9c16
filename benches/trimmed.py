"""Trim at the corner's process, 27 C and 2.5 V, then gains at the corner's own conditions."""

from measure import largest_deviation, print_figure

from benches import tester
from benches.spice import Bench, main_guard

# Dense sweep on multiples of 0.5 GHz up to 12 GHz with the row frequencies added. Those take the
# rows' own runs.
SWEEP = sorted({step * 0.5e9 for step in range(7, 25)} | {frequency for frequency, _ in tester.BAND})

# The specification's band, which flat_dense judges. The sweep above it is only drawn.
JUDGED_BAND = (3.1e9, 10.6e9)


def frequency_label(frequency):
    """Name of a frequency in figures, 3p1 for 3.1 GHz."""
    return f"{frequency / 1e9:.1f}".replace(".", "p")


def main():
    bench = Bench()
    code = tester.production_trim(bench)

    gains = {}
    for frf, label in tester.BAND:
        gains[label] = tester.gain_at(bench, f"gain_{label}", code, frf)
    untrimmed = {mid: tester.gain_at(bench, f"untrimmed_code{mid}", mid, 6.5e9) for mid in (16, 0, 31)}

    sweep = {frf: gains[label] for frf, label in tester.BAND}
    for frf in SWEEP:
        if frf not in sweep:
            sweep[frf] = tester.gain_at(bench, f"band_{frequency_label(frf)}", code, frf)

    print_figure("gain_6p5_db", gains["6p5"])
    for label in ("3p1", "4p5", "8p5", "10p6"):
        print_figure(f"dev_{label}_db", gains[label] - gains["6p5"])
    print_figure("dense_dev_db", largest_deviation(sweep, gains["6p5"], *JUDGED_BAND))
    print_figure("code", code)
    print_figure("untrimmed_6p5_db", untrimmed[16])
    print_figure("gain_code0_6p5_db", untrimmed[0])
    print_figure("gain_code31_6p5_db", untrimmed[31])
    for frf in SWEEP:
        print_figure(f"band_{frequency_label(frf)}_db", sweep[frf])


if __name__ == "__main__":
    main_guard(main)
