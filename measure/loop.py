"""Loop-gain figures"""

import numpy as np

from .response import check_sweep


def loop_margins(frequency, loop_gain):
    """Return (peak gain in dB, phase margin in degrees, gain margin in dB or None).

    loop_gain is the return ratio T of a loop closed as 1/(1 + T), so a negative
    feedback loop has T near +A at low frequency and fails where T reaches -1.
    The phase margin is the smallest distance from -1 over every crossing of
    |T| = 1, and 180 for a loop whose gain never reaches one. The gain margin is
    the smallest 1/|T| where T crosses the negative real axis, or starts on it
    (a positive-feedback loop such as a PTAT core).
    """
    _, gain_db = check_sweep(frequency, loop_gain)
    loop_gain = np.asarray(loop_gain)
    phase = np.degrees(np.angle(loop_gain))

    # Phase distance from -1 at every unity crossing
    margins = []
    for index in np.flatnonzero(np.diff(np.sign(gain_db)) != 0):
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        step = (phase[index + 1] - phase[index] + 180.0) % 360.0 - 180.0
        crossing = phase[index] + fraction * step
        margins.append(180.0 - abs((crossing + 180.0) % 360.0 - 180.0))
    margin = min(margins) if margins else 180.0

    # Gain where T crosses the negative real axis
    real, imaginary = loop_gain.real, loop_gain.imag
    gain_margins = []
    if abs(phase[0]) > 179.0:
        gain_margins.append(-gain_db[0])
    for index in np.flatnonzero(np.diff(np.sign(imaginary)) != 0):
        fraction = imaginary[index] / (imaginary[index] - imaginary[index + 1])
        crossing = real[index] + fraction * (real[index + 1] - real[index])
        if crossing < 0.0:
            gain_margins.append(-20.0 * np.log10(-crossing))
    gain_margin = min(gain_margins) if gain_margins else None
    return float(np.max(gain_db)), float(margin), gain_margin
