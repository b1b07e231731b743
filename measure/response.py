"""AC response figures"""

import numpy as np

from .wrdata import MeasureError

HALF_POWER_DB = 10.0 * np.log10(2.0)
# The skirts are read from f0/6 to f0/3 and from 3 f0 to 6 f0, near enough to the
# band that a parasitic pole far above it does not steepen the high skirt
SKIRT_SPAN = (3.0, 6.0)
SKIRT_LEAST_DECADES = 0.15
SKIRT_SLOPES_DB = {"low": (10.0, 30.0), "high": (-40.0, -10.0)}
PEAK_PHASE_SINE = 0.5


def check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasureError("frequency and response differ in shape")
    if frequency.size < 3:
        raise MeasureError(f"{frequency.size} points, at least 3 needed")
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise MeasureError("frequency must be positive and strictly increasing")
    magnitude = np.abs(response)
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("non-finite response")
    if np.any(magnitude == 0.0):
        raise MeasureError("zero magnitude in the response")
    return np.log10(frequency), 20.0 * np.log10(magnitude)


def _vertex(x, y, index):
    # Fit a parabola through the point and its two neighbours
    x0, x1, x2 = x[index - 1:index + 2]
    y0, y1, y2 = y[index - 1:index + 2]
    slope_left = (y1 - y0) / (x1 - x0)
    slope_right = (y2 - y1) / (x2 - x1)
    curvature = (slope_right - slope_left) / (x2 - x0)
    if curvature == 0.0:
        return x1, y1
    centre = 0.5 * (x0 + x1) - slope_left / (2.0 * curvature)
    centre = min(max(centre, x0), x2)
    value = y1 + slope_left * (centre - x1) + curvature * (centre - x0) * (centre - x1)
    return centre, value


def _crossing(x, y, level, index, direction):
    # Walk away from the peak to the first point below the level
    step = index
    while 0 <= step + direction < len(y):
        step += direction
        if y[step] < level:
            inner = step - direction
            fraction = (y[inner] - level) / (y[inner] - y[step])
            return x[inner] + fraction * (x[step] - x[inner])
    return None


def f0_q(frequency, response):
    """Return (f0 in Hz, Q, peak in dB) of a band-pass response."""
    log_frequency, gain_db = check_sweep(frequency, response)

    # Refine the peak
    index = int(np.argmax(gain_db))
    if index == 0 or index == len(gain_db) - 1:
        raise MeasureError("no peak inside the sweep (largest |H| at an end)")
    log_centre, peak_db = _vertex(log_frequency, gain_db, index)

    # Find the half-power edges
    level = peak_db - HALF_POWER_DB
    low = _crossing(log_frequency, gain_db, level, index, -1)
    high = _crossing(log_frequency, gain_db, level, index, +1)
    if low is None:
        raise MeasureError("response never falls 3 dB below the peak on the low side")
    if high is None:
        raise MeasureError("response never falls 3 dB below the peak on the high side")

    _check_bandpass_shape(log_frequency, gain_db, log_centre, np.asarray(response)[index])

    f0 = 10.0 ** log_centre
    bandwidth = 10.0 ** high - 10.0 ** low
    return f0, f0 / bandwidth, peak_db


def _skirt_slope(log_frequency, gain_db, log_centre, side):
    # Fit the skirt between SKIRT_SPAN times f0 from the centre
    near, far = (np.log10(factor) for factor in SKIRT_SPAN)
    if side == "low":
        start, stop = log_centre - far, log_centre - near
    else:
        start, stop = log_centre + near, log_centre + far
    wanted = (start, stop)
    start, stop = max(start, log_frequency[0]), min(stop, log_frequency[-1])
    if stop - start < SKIRT_LEAST_DECADES:
        raise MeasureError(f"the sweep does not reach the {side} skirt"
                           f" ({10 ** wanted[0] / 1e6:.3g} to {10 ** wanted[1] / 1e6:.3g} MHz)"
                           " to tell a band-pass")
    inside = (log_frequency >= start) & (log_frequency <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"too few points on the {side} skirt to tell a band-pass")
    return np.polyfit(log_frequency[inside], gain_db[inside], 1)[0]


def _check_bandpass_shape(log_frequency, gain_db, log_centre, peak_value):
    """Refuse a low-pass, high-pass or other response given as a band-pass.

    A band-pass rises at 20 dB a decade below its peak, falls at 20 dB a decade
    above it (more where parasitic poles add), and its phase at the peak is 0 or
    180 degrees, where a low-pass or high-pass with a peak sits near -90 or +90.
    """
    for side, (lowest, highest) in SKIRT_SLOPES_DB.items():
        slope = _skirt_slope(log_frequency, gain_db, log_centre, side)
        if not lowest <= slope <= highest:
            raise MeasureError(
                f"{side} skirt slope {slope:.1f} dB/decade is not a band-pass's"
                f" ({lowest:g} to {highest:g})")
    sine = abs(np.sin(np.angle(peak_value)))
    if sine > PEAK_PHASE_SINE:
        raise MeasureError(
            f"phase at the peak is {np.degrees(np.angle(peak_value)):.1f} degrees,"
            " not near 0 or 180 as a band-pass's")


def damping(frequency, response):
    """Return 1/Q of a band-pass response, negative when its poles lie in the right half-plane.

    A pole pair in the left half-plane turns the phase downwards through the peak,
    one in the right half-plane upwards, with the same magnitude response.
    """
    f0, q, peak_db = f0_q(frequency, response)
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(response)))
    band = (frequency > f0 / 1.2) & (frequency < f0 * 1.2)
    if np.count_nonzero(band) < 3:
        raise MeasureError("too few points near the peak for the phase slope")
    slope = np.polyfit(np.log10(frequency[band]), phase[band], 1)[0]
    if slope == 0.0:
        raise MeasureError("flat phase at the peak")
    return (1.0 if slope < 0.0 else -1.0) / q


def notch_depth_db(frequency, response):
    """Return (depth in dB, notch frequency in Hz) of a band-reject response.

    The passband reference is the lower of |H| at the two ends of the sweep.
    """
    log_frequency, gain_db = check_sweep(frequency, response)

    # Locate the notch
    index = int(np.argmin(gain_db))
    if index == 0 or index == len(gain_db) - 1:
        raise MeasureError("no notch inside the sweep (smallest |H| at an end)")
    log_notch, _ = _vertex(log_frequency, -gain_db, index)

    # Take the depth from the sampled minimum, which never overstates it
    reference_db = min(gain_db[0], gain_db[-1])
    return reference_db - gain_db[index], 10.0 ** log_notch


def gain_db_at(frequency, response, at):
    """Return |H| in dB at one frequency inside the sweep, interpolated on log frequency."""
    log_frequency, gain_db = check_sweep(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.6g} Hz is outside the sweep ({frequency[0]:.6g} to"
                           f" {frequency[-1]:.6g} Hz)")
    return float(np.interp(np.log10(at), log_frequency, gain_db))


def deviation_db(frequency, response, low, high):
    """Return the largest |H| in dB away from 0 dB over [low, high], ends included."""
    log_frequency, gain_db = check_sweep(frequency, response)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low:.6g} to {high:.6g} Hz is not inside the sweep"
                           f" ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points inside the band")
    ends = np.interp(np.log10([low, high]), log_frequency, gain_db)
    return float(np.max(np.abs(np.concatenate((gain_db[inside], ends)))))
