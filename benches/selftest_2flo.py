"""The self-test against 2 fLO: a -30 dBm tone at twice the LO at the RF port. A healthy macro
carries about as much 2 fLO of its own, which the tone adds to or cancels, so the channels are
read at four phases 90 degrees apart and the whole sequence runs at the phase of the largest
reading."""

from measure import print_figure, reading_db

from benches import leak_tester
from benches.spice import Bench, main_guard

PHASES = (0, 90, 180, 270)


def main():
    bench = Bench()
    flo = leak_tester.TEST_LO_HZ
    readings = {}
    for phase in PHASES:
        readings[phase] = leak_tester.coupling_reading(bench, f"reading_phase{phase}", flo,
                                                       [(2 * flo, leak_tester.SECOND_HARMONIC_DBM, phase)])
    largest = max(PHASES, key=lambda phase: max(abs(value) for value in readings[phase].values()))

    result = leak_tester.run_sequence(bench, f"sequence_phase{largest}", flo,
                                      [(2 * flo, leak_tester.SECOND_HARMONIC_DBM, largest)])
    worst = []
    for phase in PHASES:
        value = max(reading_db(readings[phase][channel], result[channel]["trip"])
                    for channel in leak_tester.CHANNELS)
        print_figure(f"reading_phase{phase}_db", value)
        worst.append(value)
    print_figure("largest_phase", largest)
    print_figure("reading_db", max(worst))
    print_figure("flags", result["fail"])


if __name__ == "__main__":
    main_guard(main)
