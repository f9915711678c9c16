"""Flattening of subcircuit hierarchies into the nets ngspice names."""

import pytest

from measure import MeasureError
from measure.netlist import devices, subcircuits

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
