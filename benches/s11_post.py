"""Largest RF-port S11 over the band, from the S11 deck's record."""

import os
from pathlib import Path

from measure import print_figure, read_wrdata, s11_max_db

from benches.spice import main_guard


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "s11.txt", ["s_1_1"])
    print_figure("s11_max_db", s11_max_db(data["frequency"], data["s_1_1"], 3.1e9, 10.6e9))


if __name__ == "__main__":
    main_guard(main)
