"""Icarus runs of the model and logic benches."""

import subprocess
from pathlib import Path

from measure import MeasureError, parse_figures

from benches.spice import children_cpu

IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]

# A hang guard only. Every bench ends by $finish at a fixed simulated time.
HANG_SECONDS = 1800


def run_icarus(folder, top, sources, plusargs, names):
    """Compile and run one SystemVerilog bench in its own folder and return its named figures.

    A compile error, a $fatal, a non-zero exit or a missing, repeated or garbled figure fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(source).resolve() for source in sources]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source} is missing")

    binary = folder / f"{top}.vvp"
    compile_log = folder / f"{top}.compile.log"
    before = children_cpu()
    with open(compile_log, "w") as log:
        result = subprocess.run(["iverilog", *IVERILOG_FLAGS, "-s", top, "-o", str(binary), *map(str, sources)],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{top} did not compile: {compile_log.read_text(errors='replace').strip()[:300]}")

    run_log = folder / f"{top}.log"
    try:
        with open(run_log, "w") as log:
            result = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{top} hung for {HANG_SECONDS} s") from error
    print(f"icarus {top}: CPU time {children_cpu() - before:.1f} s", flush=True)
    text = run_log.read_text(errors="replace")
    if result.returncode != 0 or "FATAL" in text.upper() or "$finish called" not in text:
        lines = [line for line in text.splitlines() if line.strip()]
        raise MeasureError(f"{top} failed (exit {result.returncode}): {' | '.join(lines[-3:])}")
    return parse_figures(text, names)
