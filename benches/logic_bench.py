"""Self-checking bench of the trim logic around the real-number model, in Icarus."""

import os
import time
from pathlib import Path

from measure import MeasureError, parse_figures, print_figure

from benches.icarus import run_icarus
from benches.spice import main_guard

SOURCES = ("model/downmixer_model.sv", "benches/model/production_tester.sv", "benches/logic/logic_bench.sv",
           "rtl/trim_sar.sv")
FIGURES = ("failures", "checks")
SHOWN_FAILURES = 20


def run_folder(bench):
    """$SIGNOFF_DIR under signoff, build/logic/BENCH otherwise."""
    return Path(os.environ.get("SIGNOFF_DIR") or Path("build/logic") / bench).resolve()


def as_counts(figures):
    counts = {}
    for name, value in figures.items():
        if value < 0 or value != int(value):
            raise MeasureError(f"figure {name} = {value:g} is not a count")
        counts[name] = int(value)
    return counts


def read_counts(text, names):
    """Counts printed once each as 'name = N' in a bench's output."""
    return as_counts(parse_figures(text, names))


def run_counts(bench, sources, names, root=".", folder=None, plusargs=()):
    """Compile and run the Icarus bench whose top module is BENCH, show its failures and return its counts."""
    folder = run_folder(bench) if folder is None else Path(folder).resolve()
    started = time.monotonic()
    run_icarus(folder, bench, [Path(root) / source for source in sources], list(plusargs), names)
    seconds = time.monotonic() - started

    log = folder / f"{bench}.log"
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.startswith("FAIL ")]
    for line in failed[:SHOWN_FAILURES]:
        print(line)
    if len(failed) > SHOWN_FAILURES:
        print(f"{len(failed) - SHOWN_FAILURES} more failure lines in {log}")
    print(f"{bench}: compiled and ran in {seconds:.1f} s", flush=True)
    return read_counts(text, names)


def main():
    for name, value in run_counts("logic_bench", SOURCES, FIGURES).items():
        print_figure(name, value, digits=10)


if __name__ == "__main__":
    main_guard(main)
