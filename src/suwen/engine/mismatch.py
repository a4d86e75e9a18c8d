import math

from suwen.engine.two_stage import first_stage_gain


def pelgrom(coefficient, width, length):
    """Sigma of the difference between two devices of width x length, A / sqrt(W L)."""
    return coefficient / math.sqrt(width * length)


def random_offset(amp, pair_vt, pair_beta, mirror_vt, mirror_beta):
    """Sigma of the input offset (V) from the pair's and the mirror's mismatch.

    Each argument is the sigma of a pair difference: threshold in volts, beta as a
    fraction. A threshold step of the mirror moves its current by gm3 times the step,
    and a beta step of either pair moves its current by ID times the fraction, both
    referred to the input through gm1.
    """
    pair, mirror = amp.pair, amp.mirror
    vt_part = pair_vt ** 2 + (mirror.gm / pair.gm * mirror_vt) ** 2
    beta_part = (pair.current / pair.gm) ** 2 * (pair_beta ** 2 + mirror_beta ** 2)
    return math.sqrt(vt_part + beta_part)


def systematic_offset(amp, driver_current):
    """Input-referred offset (V) when M7 and M6 disagree at the mirror's balance.

    driver_current is what M6 draws with its gate at the mirror's gate voltage. The
    difference left in the output node is referred through gm6 and the first stage.
    The sign is that of the output's error, so a source current above the driver's
    gives a positive offset.
    """
    error = amp.source.current - driver_current
    return error / (amp.driver.gm * abs(first_stage_gain(amp.pair, amp.mirror)))


def offset_bound(mean, sigma, spread=3.5):
    """The larger magnitude of mean +- spread sigma, as the sizing holds it within the limit."""
    return abs(mean) + spread * sigma
