"""The command benches take the variant's top netlist from their command line."""

from pathlib import Path

import pytest

from benches.spice import top_netlist


def test_top_is_read():
    assert top_netlist(["--top", "build/netlist/three/downmixer.spice"]) == Path("build/netlist/three/downmixer.spice")


@pytest.mark.parametrize("arguments", [[], ["--top"], ["build/netlist/two/downmixer.spice"]])
def test_missing_top_fails(arguments):
    with pytest.raises(SystemExit) as stop:
        top_netlist(arguments)
    assert stop.value.code != 0
