"""Deck assembly and ngspice runs for the command benches."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, read_wrdata

TRUNCATION_TOLERANCE = 20

# Lines of an ngspice log that void a run. Warnings are kept in the log and read by people.
_FATAL = re.compile(r"^\s*(error|fatal|.*\berror:|.*simulation interrupted|.*timestep too small)", re.IGNORECASE)


def _require(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"environment variable {name} is not set; run the bench through signoff")
    return value


def top_netlist(arguments=None):
    """The variant's downmixer netlist, which the configuration names after --top."""
    parser = argparse.ArgumentParser(description="a command bench of the downmixer")
    parser.add_argument("--top", required=True, type=Path, help="the variant's downmixer netlist")
    return parser.parse_args(arguments).top


def children_cpu():
    """User and system CPU seconds of the processes that this one has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench:
    """The corner that signoff gives a command bench, and its run folders."""

    def __init__(self):
        self.root = Path.cwd()
        self.top = self.root / top_netlist()
        self.folder = Path(_require("SIGNOFF_DIR"))
        self.header = Path(_require("SIGNOFF_HEADER"))
        self.netlist = Path(_require("SIGNOFF_NETLIST"))
        self.corner = _require("SIGNOFF_CORNER")
        self.vdd = float(_require("SIGNOFF_VDD"))
        self.temp = float(_require("SIGNOFF_TEMP"))
        self.vddd = float(_require("SIGNOFF_VDDD"))
        # Seed of a mismatch sample, None at a process corner
        self.seed = os.environ.get("SIGNOFF_SEED") or None
        for path in (self.header, self.netlist, self.top):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")
        self.runs = []

    def run(self, name, body, control, vectors, temp=None, vdd=None, cosim=None, klu=True, shunt=False):
        """Run one fresh deck and return its wrdata vectors.

        temp and vdd override the corner's own, as the trim conditions need. cosim names
        the Icarus build of the logic for d_cosim, klu=False keeps the default solver,
        which .noise needs, and shunt puts 1 Tohm from every node to ground. The deck
        always reports the temperature and supply that ngspice used.
        """
        vectors = list(dict.fromkeys(vectors + ["v(temperature_used)", "v(vdd)"]))
        if name in self.runs:
            raise MeasureError(f"run {name} was asked for twice")
        self.runs.append(name)
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        # KLU solves the larger core about a quarter faster, with the IF and LO tones equal to eight
        # digits. The noise deck keeps the default solver, since KLU breaks .noise.
        # A truncation tolerance of 20 lets the step limit of 1/(20 f) govern the step. At the default
        # of 7 the error estimate held 6.5 GHz runs near 5 ps and rejected steps above it.
        overrides = [".options klu"] if klu else []
        overrides.append(f".options trtol={TRUNCATION_TOLERANCE}")
        if temp is not None:
            overrides.append(f".temp {temp:g}")
        if vdd is not None:
            overrides.append(f".param vdd={vdd:g}")
        if cosim:
            # d_cosim lowercases its path argument, so the model is copied in under a plain name.
            model = self.root / cosim
            if not model.is_file():
                raise MeasureError(f"{model} is missing; run make first")
            shutil.copy(model, folder / model.name)
        # The operating point under the logic's bridges failed to converge at fast (gmin and
        # source stepping both), as did that of the detector switched on at fast and -20 C, and
        # 1 Tohm from every node to ground lets both through. It draws at most 3 pA.
        if cosim or shunt:
            overrides.append(".option rshunt=1e12")

        deck = "\n".join([
            f"* {name} run of the downmixer benches",
            f".include {self.header}",
            *overrides,
            f".include {self.netlist}",
            f".include {self.top}",
            body,
            "btemperature temperature_used 0 v=temper",
            ".control",
            "set num_threads=1",
            # ngspice drops the truncation tolerance to 1 once any event-driven device is present,
            # so xtrtol sets it again for the trim runs.
            f"set xtrtol={TRUNCATION_TOLERANCE}",
            "save " + " ".join(vectors),
            control,
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata result.txt " + " ".join(vectors),
            ".endc",
            ".end",
            "",
        ])
        (folder / "deck.sp").write_text(deck)

        before = children_cpu()
        with open(folder / "deck.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        cpu = children_cpu() - before

        text = (folder / "deck.log").read_text(errors="replace")
        fatal = [line for line in text.splitlines() if _FATAL.match(line)]
        if result.returncode != 0 or fatal:
            raise MeasureError(f"run {name} failed (exit {result.returncode}): {' | '.join(fatal[:3])}")

        data = read_wrdata(folder / "result.txt", vectors)
        print(f"run {name}: {data['v(temperature_used)'][0]:.1f} C, VDD {data['v(vdd)'][0]:.3f} V, "
              f"CPU time {cpu:.1f} s", flush=True)
        return data


def main_guard(main):
    """Run a bench or post script and exit non-zero, with the reason, when it cannot measure."""
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"bench failed: {error}", flush=True)
        sys.exit(1)
