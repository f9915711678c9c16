"""LO and IF tone at the IF load, from the LO-leak deck's record."""

import os
from pathlib import Path

from measure import differential_component_dbm, print_figure, read_wrdata

from benches import tester
from benches.spice import main_guard

LO_HZ = 6.0e9
WINDOW = (6e-9, 8e-9)


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "lo_leak.txt", ["v(ifp)", "v(ifn)"])
    time, positive, negative = data["time"], data["v(ifp)"], data["v(ifn)"]
    print_figure("lo_if_dbm", differential_component_dbm(time, positive, negative, LO_HZ, *WINDOW, tester.LOAD_OHMS))
    print_figure("if_dbm", differential_component_dbm(time, positive, negative, tester.IF_HZ, *WINDOW,
                                                      tester.LOAD_OHMS))


if __name__ == "__main__":
    main_guard(main)
