import math
from dataclasses import dataclass

from suwen.engine.device import Device, parallel


@dataclass(frozen=True)
class FoldedCascode:
    """Folded-cascode OTA with a cascode mirror load, numbered as in the textbook circuit.

    The pair (Q1, Q2) folds into the sources Q9 and Q10 and the common-gate Q3 and Q4.
    The cascode mirror Q5 to Q8 loads the output, Q6 on top of Q8 on its output side.
    """

    pair: Device  # Q1 = Q2
    cascode: Device  # Q3 = Q4
    source: Device  # Q9 = Q10
    mirror_cascode: Device  # Q5 = Q6
    mirror: Device  # Q7 = Q8
    cl: float


def cascode_resistance(cascode, below):
    """Output resistance of a common-gate device over a source resistance, (gm + gmb) ro R."""
    return (cascode.gm + cascode.gmb) * cascode.ro * below


def cascode_side_resistance(amp):
    """Ro4, looking into the common-gate Q4 over Q2 and Q10 in parallel."""
    return cascode_resistance(amp.cascode, parallel(amp.pair.ro, amp.source.ro))


def mirror_side_resistance(amp):
    """Ro6, looking into the cascode mirror's output, Q6 over Q8."""
    return cascode_resistance(amp.mirror_cascode, amp.mirror.ro)


def output_resistance(amp):
    return parallel(cascode_side_resistance(amp), mirror_side_resistance(amp))


def dc_gain(amp):
    return amp.pair.gm * output_resistance(amp)


def unity_gain_frequency(amp):
    """In hertz: Gm over the load, which sets the dominant pole."""
    return amp.pair.gm / (2 * math.pi * amp.cl)


def dominant_pole(amp):
    """In hertz."""
    return 1 / (2 * math.pi * amp.cl * output_resistance(amp))
