"""LO and IF tone at the IF load, from the LO-leak deck's records at three LOs."""

import os
from pathlib import Path

from measure import differential_component_dbm, print_figure, read_wrdata

from benches import tester
from benches.spice import main_guard

# Record name and LO frequency, bottom, middle and top of the band
LOS = (("2g6", 2.6e9), ("6g0", 6.0e9), ("10g1", 10.1e9))
WINDOW = (2e-9, 12e-9)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for label, lo_hz in LOS:
        data = read_wrdata(folder / f"lo_leak_{label}.txt", ["v(ifp)", "v(ifn)"])
        time, positive, negative = data["time"], data["v(ifp)"], data["v(ifn)"]
        leak = differential_component_dbm(time, positive, negative, lo_hz, *WINDOW, tester.LOAD_OHMS)
        intermediate = differential_component_dbm(time, positive, negative, tester.IF_HZ, *WINDOW,
                                                  tester.LOAD_OHMS)
        # lo_if_dbm stands once for each LO, so that the leak rows judge all three
        print_figure("lo_if_dbm", leak)
        print_figure(f"lo_if_{label}_dbm", leak)
        print_figure(f"if_{label}_dbm", intermediate)


if __name__ == "__main__":
    main_guard(main)
