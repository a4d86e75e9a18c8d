import math

from suwen.engine.two_stage import cmrr, first_stage_gain

BOLTZMANN = 1.380649e-23


def thermal_current_noise(gm, temperature, gamma=2 / 3):
    """Thermal drain-current density, A^2/Hz, of a device in saturation at a temperature in kelvin."""
    return 4 * BOLTZMANN * temperature * gamma * gm


def flicker_current_noise(gm, coefficient, area):
    """Flicker drain-current density at 1 Hz from an input-referred coefficient K (V^2 m^2) over W L."""
    return gm ** 2 * coefficient / area


def input_noise_parts(amp):
    """Input-referred density of the OTA as a white part (V^2/Hz) and a flicker part at 1 Hz (V^2).

    The pair and the mirror, both sides, are referred through gm1. The second stage is
    referred through gm6 and the first-stage gain. The tail's noise reaches the input
    only through the first stage's common-mode rejection.
    """
    gm1 = amp.pair.gm
    second = (amp.driver.gm * first_stage_gain(amp.pair, amp.mirror)) ** 2
    tail = (2 * gm1 * cmrr(amp)) ** 2
    white = 2 * (amp.pair.sid + amp.mirror.sid) / gm1 ** 2
    white += (amp.driver.sid + amp.source.sid) / second + amp.tail.sid / tail
    flicker = 2 * (amp.pair.sfl + amp.mirror.sfl) / gm1 ** 2
    flicker += (amp.driver.sfl + amp.source.sfl) / second + amp.tail.sfl / tail
    return white, flicker


def density(white, flicker, frequency, exponent=1.0):
    """Density in V^2/Hz at a frequency, the flicker part falling as 1/f^exponent."""
    return white + flicker / frequency ** exponent


def corner_frequency(white, flicker, exponent=1.0):
    return (flicker / white) ** (1 / exponent)


def integrated(white, flicker, low, high, exponent=1.0):
    """RMS voltage of the density from low to high (Hz)."""
    if not 0 < low < high:
        raise ValueError(f"band {low} Hz to {high} Hz is not a band")
    if exponent == 1.0:
        flicker_power = flicker * math.log(high / low)
    else:
        flicker_power = flicker * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return math.sqrt(white * (high - low) + flicker_power)
