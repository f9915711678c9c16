"""Self-checking bench of the self-test logic against scripted comparators, in Icarus."""

from measure import print_figure

from benches.logic_bench import run_counts
from benches.spice import main_guard

SOURCES = ("benches/logic/selftest_bench.sv", "rtl/self_test.sv")
FIGURES = ("failures", "checks", "sequence_clocks")


def main():
    for name, value in run_counts("selftest_bench", SOURCES, FIGURES).items():
        print_figure(name, value, digits=10)


if __name__ == "__main__":
    main_guard(main)
