"""CPU time of the sign-off benches from their run logs, and of a whole CI run."""

import argparse
import re
import sys
from pathlib import Path

from .checks import MeasureError, parse_number

# A command bench prints one such line for each run it makes, ngspice, Icarus or the flow.
_COMMAND_LINE = re.compile(r".*\bCPU time (\S+) s")
# A deck prints ngspice's rusage totalcputime, which this build gives as elapsed time.
_DECK_LINE = re.compile(r"Total (?:CPU|elapsed) time \(seconds\) = (\S+)")
_TIMES_FIELD = re.compile(r"(\d+)m(\d+(?:\.\d*)?)s")


def command_cpu(text, where):
    """Sum of the CPU lines in a command bench's log. A log without one, or with a garbled one, fails."""
    values = []
    for line in text.splitlines():
        if "CPU time" not in line:
            continue
        match = _COMMAND_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{where}: garbled CPU line {line.strip()!r}")
        values.append(parse_number(match.group(1), f"{where}, CPU line"))
    if not values:
        raise MeasureError(f"{where}: no CPU line")
    return sum(values)


def deck_cpu(text, where):
    """The one rusage line of a deck's log."""
    lines = [line.strip() for line in text.splitlines() if re.match(r"\s*Total (CPU|elapsed) time\b", line)]
    if len(lines) != 1:
        raise MeasureError(f"{where}: expected one rusage time line, found {len(lines)}")
    match = _DECK_LINE.fullmatch(lines[0])
    if not match:
        raise MeasureError(f"{where}: garbled rusage line {lines[0]!r}")
    return parse_number(match.group(1), f"{where}, rusage line")


def run_cpu(folder):
    """CPU seconds of one run folder of a bench, at one corner or sample."""
    for name, reader in (("command.log", command_cpu), ("run.log", deck_cpu)):
        if (folder / f"{name}.cmd").is_file():
            log = folder / name
            try:
                text = log.read_text(errors="replace")
            except OSError as error:
                raise MeasureError(f"cannot read {log}: {error.strerror}") from error
            return reader(text, str(log))
    raise MeasureError(f"{folder} holds no command.log.cmd or run.log.cmd")


def spec_cpu(spec):
    """{bench: (runs, CPU seconds)} over the run folders under a spec folder."""
    sums = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise MeasureError(f"{bench} holds no run")
        sums[bench.name] = (len(runs), sum(run_cpu(run) for run in runs))
    return sums


def results_cpu(results):
    """[(part, bench, runs, CPU seconds)] of a signoff run or sim folder: its spec runs, then each fault's reruns."""
    results = Path(results)
    if not (results / "report.json").is_file() and not (results / "spec").is_dir():
        raise MeasureError(f"{results} holds neither the report.json nor the spec folder of a signoff run")
    rows = []
    if (results / "spec").is_dir():
        rows += [("spec", bench, runs, cpu) for bench, (runs, cpu) in spec_cpu(results / "spec").items()]
    faults = results / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            spec = fault / "run" / "spec"
            if spec.is_dir():
                rows += [(f"fault {fault.name}", bench, runs, cpu) for bench, (runs, cpu) in spec_cpu(spec).items()]
    return rows


def shell_times_cpu(text):
    """User and system seconds from the two lines of bash's times: the shell's own, then its children's."""
    lines = [line for line in text.splitlines() if line.strip()]
    fields = [_TIMES_FIELD.fullmatch(field) for line in lines for field in line.split()]
    if len(lines) != 2 or len(fields) != 4 or not all(fields):
        raise MeasureError(f"garbled output of times: {text!r}")
    seconds = [int(match.group(1)) * 60 + parse_number(match.group(2), "times") for match in fields]
    return seconds[0] + seconds[2], seconds[1] + seconds[3]


def summary(folders, times=None):
    """Text table of each bench's CPU per configuration, and the CI run's own total when times is given."""
    lines = ["| Configuration | Part | Bench | Runs | CPU (s) |", "|---|---|---|---:|---:|"]
    total = 0.0
    for folder in folders:
        for part, bench, runs, cpu in results_cpu(folder):
            lines.append(f"| {Path(folder).name} | {part} | {bench} | {runs} | {cpu:.1f} |")
            total += cpu
    lines.append(f"Benches in all: {total:.0f} CPU s ({total / 60:.1f} min)")
    if times is not None:
        user, system = shell_times_cpu(times)
        lines.append(f"Whole CI run: {user + system:.0f} CPU s ({(user + system) / 60:.1f} min), "
                     f"{user:.0f} s user and {system:.0f} s system")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", nargs="+", type=Path, help="result folders of signoff runs")
    parser.add_argument("--times", type=Path, help="file holding the output of bash's times")
    options = parser.parse_args(arguments)
    try:
        times = None if options.times is None else options.times.read_text()
        print(summary(options.results, times))
    except (MeasureError, OSError) as error:
        sys.exit(f"cpu: {error}")


if __name__ == "__main__":
    main()
