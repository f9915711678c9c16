"""DSB noise figure estimate at 6.5 GHz from the noise deck's records."""

import math
import os
from pathlib import Path

import numpy as np

from measure import (MeasureError, device_noise_powers, dsb_noise_figure_db, if_referred_noise_factor,
                     print_figure, read_ascii_raw, read_wrdata)

from benches.spice import main_guard

RF_HZ = 6.5e9
IF_HZ = 0.5e9
BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50.0

# The IF buffer with its low-pass, and the IF load, add their noise after the core loads
IF_CHAIN = ("xdut.xbuf.",)
IF_LOAD = "rload"


def is_if_chain(device):
    path = device.split(".", 1)[1] if "." in device else ""
    return device == IF_LOAD or path.startswith(IF_CHAIN)


def noise_point(path, frequency):
    plot, names, table = read_ascii_raw(path)
    if "Noise Spectral Density" not in plot:
        raise MeasureError(f"{path} holds the plot {plot!r}, not a noise spectrum")
    if names[0] != "frequency" or table.shape[0] != 1 or not math.isclose(table[0, 0], frequency, rel_tol=1e-9):
        raise MeasureError(f"{path} must hold one point at {frequency:g} Hz")
    return dict(zip(names, table[0])), names, table[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    values, names, row = noise_point(folder / "noise_rf.raw", RF_HZ)
    powers_rf, total_rf = device_noise_powers(names, row)
    _, names_if, row_if = noise_point(folder / "noise_if.raw", IF_HZ)
    powers_if, _ = device_noise_powers(names_if, row_if)
    chain_rf = sum(power for device, power in powers_rf.items() if is_if_chain(device))
    chain_if = sum(power for device, power in powers_if.items() if is_if_chain(device))
    if chain_rf == 0.0 or chain_if == 0.0:
        raise MeasureError("the noise records name no device of the IF chain")

    data = read_wrdata(folder / "transimpedance.txt", ["transimpedance"])
    transimpedance = {}
    for frequency in (RF_HZ, IF_HZ):
        at = np.nonzero(np.abs(data["frequency"] - frequency) < 1e-6 * frequency)[0]
        if at.size != 1:
            raise MeasureError(f"the transimpedance record has {at.size} points at {frequency:g} Hz, one is needed")
        transimpedance[frequency] = float(data["transimpedance"][at[0]])

    # The source resistor is at the run's temperature, so it is the reference.
    inoise = values.get("inoise_spectrum")
    if inoise is None:
        raise MeasureError("the 6.5 GHz record holds no inoise_spectrum")
    frozen = inoise**2 / (4 * BOLTZMANN * kelvin * SOURCE_OHMS)
    factor = if_referred_noise_factor(frozen, total_rf, chain_rf, chain_if, transimpedance[RF_HZ],
                                      transimpedance[IF_HZ])
    print_figure("if_chain_share_6p5", chain_rf / total_rf)
    print_figure("nf_frozen_uncorrected_6p5_db", 10 * math.log10(frozen))
    print_figure("nf_frozen_6p5_db", 10 * math.log10(factor))
    print_figure("nf_dsb_6p5_db", dsb_noise_figure_db(10 * math.log10(factor)))


if __name__ == "__main__":
    main_guard(main)
