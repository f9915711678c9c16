"""Flattening of subcircuit hierarchies into the nets ngspice names."""

import subprocess
import sys
from pathlib import Path

import pytest

from layout.capacitance import table
from measure import MeasureError
from measure.netlist import capacitances, devices, subcircuits

ROOT = Path(__file__).resolve().parent.parent

TWO_LEVELS = """
* a pair of cells under a top block
.subckt cell in out gnd
xq1 out in e gnd npn13G2 Nx=10
xr1 e gnd gnd rppd w=1u
+ l=2u b=0
.ends
.subckt top a b c GND
xleft a mid GND cell
xright mid b 0 cell
xq9 c c tail gnd npn13G2 Nx=2
.ends top
"""


def test_terminals_resolve_through_two_levels():
    found = devices(TWO_LEVELS, "top", "xdut", ["rf", "if", "bias", "0"], "npn13G2")
    assert found == {
        "xdut.xleft.xq1": ["xdut.mid", "rf", "xdut.xleft.e", "0"],
        "xdut.xright.xq1": ["if", "xdut.mid", "xdut.xright.e", "0"],
        "xdut.xq9": ["bias", "bias", "xdut.tail", "0"],
    }


def test_continuation_lines_join_and_ports_drop_parameters():
    library = subcircuits(TWO_LEVELS)
    assert library["cell"][0] == ["in", "out", "gnd"]
    assert "l=2u b=0" in library["cell"][1][1]


def test_missing_top_fails():
    with pytest.raises(MeasureError, match="not in the netlist"):
        devices(TWO_LEVELS, "missing_top", "xdut", ["a"], "npn13G2")


def test_wrong_port_count_fails():
    with pytest.raises(MeasureError, match="ports"):
        devices(TWO_LEVELS, "top", "xdut", ["rf", "if", "bias"], "npn13G2")


def test_no_device_of_the_model_fails():
    with pytest.raises(MeasureError, match="no sg13_lv_nmos"):
        devices(TWO_LEVELS, "top", "xdut", ["rf", "if", "bias", "0"], "sg13_lv_nmos")


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        subcircuits(".subckt cell a b\nr1 a b 1k\n")


EXTRACTED = """
.subckt core nc1 nc2 gnd
Cw0 gnd nc1 2.5e-14
Cw1 nc2 gnd 24f
Cw2 nc1 gnd 0.5f
Cw3 nc1 nc2 1.5e-16
Cw4 nc1 nc1 9f
.ends
"""


def test_capacitances_sum_both_orders_and_scale_suffixes():
    pairs = capacitances(EXTRACTED, "core")
    assert pairs == pytest.approx({("gnd", "nc1"): 25.5e-15, ("gnd", "nc2"): 24e-15, ("nc1", "nc2"): 0.15e-15})


def test_capacitance_table_lists_totals_and_largest_first():
    lines = table(capacitances(EXTRACTED, "core"), ["nc2", "nc1"])
    assert lines == ["nc2 total 24.15 fF", "  gnd 24.000 fF", "  nc1 0.150 fF",
                     "nc1 total 25.65 fF", "  gnd 25.500 fF", "  nc2 0.150 fF"]


@pytest.mark.parametrize("text, match", [
    (EXTRACTED.replace("24f", "24x"), "non-numeric"),
    (EXTRACTED.replace("Cw3 nc1 nc2 1.5e-16", "Cw3 nc1 nc2"), "not of the form"),
    (EXTRACTED.replace(".subckt core", ".subckt other"), "not in the netlist"),
])
def test_garbled_extraction_fails(text, match):
    with pytest.raises(MeasureError, match=match):
        capacitances(text, "core")


def test_a_net_without_capacitance_fails():
    with pytest.raises(MeasureError, match="net e1 has no capacitance"):
        table(capacitances(EXTRACTED, "core"), ["e1"])


def test_capacitance_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "layout.capacitance", str(tmp_path / "none.spice"), "nc1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "capacitance failed" in result.stderr
