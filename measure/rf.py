"""Power, match and noise figures from tone phasors and small-signal results."""

import math

import numpy as np

from .checks import MeasureError, finite_array, finite_number, positive_number
from .waveform import tone

BOLTZMANN = 1.380649e-23


def tone_power_dbm(amplitude_peak, resistance):
    """Power in dBm of a sine of peak amplitude (or complex phasor) into resistance."""
    if isinstance(amplitude_peak, (complex, np.complexfloating)):
        amplitude = abs(amplitude_peak)
    else:
        amplitude = abs(finite_number(amplitude_peak, "amplitude_peak"))
    resistance = positive_number(resistance, "resistance")
    if not math.isfinite(amplitude):
        raise MeasureError("amplitude_peak is not finite")
    if amplitude == 0.0:
        raise MeasureError("amplitude_peak is zero, the power in dBm is undefined")
    return 10.0 * math.log10(amplitude**2 / (2.0 * resistance) / 1e-3)


def differential_tone_power_dbm(phasor_positive, phasor_negative, differential_resistance):
    """Power in dBm of the differential phasor p - n into a differential resistance."""
    for name, phasor in (("phasor_positive", phasor_positive), ("phasor_negative", phasor_negative)):
        if isinstance(phasor, (bool, np.bool_)) or not isinstance(phasor, (int, float, complex, np.number)):
            raise MeasureError(f"{name} must be a number, got {phasor!r}")
    return tone_power_dbm(complex(phasor_positive) - complex(phasor_negative), differential_resistance)


def differential_component_dbm(t, positive, negative, frequency, t_start, t_stop, resistance, points=None):
    """Power in dBm that the component at frequency of the voltage positive - negative
    delivers into a differential resistance, read over a window of whole periods.
    """
    phasor_positive = tone(t, positive, frequency, t_start, t_stop, points=points)
    phasor_negative = tone(t, negative, frequency, t_start, t_stop, points=points)
    return differential_tone_power_dbm(phasor_positive, phasor_negative, resistance)


def s11_max_db(frequency, s11, f_low, f_high):
    """Largest 20 log10 |S11| over the closed band f_low to f_high."""
    frequency = finite_array(frequency, "frequency")
    s11 = finite_array(s11, "s11", allow_complex=True)
    if frequency.size != s11.size:
        raise MeasureError(f"frequency has {frequency.size} points, s11 has {s11.size}")
    f_low = finite_number(f_low, "f_low")
    f_high = finite_number(f_high, "f_high")
    if f_high <= f_low:
        raise MeasureError(f"band [{f_low}, {f_high}] is empty")

    # Band edges take a relative slack of 1e-9 so that sweep points printed with
    # nine significant digits still count as lying on the edge.
    slack = 1e-9 * max(abs(f_low), abs(f_high))
    band = (frequency >= f_low - slack) & (frequency <= f_high + slack)
    if np.count_nonzero(band) < 2:
        raise MeasureError(f"band [{f_low}, {f_high}] holds {np.count_nonzero(band)} points, at least 2 are needed")
    magnitude = np.abs(s11[band])
    if np.any(magnitude == 0.0):
        raise MeasureError("s11 is exactly zero inside the band")
    return float(20.0 * np.log10(np.max(magnitude)))


def noise_figure_db(input_noise_v_rthz, source_resistance, temperature_k=290.0):
    """Noise figure from the input-referred noise density of a source in series with its resistance.

    The density must include the source resistance noise, as ngspice reports it when
    the resistance is part of the circuit and is at temperature_k. ngspice runs at
    27 C unless told otherwise, so benches set the temperature to 16.85 C for 290 K.
    """
    noise = finite_number(input_noise_v_rthz, "input_noise_v_rthz")
    source_resistance = positive_number(source_resistance, "source_resistance")
    temperature_k = positive_number(temperature_k, "temperature_k")
    if noise <= 0.0:
        raise MeasureError(f"input noise density must be positive, got {noise}")

    figure = 10.0 * math.log10(noise**2 / (4.0 * BOLTZMANN * temperature_k * source_resistance))

    # Below the source resistance alone means its noise is missing from the density.
    if figure < -0.001:
        raise MeasureError(f"noise figure {figure:.4f} dB is below 0 dB, the source resistance noise is missing")
    return figure


def dsb_noise_figure_db(frozen_db):
    """DSB noise figure of a hard-switching mixer from its figure with the quad frozen.

    Switching by a square wave keeps a white output density but converts the
    source's noise from each sideband with (2/pi)^2, so F_dsb = F_frozen pi^2 / 8.
    """
    frozen_db = finite_number(frozen_db, "frozen_db")
    if frozen_db < 0.0:
        raise MeasureError(f"frozen noise figure {frozen_db} dB is below 0 dB")
    return frozen_db + 10.0 * math.log10(math.pi**2 / 8.0)


def device_noise_powers(names, densities, total_name="onoise_spectrum", tolerance=0.01):
    """Output noise power density of each device from ngspice's noise contributions.

    ngspice lists a device's total as onoise_DEVICE and its generators as onoise_DEVICE_GENERATOR,
    so a name that extends another listed name by an underscore is a generator and is left out.
    The device totals must add up to the total output noise within the relative tolerance.
    """
    names = list(names)
    densities = finite_array(densities, "densities")
    if len(names) != densities.size:
        raise MeasureError(f"{len(names)} names for {densities.size} densities")
    if total_name not in names:
        raise MeasureError(f"the noise record holds no {total_name}")
    listed = set(names)
    powers = {}
    for name, density in zip(names, densities):
        if not name.startswith("onoise_") or name == total_name:
            continue
        parts = name.split("_")
        if any("_".join(parts[:end]) in listed for end in range(2, len(parts))):
            continue
        powers[name[len("onoise_"):]] = powers.get(name[len("onoise_"):], 0.0) + float(density) ** 2
    total = float(densities[names.index(total_name)]) ** 2
    if not powers or total <= 0.0:
        raise MeasureError("the noise record holds no device contributions")
    if abs(sum(powers.values()) / total - 1.0) > tolerance:
        raise MeasureError(f"device contributions add up to {sum(powers.values()) / total:.4f} of the total")
    return powers, total


def if_referred_noise_factor(frozen_factor, total_rf, chain_rf, chain_if, transimpedance_rf, transimpedance_if):
    """Frozen-quad noise factor with the IF chain's own noise taken at the IF.

    With the quad frozen, the RF tone and every source ahead of the core loads reach the IF
    output at the RF frequency, where the load capacitance and any IF low-pass cut them, while
    the IF chain adds its noise after that cut. In the mixer the wanted tone reaches the loads at
    the IF. So the chain's noise at the RF frequency (chain_rf) is replaced by its noise at the IF
    (chain_if) scaled by the squared ratio of the load-to-output transimpedance at the RF and at
    the IF. All noise powers are output densities of the frozen runs.
    """
    frozen_factor = positive_number(frozen_factor, "frozen_factor")
    total_rf = positive_number(total_rf, "total_rf")
    chain_rf = finite_number(chain_rf, "chain_rf")
    chain_if = finite_number(chain_if, "chain_if")
    if chain_rf < 0.0 or chain_if < 0.0 or chain_rf > total_rf:
        raise MeasureError(f"IF chain noise {chain_rf:g} and {chain_if:g} do not fit the total {total_rf:g}")
    ratio = positive_number(transimpedance_rf, "transimpedance_rf") / positive_number(transimpedance_if,
                                                                                       "transimpedance_if")
    factor = frozen_factor * (1.0 - (chain_rf - chain_if * ratio**2) / total_rf)
    if factor < 1.0:
        raise MeasureError(f"noise factor {factor:.4f} is below 1")
    return factor
