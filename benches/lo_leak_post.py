"""LO and IF tone at the IF load, from the LO-leak deck's records at three LOs."""

import os
from pathlib import Path

from measure import print_figure, read_wrdata

from benches import tester
from benches.spice import main_guard

# Record name, LO frequency and window, bottom, middle and top of the band. The 2.6 GHz leak lies
# closest to its limit and is read over 10 ns of whole periods. The other two are read over one IF
# period, the 10.1 GHz one by a fit.
LOS = (("2g6", 2.6e9, (2e-9, 12e-9)), ("6g0", 6.0e9, (2e-9, 4e-9)), ("10g1", 10.1e9, (2e-9, 4e-9)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for label, lo_hz, window in LOS:
        data = read_wrdata(folder / f"lo_leak_{label}.txt", ["v(ifp)", "v(ifn)"])
        leak = tester.load_dbm(data, lo_hz, lo_hz, window)
        intermediate = tester.load_dbm(data, tester.IF_HZ, lo_hz, window)
        # lo_if_dbm stands once for each LO, so that the leak rows judge all three
        print_figure("lo_if_dbm", leak)
        print_figure(f"lo_if_{label}_dbm", leak)
        print_figure(f"if_{label}_dbm", intermediate)


if __name__ == "__main__":
    main_guard(main)
