"""Transient waveform figures"""

import math
from fractions import Fraction

import numpy as np

from .wrdata import MeasureError

SAMPLES_PER_PERIOD = 64
MINIMUM_POINTS_PER_PERIOD = 8
FINAL_FRACTION = 0.05
FINAL_PERIODS = 3
STILL_FRACTION = 0.1
STILL_SHARE_OF_BAND = 0.2
TONE_POWER_SHARE = 0.5


def _check_record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    if time.size < 4:
        raise MeasureError(f"{time.size} points, at least 4 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite sample in the record")
    steps = np.diff(time)
    if np.any(steps < 0.0):
        raise MeasureError("time decreases in the record")

    # Keep the last sample of a repeated time point
    keep = np.append(steps > 0.0, True)
    return time[keep], values[keep]


def _spline(time, values, start, stop):
    # Import scipy here, because it adds about half a second to every command
    from scipy.interpolate import CubicSpline

    first = max(int(np.searchsorted(time, start, side="right")) - 3, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 3, time.size)
    return CubicSpline(time[first:last], values[first:last])


def _check_density(time, start, stop, periods, per_period, what):
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < per_period * periods:
        raise MeasureError(
            f"too few points for {what}: {inside} in {periods} period(s),"
            f" at least {per_period * periods} needed")


def _dft(spline, frequency, starts, periods, samples_per_period):
    # Take a single-bin DFT over whole periods from each start
    count = periods * samples_per_period
    offsets = np.arange(count) * (periods / frequency / count)
    grid = np.asarray(starts, dtype=float)[:, None] + offsets[None, :]
    kernel = np.exp(-2j * np.pi * frequency * grid)
    return 2.0 / count * np.sum(spline(grid) * kernel, axis=1)


def _whole_periods(frequency, start, stop):
    periods = (stop - start) * frequency
    whole = int(round(periods))
    if whole < 1 or abs(periods - whole) > 1e-6 * whole:
        raise MeasureError(
            f"window of {periods:.6g} periods of {frequency:.6g} Hz is not whole periods")
    return whole


def tone(time, values, frequency, start, stop, samples_per_period=SAMPLES_PER_PERIOD):
    """Return the complex amplitude at frequency over [start, stop].

    The window must hold whole periods. The phase refers to t = 0, so that
    x(t) = |A| cos(2 pi f t + arg A).
    """
    time, values = _check_record(time, values)
    if frequency <= 0.0:
        raise MeasureError("tone frequency must be positive")
    slack = 1e-9 / frequency
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(
            f"window {start:.6g} s to {stop:.6g} s is outside the record"
            f" ({time[0]:.6g} s to {time[-1]:.6g} s)")
    periods = _whole_periods(frequency, start, stop)
    _check_density(time, start, stop, periods, MINIMUM_POINTS_PER_PERIOD, "a tone")
    spline = _spline(time, values, start, stop)
    return complex(_dft(spline, frequency, [start], periods, samples_per_period)[0])


def _last_periods(time, frequency, periods):
    if frequency <= 0.0:
        raise MeasureError("tone frequency must be positive")
    if periods < 1:
        raise MeasureError("at least one period is needed")
    stop = time[-1]
    start = stop - periods / frequency
    held = (time[-1] - time[0]) * frequency
    if start < time[0] - 1e-9 / frequency:
        raise MeasureError(
            f"record holds {held:.4g} periods of {frequency:.6g} Hz, {periods} needed")
    return max(start, time[0]), stop


def thd_pct(time, values, frequency, periods, harmonics=9):
    """Return the THD in percent over the last whole periods of the record."""
    time, values = _check_record(time, values)
    if harmonics < 2:
        raise MeasureError("at least harmonic 2 is needed")
    start, stop = _last_periods(time, frequency, periods)
    _check_density(time, start, stop, periods, 2 * harmonics + 2, f"{harmonics} harmonics")

    # Resample and transform
    samples = periods * max(SAMPLES_PER_PERIOD, 4 * harmonics)
    grid = start + np.arange(samples) * ((stop - start) / samples)
    spectrum = np.abs(np.fft.rfft(_spline(time, values, start, stop)(grid)))

    # Sum the harmonics
    fundamental = spectrum[periods]
    if fundamental == 0.0:
        raise MeasureError(f"no fundamental at {frequency:.6g} Hz")

    # Check that the tone really is at the stated frequency
    alternating = np.sum(spectrum[1:] ** 2)
    if fundamental ** 2 < TONE_POWER_SHARE * alternating:
        share = 100.0 * fundamental ** 2 / alternating
        raise MeasureError(
            f"only {share:.3g}% of the signal power is at {frequency:.6g} Hz,"
            " so the tone is elsewhere")
    distortion = spectrum[periods * np.arange(2, harmonics + 1)]
    return 100.0 * math.sqrt(np.sum(distortion ** 2)) / fundamental


def _fraction(value):
    return Fraction(repr(float(value)))


def common_window(first, second, periods):
    """Return the shortest window of at least periods of first that holds
    whole periods of both frequencies."""
    if first <= 0.0 or second <= 0.0:
        raise MeasureError("tone frequencies must be positive")
    first_exact = _fraction(first)
    second_exact = _fraction(second)
    common = Fraction(
        math.gcd(first_exact.numerator * second_exact.denominator,
                 second_exact.numerator * first_exact.denominator),
        first_exact.denominator * second_exact.denominator)
    step = first_exact / common
    count = math.ceil(Fraction(periods) / step)
    return float(count / common)


def function_gains(time, source, output, if_frequency, image_frequency, periods):
    """Return (IF gain in dB, selectivity in dB) from input and output records."""
    _, output = _check_record(time, output)
    time, source = _check_record(time, source)

    # Fit the common window at the end
    duration = common_window(if_frequency, image_frequency, periods)
    stop = time[-1]
    start = stop - duration
    if start < time[0] - 1e-9 / if_frequency:
        raise MeasureError(
            f"no window of whole periods of {if_frequency:.6g} Hz and"
            f" {image_frequency:.6g} Hz with at least {periods} IF periods fits:"
            f" {duration:.6g} s needed, record is {time[-1] - time[0]:.6g} s")
    start = max(start, time[0])

    # Take the gain at each tone
    gains_db = []
    for frequency in (if_frequency, image_frequency):
        source_tone = tone(time, source, frequency, start, stop)
        output_tone = tone(time, output, frequency, start, stop)
        if source_tone == 0.0:
            raise MeasureError(f"no input tone at {frequency:.6g} Hz")
        if output_tone == 0.0:
            raise MeasureError(f"no output tone at {frequency:.6g} Hz")
        gains_db.append(20.0 * math.log10(abs(output_tone / source_tone)))
    return gains_db[0], gains_db[0] - gains_db[1]


def settle_time(time, values, t0, tol_pct):
    """Return the time from t0 after which values stay within tol_pct percent
    of the final value (the mean over the last 5% of the record)."""
    time, values = _check_record(time, values)
    if tol_pct <= 0.0:
        raise MeasureError("tolerance must be positive")

    # Average the final part of the record
    final_start = time[-1] - FINAL_FRACTION * (time[-1] - time[0])
    if not time[0] <= t0 < final_start:
        raise MeasureError(
            f"t0 = {t0:.6g} s is not between the record start {time[0]:.6g} s"
            f" and its final 5% at {final_start:.6g} s")
    inside = time > final_start
    final_time = np.concatenate(([final_start], time[inside]))
    final_values = np.concatenate(([np.interp(final_start, time, values)], values[inside]))
    final = np.trapezoid(final_values, final_time) / (time[-1] - final_start)
    band = abs(final) * tol_pct / 100.0
    if band == 0.0:
        raise MeasureError("final value is zero, so a percentage band is undefined")

    # Find the last excursion after t0
    after = time > t0
    span_time = np.concatenate(([t0], time[after]))
    span_values = np.concatenate(([np.interp(t0, time, values)], values[after]))
    outside = np.flatnonzero(np.abs(span_values - final) > band)
    if outside.size == 0:
        raise MeasureError(f"no step after t0: the record stays within {tol_pct:g}% of its end")
    last = outside[-1]
    if last == span_time.size - 1:
        raise MeasureError(f"never settles within {tol_pct:g}% of {final:.6g}")

    # Interpolate the band crossing
    edge = final + math.copysign(band, span_values[last] - final)
    fraction = (edge - span_values[last]) / (span_values[last + 1] - span_values[last])
    crossing = span_time[last] + fraction * (span_time[last + 1] - span_time[last])
    if crossing >= final_start:
        raise MeasureError(
            f"does not settle within {tol_pct:g}% before the final 5% of the record")

    # Check that the record has stopped moving before its end
    before_start = final_start - STILL_FRACTION * (time[-1] - time[0])
    before = (time >= before_start) & (time <= final_start)
    if np.count_nonzero(before) < 2:
        raise MeasureError("too few points before the final 5% to check that the record is still")
    earlier = np.trapezoid(values[before], time[before]) / (time[before][-1] - time[before][0])
    if abs(final - earlier) > STILL_SHARE_OF_BAND * band:
        raise MeasureError(
            f"still moving at the end: the final 5% averages {final:.6g}, the 10% before it"
            f" {earlier:.6g}, so the final value is not known")
    return crossing - t0


def settle_tone_time(time, values, t0, frequency, tol_db):
    """Return the time from t0 after which the amplitude of every whole period
    stays within tol_db of the final one (the mean of the last three)."""
    time, values = _check_record(time, values)
    if frequency <= 0.0:
        raise MeasureError("tone frequency must be positive")
    if tol_db <= 0.0:
        raise MeasureError("tolerance must be positive")
    if not time[0] <= t0 < time[-1]:
        raise MeasureError(f"t0 = {t0:.6g} s is outside the record")

    # Count the whole periods after t0
    period = 1.0 / frequency
    count = int(math.floor((time[-1] - t0) * frequency + 1e-9))
    if count < FINAL_PERIODS + 1:
        raise MeasureError(
            f"too few whole periods after t0: {count}, at least {FINAL_PERIODS + 1} needed")
    stop = min(t0 + count * period, time[-1])
    _check_density(time, t0, stop, count, MINIMUM_POINTS_PER_PERIOD, "a tone")

    # Take the amplitude of every period
    spline = _spline(time, values, t0, stop)
    starts = t0 + np.arange(count) * period
    amplitude = np.abs(_dft(spline, frequency, starts, 1, SAMPLES_PER_PERIOD))
    final = np.mean(amplitude[-FINAL_PERIODS:])
    if final == 0.0:
        raise MeasureError(f"no tone at {frequency:.6g} Hz at the end of the record")

    # Find the last period out of tolerance
    ratio = amplitude / final
    limit = 10.0 ** (tol_db / 20.0)
    outside = np.flatnonzero((ratio > limit) | (ratio < 1.0 / limit))
    if outside.size == 0:
        raise MeasureError(f"no step after t0: every period is within {tol_db:g} dB of the end")
    last = outside[-1]
    if last >= count - FINAL_PERIODS:
        raise MeasureError(f"tone amplitude never settles within {tol_db:g} dB")
    return (last + 1) * period
