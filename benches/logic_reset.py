"""Reset of the trim logic from unknown inputs, in Icarus."""

from measure import print_figure

from benches.logic_bench import run_counts
from benches.spice import main_guard

SOURCES = ("benches/logic/logic_reset.sv", "rtl/trim_sar.sv")
FIGURES = ("unknown_outputs",)


def main():
    for name, value in run_counts("logic_reset", SOURCES, FIGURES).items():
        print_figure(name, value, digits=10)


if __name__ == "__main__":
    main_guard(main)
