"""The macro's logic, trim and self-test, through the kit's stock OpenROAD flow, then its route, timing and power figures."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from measure import MeasureError, print_figure
from measure.checks import parse_number

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "downmixer_logic"
TOOLS = ("make", "yosys", "openroad", "klayout")

# Liberty of each timing corner, in the platform's lib folder
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

_WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")


class FlowError(Exception):
    """A flow step that failed, or a figure that cannot be read from its report."""


def _number(token, where):
    try:
        return parse_number(token, where)
    except MeasureError as error:
        raise FlowError(str(error)) from error


def worst_slack_ns(text, side):
    """Worst slack from report_worst_slack, side 'max' (setup) or 'min' (hold)."""
    if side not in ("max", "min"):
        raise FlowError(f"side must be 'max' or 'min', got {side!r}")
    found = [match.group(2) for match in map(_WORST_SLACK.fullmatch, text.splitlines())
             if match and match.group(1) == side]
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    return _number(found[0], f"worst slack {side}")


def check_constraints(text):
    """Refuse a timing report in which check_setup warned, for example of an unconstrained endpoint."""
    warnings = [line.strip() for line in text.splitlines() if line.startswith("Warning")]
    if warnings:
        raise FlowError(f"the constraints are incomplete: {warnings[0]}")


def total_power_uw(text):
    """Total power from the Total row of report_power, in microwatts."""
    lines = text.splitlines()
    headings = [number for number, line in enumerate(lines) if line.split()[-2:] == ["Power", "(Watts)"]]
    if len(headings) != 1:
        raise FlowError(f"expected one power table headed in Watts, found {len(headings)}")
    rows = [line.split() for line in lines[headings[0]:] if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in the power table, found {len(rows)}")
    row = rows[0]
    if len(row) != 6 or not row[5].endswith("%"):
        raise FlowError(f"the power table's Total row does not read as four powers and a share: {' '.join(row)!r}")
    watts = _number(row[4], "total power")
    if watts < 0.0:
        raise FlowError(f"total power {watts} W is negative")
    return watts * 1e6


def metric(text, name):
    """One numeric entry of an ORFS metrics file, which must name it once."""
    pairs = []
    try:
        json.loads(text, object_pairs_hook=lambda items: pairs.extend(items) or dict(items))
    except json.JSONDecodeError as error:
        raise FlowError(f"the metrics file does not parse: {error}") from error
    values = [value for key, value in pairs if key == name]
    if len(values) != 1:
        raise FlowError(f"expected one {name} in the metrics file, found {len(values)}")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {name} is not a number: {value!r}")
    return value


def route_violations(text):
    """Violations left by the detailed router, from its metrics file."""
    value = metric(text, "detailedroute__route__drc_errors")
    if value != int(value) or value < 0:
        raise FlowError(f"route violation count {value!r} is not a count")
    return int(value)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"no OpenROAD-flow-scripts with the {PLATFORM} platform at {home}")
    return home


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")


def run(command, log, cwd, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = read(log).splitlines()
        errors = [line for line in lines if "[ERROR" in line] or [line for line in lines if "Error" in line]
        reason = errors[-1].strip() if errors else f"exit status {result.returncode}"
        raise FlowError(f"{Path(command[0]).name} failed ({reason}); see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    home = flow_home()
    check_tools()

    # Each run starts from an empty flow folder
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    environment = dict(os.environ, FLOW_HOME=str(home), PDK="ihp-sg13g2", TMPDIR="/tmp")

    start = time.monotonic()
    run(["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
         "FLOW_VARIANT=base", "NUM_CORES=2", "finish"], work / "flow.log", orfs, environment)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {(time.monotonic() - start) / 60:.1f} min wall, "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} min CPU", file=sys.stderr, flush=True)

    results = orfs / "results" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    reports = {}
    for corner, liberty in CORNER_LIBERTY.items():
        report = work / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")],
            work / f"timing_{corner}.log", work,
            dict(environment, TIMING_LIBERTY=str(home / "platforms" / PLATFORM / "lib" / liberty),
                 TIMING_RESULTS=str(results), TIMING_SDC=str(FLOW / "constraint.sdc"), TIMING_REPORT=str(report)))
        reports[corner] = read(report)
        check_constraints(reports[corner])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing: CPU time {usage.ru_utime + usage.ru_stime:.1f} s", flush=True)

    final = read(logs / "6_report.json")
    figures = {
        "route_violations": route_violations(read(logs / "5_2_route.json")),
        "setup_slack_slow_ns": worst_slack_ns(reports["slow"], "max"),
        "hold_slack_slow_ns": worst_slack_ns(reports["slow"], "min"),
        "setup_slack_fast_ns": worst_slack_ns(reports["fast"], "max"),
        "hold_slack_fast_ns": worst_slack_ns(reports["fast"], "min"),
        "vddd_power_uw": total_power_uw(reports["typical"]),
        "cell_count": metric(final, "finish__design__instance__count__stdcell"),
        "core_area_um2": metric(final, "finish__design__core__area"),
    }
    for name, value in figures.items():
        print_figure(name, value, digits=6)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, MeasureError) as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
