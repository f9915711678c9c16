"""Conversion gain against IF frequency, from the IF-response deck's record."""

import os
from pathlib import Path

from measure import differential_component_dbm, print_figure, read_wrdata

from benches import tester
from benches.spice import main_guard

# IF frequency and its printed label
IFS = ((0.125e9, "0g125"), (0.25e9, "0g25"), (0.5e9, "0g5"), (0.75e9, "0g75"), (1.0e9, "1g0"))
CHANNEL_EDGES = ("0g25", "0g75")
WINDOW = (2e-9, 10e-9)


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "if_response.txt", ["v(ifp)", "v(ifn)"])
    gains = {}
    for frequency, label in IFS:
        power = differential_component_dbm(data["time"], data["v(ifp)"], data["v(ifn)"], frequency, *WINDOW,
                                           tester.LOAD_OHMS)
        gains[label] = power - tester.RF_DBM
        print_figure(f"gain_if_{label}_db", gains[label])

    # if_dev_db stands once for each channel edge, so that the flatness row judges both
    for label in CHANNEL_EDGES:
        print_figure("if_dev_db", gains[label] - gains["0g5"])


if __name__ == "__main__":
    main_guard(main)
