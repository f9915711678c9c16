"""DSB noise figure estimate at 6.5 GHz from the noise deck's record."""

import os
from pathlib import Path

import numpy as np

from measure import MeasureError, dsb_noise_figure_db, noise_figure_db, print_figure, read_wrdata

from benches.spice import main_guard

FREQUENCY = 6.5e9


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "noise.txt", ["inoise_spectrum"])
    at = np.nonzero(np.abs(data["frequency"] - FREQUENCY) < 1e-6 * FREQUENCY)[0]
    if at.size != 1:
        raise MeasureError(f"the record has {at.size} points at 6.5 GHz, one is needed")

    # The source resistor is at the run's temperature, so it is the reference.
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    frozen = noise_figure_db(float(data["inoise_spectrum"][at[0]]), 50.0, temperature_k=kelvin)
    print_figure("nf_frozen_6p5_db", frozen)
    print_figure("nf_dsb_6p5_db", dsb_noise_figure_db(frozen))


if __name__ == "__main__":
    main_guard(main)
