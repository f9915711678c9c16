"""Phase sweep of the self-test logic on the leak detector's real-number model, in Icarus."""

import argparse
import math
import os
from pathlib import Path

from measure import MeasureError, print_figure
from measure.checks import parse_number

from benches.icarus import run_icarus
from benches.logic_bench import SHOWN_FAILURES
from benches.spice import main_guard

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("model/leak_detector_model.sv", "benches/model/selftest_sweep.sv", "rtl/self_test.sv")
TOP = "selftest_sweep"
CHANNELS = ("i", "q")
KEYS = ("gain_v_per_v", "phase_deg", "offset_v", "lsb_v")
FIGURES = ("failures", "checks", "trip_lowest_dbm", "trip_highest_dbm", "trip_spread_db", "offset_i_before_mv",
           "offset_q_before_mv", "offset_i_after_mv", "offset_q_after_mv", "zero_i_code", "zero_q_code")
COUNTS = ("failures", "checks", "zero_i_code", "zero_q_code")


def checked_parameters(parameters):
    """The parameters as {channel: {key: float}}, refused unless each channel has each key once and a positive LSB."""
    if not isinstance(parameters, dict) or sorted(parameters) != sorted(CHANNELS):
        raise MeasureError(f"the parameters need channels {' and '.join(CHANNELS)}, got {parameters!r}")
    checked = {}
    for channel in CHANNELS:
        given = parameters[channel]
        if not isinstance(given, dict) or sorted(given) != sorted(KEYS):
            raise MeasureError(f"channel {channel} needs exactly {', '.join(KEYS)}, got {given!r}")
        checked[channel] = {}
        for key in KEYS:
            value = given[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"{key} of channel {channel} is not a finite number: {value!r}")
            checked[channel][key] = float(value)
        if checked[channel]["lsb_v"] <= 0.0:
            raise MeasureError(f"lsb_v of channel {channel} must be positive, got {checked[channel]['lsb_v']!r}")
    return checked


def write_parameters(path, parameters):
    """The model's parameter file, one line 'KEY CHANNEL VALUE' for each channel and key."""
    checked = checked_parameters(parameters)
    lines = ["# Leak detector parameters for the self-test's phase sweep"]
    lines += [f"{key} {channel} {checked[channel][key]:.9e}" for channel in CHANNELS for key in KEYS]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path):
    """Parameters from a file in the model's format, with the same checks as the model's own load."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    parameters = {channel: {} for channel in CHANNELS}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or words[0] not in KEYS or words[1] not in CHANNELS:
            raise MeasureError(f"unknown or garbled line in {path}: {line!r}")
        key, channel, value = words
        if key in parameters[channel]:
            raise MeasureError(f"{path} gives {key} {channel} twice")
        parameters[channel][key] = parse_number(value, f"{key} {channel} in {path}")
    return checked_parameters(parameters)


def sweep(parameters, folder):
    """Write the parameter file in FOLDER, run the sweep there and return its figures.

    Counts come back as integers. A compile error, a $fatal, a missing or garbled figure fails.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = write_parameters(folder / "leak_detector.txt", parameters)
    figures = run_icarus(folder, TOP, [ROOT / source for source in SOURCES], [f"+parameters={path}"], FIGURES)

    log = folder / f"{TOP}.log"
    failed = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("FAIL ")]
    for line in failed[:SHOWN_FAILURES]:
        print(line)
    if len(failed) > SHOWN_FAILURES:
        print(f"{len(failed) - SHOWN_FAILURES} more failure lines in {log}")

    for name in COUNTS:
        value = figures[name]
        if value < 0 or value != int(value):
            raise MeasureError(f"figure {name} = {value:g} is not a count")
        figures[name] = int(value)
    if figures["failures"] != len(failed):
        raise MeasureError(f"the sweep counts {figures['failures']} failures but printed {len(failed)}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the self-test's phase sweep on a parameter file of the model.")
    parser.add_argument("parameters", help="parameter file of the leak detector model")
    parser.add_argument("--out", help="run folder, $SIGNOFF_DIR or build/logic/selftest_sweep by default")
    arguments = parser.parse_args()

    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / TOP)
    figures = sweep(read_parameters(arguments.parameters), folder)
    for name in FIGURES:
        print_figure(name, figures[name], digits=6)


if __name__ == "__main__":
    main_guard(main)
