"""Measurement tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DECK = "rlc_wrdata.cir"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")

IF_HZ = 10.7e6
IMAGE_HZ = 12.84e6
T0 = 1e-6
TAU = 0.2e-6
TONE_T0 = 0.5e-6


# Known responses

def bandpass(f0, q, gain):
    omega = 2 * np.pi * f0
    return [gain * omega / q, 0.0], [1.0, omega / q, omega ** 2]


def bandpass_response(f0, q, gain, frequency):
    numerator, denominator = bandpass(f0, q, gain)
    return signal.freqs(numerator, denominator, worN=2 * np.pi * np.asarray(frequency))[1]


def bandreject_response(f0, q, residual, tilt_zero, tilt_pole, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    omega = 2 * np.pi * f0
    notch = (s ** 2 + omega ** 2) / (s ** 2 + s * omega / q + omega ** 2)
    tilt = (s + 2 * np.pi * tilt_zero) / (s + 2 * np.pi * tilt_pole)
    return tilt * (notch + residual)


def sweep(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def time_grid(stop, step, seed):
    # Draw uneven steps, as ngspice takes them
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# Case generators

BP_CASES = {
    "bp_q2.txt": dict(f0=10.7e6, q=2.0, gain=0.5, start=1e6, stop=100e6, per_decade=100),
    "bp_q4.txt": dict(f0=10.7e6, q=4.0, gain=1.0, start=1e6, stop=100e6, per_decade=100),
    "bp_offcentre.txt": dict(f0=9.37e6, q=3.0, gain=2.0, start=2e6, stop=60e6, per_decade=80),
}

BR_CASES = {
    "br_low_lower.txt": dict(f0=10.7e6, q=2.0, residual=0.05, tilt_zero=2e6, tilt_pole=8e6),
    "br_high_lower.txt": dict(f0=10.7e6, q=2.0, residual=0.05, tilt_zero=40e6, tilt_pole=20e6),
}
BR_SWEEP = dict(start=3e6, stop=40e6, per_decade=500)

THD_HARMONICS = {2: (0.01, 0.4), 3: (0.005, 1.1), 5: (0.002, 2.0), 11: (0.05, 0.3)}
THD_HZ = 1e6


def generate_bp(name):
    case = BP_CASES[name]
    frequency = sweep(case["start"], case["stop"], case["per_decade"])
    return frequency, [bandpass_response(case["f0"], case["q"], case["gain"], frequency)]


def generate_br(name):
    frequency = sweep(**BR_SWEEP)
    return frequency, [bandreject_response(frequency=frequency, **BR_CASES[name])]


def generate_thd():
    # Let a louder and dirtier start precede the measured periods
    time = time_grid(13.37 / THD_HZ, 0.01 / THD_HZ, seed=3)
    phase = 2 * np.pi * THD_HZ * time
    clean = 0.3 + np.sin(phase)
    for order, (amplitude, offset) in THD_HARMONICS.items():
        clean += amplitude * np.sin(order * phase + offset)
    dirty = 2.0 * np.sin(phase) + 0.2 * np.sin(2 * phase)
    return time, [np.where(time < 5 / THD_HZ, dirty, clean)]


def generate_function():
    # Start both tones at zero so the filter transient must decay first
    step = 0.25e-9
    uniform = np.arange(int(round(1.8e-6 / step)) + 1) * step
    source = np.sin(2 * np.pi * IF_HZ * uniform) + 0.7 * np.sin(2 * np.pi * IMAGE_HZ * uniform + 0.5)
    system = signal.lti(*bandpass(IF_HZ, 2.0, 0.5))
    _, output, _ = system.output(source, uniform)
    rng = np.random.default_rng(5)
    picks = np.cumsum(rng.integers(4, 11, uniform.size))
    picks = np.append(picks[picks < uniform.size - 1], uniform.size - 1)
    picks = np.concatenate(([0], picks))
    return uniform[picks], [1e-6 * source[picks], 1e-6 * output[picks]]


def settle_wave(name, time):
    since = np.maximum(time - T0, 0.0)
    after = time >= T0
    if name == "settle_rise.txt":
        return 40e-6 * np.where(after, 1 - np.exp(-since / TAU), 0.0)
    if name == "settle_fall.txt":
        return 40e-6 * (1 + 3 * np.exp(-since / TAU))
    if name == "settle_ring.txt":
        return np.where(after, 1 - np.exp(-since / 0.3e-6) * np.cos(2 * np.pi * since / 0.24e-6), 0.0)
    if name == "settle_never.txt":
        return 1 + 0.1 * np.sin(2 * np.pi * time / 1e-6)
    if name == "settle_glitch.txt":
        glitch = (time > 5.85e-6) & (time < 5.87e-6)
        return 40e-6 * (1 - np.exp(-since / TAU) + 0.05 * glitch)
    raise KeyError(name)


def generate_settle(name):
    time = time_grid(6e-6, 10e-9, seed=7)
    return time, [settle_wave(name, time)]


def tone_amplitude(name, period):
    if name == "tone_rise.txt":
        return 1 - 0.5 ** period
    return 1 + 3 * 0.5 ** period


def generate_tone(name):
    # Hold the amplitude over each whole period after TONE_T0
    period = 1 / IF_HZ
    time = time_grid(TONE_T0 + 20.4 * period, period / 40, seed=11)
    index = np.floor((time - TONE_T0) / period)
    amplitude = np.where(index >= 0, tone_amplitude(name, np.maximum(index, 0)), 0.0)
    return time, [1e-6 * (0.2 + amplitude * np.sin(2 * np.pi * IF_HZ * (time - TONE_T0)))]


GENERATORS = {
    **{name: (lambda name=name: generate_bp(name)) for name in BP_CASES},
    **{name: (lambda name=name: generate_br(name)) for name in BR_CASES},
    "thd.txt": generate_thd,
    "function.txt": generate_function,
    **{name: (lambda name=name: generate_settle(name)) for name in (
        "settle_rise.txt", "settle_fall.txt", "settle_ring.txt", "settle_never.txt",
        "settle_glitch.txt")},
    **{name: (lambda name=name: generate_tone(name)) for name in ("tone_rise.txt", "tone_fall.txt")},
}


def format_wrdata(scale, vectors):
    # Repeat the scale before every vector, as ngspice wrdata does
    lines = []
    for index, point in enumerate(scale):
        fields = []
        for vector in vectors:
            fields.append(point)
            if np.iscomplexobj(vector):
                fields += [vector[index].real, vector[index].imag]
            else:
                fields.append(vector[index])
        lines.append("".join(f"{value: .8e} " for value in fields))
    return "\n".join(lines) + "\n"


def write_cases():
    for name, generator in GENERATORS.items():
        (CASES / name).write_text(format_wrdata(*generator()))
        print(f"wrote {CASES / name}")


def load(name, vectors=1, complex_values=False):
    return measure.read_wrdata(CASES / name, vectors=vectors, complex_values=complex_values)


# Command line

def start_cli(arguments, cwd):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.Popen(
        [sys.executable, "-m", "measure", *map(str, arguments)], cwd=cwd, env=environment,
        stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def run_cli_all(commands, cwd=CASES):
    # Start every command before waiting, to keep the suite short
    processes = [start_cli(arguments, cwd) for arguments in commands]
    results = []
    for arguments, process in zip(commands, processes):
        stdout, stderr = process.communicate(timeout=60)
        results.append(subprocess.CompletedProcess(arguments, process.returncode, stdout, stderr))
    return results


def run_cli(*arguments, cwd=CASES):
    return run_cli_all([arguments], cwd)[0]


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"bad figure line '{line}'"
        assert match.group(1) not in values, f"{match.group(1)} printed twice"
        values[match.group(1)] = float(match.group(2))
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("measure: error: "), result.stderr


# Committed cases

@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_cases_match_generators(name):
    scale, vectors = GENERATORS[name]()
    complex_values = np.iscomplexobj(vectors[0])
    stored_scale, stored = load(name, len(vectors), complex_values)
    assert np.allclose(stored_scale, scale, rtol=1e-7, atol=0)
    for vector, stored_vector in zip(vectors, stored):
        assert np.allclose(stored_vector, vector, rtol=1e-6, atol=1e-7 * np.max(np.abs(vector)))


# Reader

def test_reader_layouts():
    frequency, (response,) = load("bp_q2.txt", complex_values=True)
    assert response.dtype.kind == "c" and frequency.size == 201
    time, (source, output) = load("function.txt", vectors=2)
    assert source.shape == output.shape == time.shape


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("garbled.txt", "non-numeric"),
    ("header.txt", "non-numeric"),
    ("ragged.txt", "fields"),
    ("short.txt", "at least 3"),
])
def test_reader_rejects(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        load(name, complex_values=True)


def short_mantissa(text):
    # Write the last value again with fewer digits, as a cut and re-ended line reads
    head, last = text.rsplit(" ", 1)
    return f"{head} {float(last):.4e}\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:-4], "has no end"),
    (lambda text: text[:-9], "has no end"),
    (lambda text: text[:-9] + "\n", "number format"),
    (short_mantissa, "mantissa digits"),
])
def test_reader_rejects_cut_record(tmp_path, edit, message):
    text = (CASES / "thd.txt").read_text().rstrip(" \n")
    cut_text = edit(text)
    path = tmp_path / "cut.txt"
    path.write_text(cut_text)
    print(f"last line: '{cut_text.splitlines()[-1]}'")
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path)


def test_reader_rejects_wrong_layout():
    with pytest.raises(measure.MeasureError, match="fields"):
        load("bp_q2.txt")
    with pytest.raises(measure.MeasureError, match="fields"):
        load("thd.txt", vectors=2)


# Band-pass

@pytest.mark.parametrize("name", sorted(BP_CASES))
def test_f0_q(name):
    case = BP_CASES[name]
    frequency, (response,) = load(name, complex_values=True)
    f0, q, peak_db = measure.f0_q(frequency, response)
    print(f"{name}: f0 {f0 / 1e6:.5f} MHz, Q {q:.4f}, peak {peak_db:.4f} dB")
    assert f0 == pytest.approx(case["f0"], rel=2e-3)
    assert q == pytest.approx(case["q"], rel=1e-2)
    assert peak_db == pytest.approx(20 * math.log10(case["gain"]), abs=0.02)


def test_f0_q_needs_peak_and_edges():
    frequency = sweep(1e6, 100e6, 100)
    with pytest.raises(measure.MeasureError, match="no peak"):
        measure.f0_q(frequency, bandpass_response(200e6, 2.0, 1.0, frequency))
    upper = sweep(9e6, 30e6, 100)
    with pytest.raises(measure.MeasureError, match="low side"):
        measure.f0_q(upper, bandpass_response(10.7e6, 2.0, 1.0, upper))
    lower = sweep(3e6, 12e6, 100)
    with pytest.raises(measure.MeasureError, match="high side"):
        measure.f0_q(lower, bandpass_response(10.7e6, 2.0, 1.0, lower))


def lowpass_response(f0, q, frequency):
    omega = 2 * np.pi * f0
    return signal.freqs([omega ** 2], [1.0, omega / q, omega ** 2],
                        worN=2 * np.pi * np.asarray(frequency))[1]


def highpass_response(f0, q, frequency):
    omega = 2 * np.pi * f0
    return signal.freqs([1.0, 0.0, 0.0], [1.0, omega / q, omega ** 2],
                        worN=2 * np.pi * np.asarray(frequency))[1]


@pytest.mark.parametrize("shape", ["lowpass", "highpass"])
@pytest.mark.parametrize("q", [1.0, 2.0, 4.0, 7.0])
def test_f0_q_refuses_other_shapes(shape, q):
    frequency = sweep(1e6, 100e6, 400)
    response = {"lowpass": lowpass_response, "highpass": highpass_response}[shape]
    with pytest.raises(measure.MeasureError, match="not a band-pass|no peak|never falls"):
        measure.f0_q(frequency, response(10.7e6, q, frequency))


def test_f0_q_checks_phase_at_peak():
    frequency = sweep(1e6, 100e6, 400)
    response = bandpass_response(10.7e6, 4.0, 1.0, frequency)
    for degrees in (0.0, 180.0, 20.0, -160.0):
        f0, q, _ = measure.f0_q(frequency, response * np.exp(1j * np.radians(degrees)))
        assert f0 == pytest.approx(10.7e6, rel=2e-3) and q == pytest.approx(4.0, rel=1e-2)
    for degrees in (90.0, -90.0, 45.0):
        with pytest.raises(measure.MeasureError, match="phase at the peak"):
            measure.f0_q(frequency, response * np.exp(1j * np.radians(degrees)))


@pytest.mark.parametrize("q", [2.0, 7.0])
def test_damping_sign(q):
    frequency = sweep(1e6, 100e6, 200)
    omega = 2 * np.pi * 10.7e6
    s = 2j * np.pi * frequency
    left = (s * omega / q) / (s ** 2 + s * omega / q + omega ** 2)
    right = (s * omega / q) / (s ** 2 - s * omega / q + omega ** 2)
    print(f"Q {q}: damping {measure.damping(frequency, left):.4f} and {measure.damping(frequency, right):.4f}")
    assert measure.damping(frequency, left) == pytest.approx(1 / q, rel=1e-2)
    assert measure.damping(frequency, right) == pytest.approx(-1 / q, rel=1e-2)


# Band-reject

@pytest.mark.parametrize("name", sorted(BR_CASES))
def test_notch_depth(name):
    case = BR_CASES[name]
    frequency = sweep(**BR_SWEEP)
    ends = np.abs(bandreject_response(frequency=frequency[[0, -1]], **case))
    dense = np.linspace(10.0e6, 11.4e6, 200001)
    dense_response = np.abs(bandreject_response(frequency=dense, **case))
    expected = 20 * math.log10(ends.min() / dense_response.min())
    expected_notch = dense[np.argmin(dense_response)]

    _, (response,) = load(name, complex_values=True)
    depth_db, notch = measure.notch_depth_db(frequency, response)
    print(f"{name}: depth {depth_db:.3f} dB (expected {expected:.3f}), notch {notch / 1e6:.4f} MHz")
    assert abs(20 * math.log10(ends[0] / ends[1])) > 2.0
    assert depth_db == pytest.approx(expected, abs=0.2)
    assert depth_db <= expected + 0.01
    assert notch == pytest.approx(expected_notch, rel=2e-3)


def test_notch_needs_minimum_inside():
    frequency = sweep(1e6, 5e6, 100)
    with pytest.raises(measure.MeasureError, match="no notch"):
        measure.notch_depth_db(frequency, bandreject_response(10.7e6, 2.0, 0.05, 1e6, 1e6, frequency))


# THD

def expected_thd(harmonics):
    squares = sum(amplitude ** 2 for order, (amplitude, _) in THD_HARMONICS.items()
                  if order <= harmonics)
    return 100 * math.sqrt(squares)


@pytest.mark.parametrize("harmonics", [9, 11])
def test_thd(harmonics):
    time, (values,) = load("thd.txt")
    thd = measure.thd_pct(time, values, THD_HZ, 8, harmonics)
    print(f"THD to harmonic {harmonics}: {thd:.4f} %")
    assert thd == pytest.approx(expected_thd(harmonics), rel=1e-2)


@pytest.mark.parametrize("factor", [2.0, 0.5, 3.0])
def test_thd_refuses_wrong_frequency(factor):
    time, (values,) = load("thd.txt")
    with pytest.raises(measure.MeasureError, match="tone is elsewhere"):
        measure.thd_pct(time, values, THD_HZ * factor, 4)


def test_thd_rejects_short_record():
    time, (values,) = load("thd.txt")
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.thd_pct(time, values, THD_HZ, 14)
    with pytest.raises(measure.MeasureError, match="too few points"):
        measure.thd_pct(time, values, THD_HZ, 8, 60)
    with pytest.raises(measure.MeasureError, match="no fundamental"):
        measure.thd_pct(time, np.zeros_like(time), THD_HZ, 8)


# Tone and function

def expected_function(if_hz, image_hz):
    response = np.abs(bandpass_response(IF_HZ, 2.0, 0.5, [if_hz, image_hz]))
    gains = 20 * np.log10(response)
    return gains[0], gains[0] - gains[1]


def test_tone_amplitude_and_phase():
    time = time_grid(2e-6, 2e-9, seed=13)
    values = 0.1 + 3.0 * np.cos(2 * np.pi * IF_HZ * time + 0.7)
    amplitude = measure.tone(time, values, IF_HZ, 1e-6, 1e-6 + 10 / IF_HZ)
    assert abs(amplitude) == pytest.approx(3.0, rel=1e-4)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-3)
    with pytest.raises(measure.MeasureError, match="whole periods"):
        measure.tone(time, values, IF_HZ, 1e-6, 1e-6 + 10.5 / IF_HZ)


def test_common_window():
    assert measure.common_window(IF_HZ, IMAGE_HZ, 10) == pytest.approx(10 / IF_HZ, rel=1e-12)
    assert measure.common_window(IF_HZ, IMAGE_HZ, 11) == pytest.approx(15 / IF_HZ, rel=1e-12)
    assert measure.common_window(IMAGE_HZ, IF_HZ, 10) == pytest.approx(12 / IMAGE_HZ, rel=1e-12)


@pytest.mark.parametrize("if_hz, image_hz", [(IF_HZ, IMAGE_HZ), (IMAGE_HZ, IF_HZ)])
def test_function_gains(if_hz, image_hz):
    time, (source, output) = load("function.txt", vectors=2)
    if_gain_db, selectivity_db = measure.function_gains(time, source, output, if_hz, image_hz, 10)
    expected_gain, expected_selectivity = expected_function(if_hz, image_hz)
    print(f"IF {if_hz / 1e6} MHz: gain {if_gain_db:.4f} dB, selectivity {selectivity_db:.4f} dB")
    assert if_gain_db == pytest.approx(expected_gain, abs=0.01)
    assert selectivity_db == pytest.approx(expected_selectivity, abs=0.01)


def test_function_rejects_unfit_window():
    time, (source, output) = load("function.txt", vectors=2)
    with pytest.raises(measure.MeasureError, match="fits"):
        measure.function_gains(time, source, output, IF_HZ, IMAGE_HZ, 20)
    with pytest.raises(measure.MeasureError, match="fits"):
        measure.function_gains(time, source, output, IF_HZ, 12.8401e6, 10)
    with pytest.raises(measure.MeasureError, match="no input tone"):
        measure.function_gains(time, np.zeros_like(time), output, IF_HZ, IMAGE_HZ, 10)


# Settling

def ring_settle(tolerance):
    since = np.linspace(0.0, 3e-6, 2000001)
    error = np.abs(np.exp(-since / 0.3e-6) * np.cos(2 * np.pi * since / 0.24e-6))
    return since[np.flatnonzero(error > tolerance)[-1]]


@pytest.mark.parametrize("name, tolerance_pct, expected", [
    ("settle_rise.txt", 1.0, TAU * math.log(100)),
    ("settle_rise.txt", 5.0, TAU * math.log(20)),
    ("settle_fall.txt", 1.0, TAU * math.log(300)),
    ("settle_ring.txt", 1.0, ring_settle(0.01)),
])
def test_settle(name, tolerance_pct, expected):
    time, (values,) = load(name)
    seconds = measure.settle_time(time, values, T0, tolerance_pct)
    print(f"{name} at {tolerance_pct} %: {seconds * 1e6:.4f} us (expected {expected * 1e6:.4f})")
    assert seconds == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("name, message", [
    ("settle_never.txt", "never settles"),
    ("settle_glitch.txt", "final 5%"),
])
def test_settle_rejects(name, message):
    time, (values,) = load(name)
    with pytest.raises(measure.MeasureError, match=message):
        measure.settle_time(time, values, T0, 1.0)


@pytest.mark.parametrize("stop, expected", [(3e-6, None), (8e-6, 0.6e-6 * math.log(100))])
def test_settle_needs_a_still_end(stop, expected):
    time = time_grid(stop, 5e-9, seed=17)
    values = 40e-6 * (1 - np.exp(-time / 0.6e-6))
    if expected is None:
        with pytest.raises(measure.MeasureError, match="still moving"):
            measure.settle_time(time, values, 0.0, 1.0)
    else:
        assert measure.settle_time(time, values, 0.0, 1.0) == pytest.approx(expected, rel=5e-3)


def test_settle_rejects_no_step():
    time = time_grid(6e-6, 10e-9, seed=7)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.settle_time(time, np.full_like(time, 40e-6), T0, 1.0)
    steady = 1e-6 * np.sin(2 * np.pi * IF_HZ * time)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.settle_tone_time(time, steady, TONE_T0, IF_HZ, 1.0)


def test_settle_rejects_late_t0():
    time, (values,) = load("settle_rise.txt")
    with pytest.raises(measure.MeasureError, match="final 5%"):
        measure.settle_time(time, values, 5.8e-6, 1.0)


@pytest.mark.parametrize("name, periods", [("tone_rise.txt", 4), ("tone_fall.txt", 5)])
def test_settle_tone(name, periods):
    time, (values,) = load(name)
    seconds = measure.settle_tone_time(time, values, TONE_T0, IF_HZ, 1.0)
    print(f"{name}: {seconds * 1e6:.4f} us")
    assert seconds == pytest.approx(periods / IF_HZ, rel=1e-6)


def test_settle_tone_rejects():
    time, (values,) = load("tone_rise.txt")
    with pytest.raises(measure.MeasureError, match="too few whole periods"):
        measure.settle_tone_time(time, values, time[-1] - 3.5 / IF_HZ, IF_HZ, 1.0)
    growing = 1.3 ** np.floor(time * IF_HZ) * np.sin(2 * np.pi * IF_HZ * time)
    with pytest.raises(measure.MeasureError, match="never settles"):
        measure.settle_tone_time(time, growing, TONE_T0, IF_HZ, 1.0)


# Gains of the other functions

def allpass_response(f0, q, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    omega = 2 * np.pi * f0
    return (s ** 2 - s * omega / q + omega ** 2) / (s ** 2 + s * omega / q + omega ** 2)


def test_gain_at():
    frequency = sweep(1e6, 100e6, 100)
    lowpass = lowpass_response(10.7e6, 2.0, frequency)
    assert measure.gain_db_at(frequency, lowpass, 1.07e6) == pytest.approx(
        -20 * math.log10(math.hypot(0.99, 0.05)), abs=0.01)
    highpass = highpass_response(10.7e6, 2.0, frequency)
    assert measure.gain_db_at(frequency, highpass, 32.1e6) == pytest.approx(
        20 * math.log10(9 / math.hypot(8, 1.5)), abs=0.01)
    assert measure.gain_db_at(frequency, 2 * highpass, 1.07e6) == pytest.approx(
        20 * math.log10(2 * 0.01 / math.hypot(0.99, 0.05)), abs=0.05)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.gain_db_at(frequency, lowpass, 200e6)


def test_deviation():
    frequency = sweep(1e6, 100e6, 100)
    flat = allpass_response(10.7e6, 2.0, frequency)
    assert measure.deviation_db(frequency, flat, 3.57e6, 32.1e6) == pytest.approx(0.0, abs=1e-6)

    # A dip of 2 dB and a peak of 1 dB: the larger distance counts in either order
    def bump(centre_hz, level_db):
        return (10 ** (level_db / 20) - 1) * np.exp(
            -((np.log10(frequency) - math.log10(centre_hz)) / 0.05) ** 2)

    for dip_hz, peak_hz in ((6e6, 20e6), (20e6, 6e6)):
        shaped = flat * (1 + bump(dip_hz, -2.0) + bump(peak_hz, 1.0))
        deviation = measure.deviation_db(frequency, shaped, 3.57e6, 32.1e6)
        assert deviation == pytest.approx(2.0, abs=0.05)
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.deviation_db(frequency, flat, 3e7, 1e7)


# Loop gain

def two_pole_loop(gain, first_hz, second_hz, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def test_loop_margins_two_poles():
    frequency = sweep(1e3, 1e10, 200)
    peak_db, margin, gain_margin = measure.loop_margins(
        frequency, two_pole_loop(1000.0, 1e4, 1e7, frequency))
    unity = optimize.brentq(lambda f: abs(two_pole_loop(1000.0, 1e4, 1e7, f)) - 1, 1e6, 1e9)
    expected = 180 - math.degrees(math.atan(unity / 1e4) + math.atan(unity / 1e7))
    print(f"two poles: peak {peak_db:.3f} dB, margin {margin:.3f} deg (expected {expected:.3f})")
    assert peak_db == pytest.approx(60.0, abs=0.05)
    assert margin == pytest.approx(expected, abs=0.5)
    assert gain_margin is None


def test_loop_margins_three_poles_and_order():
    frequency = sweep(1e3, 1e10, 400)
    s = 2j * np.pi * frequency
    loop_gain = 10.0 / (1 + s / (2 * np.pi * 1e6)) ** 3
    _, margin, gain_margin = measure.loop_margins(frequency, loop_gain)

    # Three equal poles turn 180 degrees where each turns 60, so |T| is 10/8 there
    assert gain_margin == pytest.approx(-20 * math.log10(10 / 8), abs=0.05)
    assert margin < 0.0 or margin < 10.0
    _, reversed_margin, _ = measure.loop_margins(frequency, np.conj(loop_gain))
    assert reversed_margin == pytest.approx(margin, abs=1e-9)


def test_loop_margins_below_unity():
    frequency = sweep(1e3, 1e10, 200)
    peak_db, margin, gain_margin = measure.loop_margins(
        frequency, -0.4 * two_pole_loop(1.0, 1e6, 1e8, frequency))
    assert margin == 180.0
    assert peak_db == pytest.approx(20 * math.log10(0.4), abs=1e-3)
    assert gain_margin == pytest.approx(-20 * math.log10(0.4), abs=1e-3)


def test_loop_margins_rejects():
    frequency = sweep(1e3, 1e10, 200)
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.loop_margins(frequency, np.zeros(frequency.size, dtype=complex))
    with pytest.raises(measure.MeasureError, match="increasing"):
        measure.loop_margins(frequency[::-1], two_pole_loop(10.0, 1e4, 1e7, frequency))


# Command line

def test_cli_figures():
    print("running every subcommand")
    bp, br, thd, function, settle, tone = map(figures, run_cli_all([
        ("bp", "bp_q4.txt"),
        ("br", "br_high_lower.txt"),
        ("thd", "thd.txt", "--freq", THD_HZ, "--periods", 8),
        ("function", "function.txt", "--if", "10.7e6", "--image", "12.84e6", "--periods", 10),
        ("settle", "settle_rise.txt", "--t0", T0, "--tol-pct", 1, "--name", "bias_settle_us"),
        ("settle-tone", "tone_rise.txt", "--t0", TONE_T0, "--freq", IF_HZ, "--tol-db", 1,
         "--name", "bp_settle_us"),
    ]))

    # AC figures
    assert set(bp) == {"f0_mhz", "q", "peak_db", "damping"}
    assert bp["damping"] == pytest.approx(0.25, rel=1e-2)
    assert bp["f0_mhz"] == pytest.approx(10.7, rel=2e-3)
    assert bp["q"] == pytest.approx(4.0, rel=1e-2)
    assert bp["peak_db"] == pytest.approx(0.0, abs=0.02)
    assert set(br) == {"depth_db", "notch_mhz"}
    assert br["notch_mhz"] == pytest.approx(10.7, rel=2e-3)

    # Transient figures
    assert thd == {"thd_pct": pytest.approx(expected_thd(9), rel=1e-2)}
    expected_gain, expected_selectivity = expected_function(IF_HZ, IMAGE_HZ)
    assert function == {"if_gain_db": pytest.approx(expected_gain, abs=0.01),
                        "selectivity_db": pytest.approx(expected_selectivity, abs=0.01)}
    assert settle == {"bias_settle_us": pytest.approx(TAU * math.log(100) * 1e6, rel=5e-3)}
    assert tone == {"bp_settle_us": pytest.approx(4e6 / IF_HZ, rel=1e-6)}


@pytest.mark.parametrize("arguments", [
    ("bp", "missing.txt"),
    ("bp", "empty.txt"),
    ("bp", "garbled.txt"),
    ("br", "ragged.txt"),
    ("bp", "short.txt"),
    ("bp", "thd.txt"),
    ("thd", "thd.txt", "--freq", THD_HZ, "--periods", 14),
    ("function", "function.txt", "--if", IF_HZ, "--image", IMAGE_HZ, "--periods", 20),
    ("settle", "settle_never.txt", "--t0", T0, "--tol-pct", 1, "--name", "bias_us"),
    ("settle-tone", "tone_rise.txt", "--t0", 2.1e-6, "--freq", IF_HZ, "--tol-db", 1,
     "--name", "bp_us"),
    ("thd", "thd.txt", "--freq", "fast", "--periods", 8),
    ("thd", "thd.txt", "--freq", 2 * THD_HZ, "--periods", 8),
    ("bp", "br_low_lower.txt"),
    ("settle",),
])
def test_cli_failures(arguments):
    assert_fails(run_cli(*arguments))


# ngspice output

def test_ngspice_rlc(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    shutil.copy(CASES / DECK, tmp_path / DECK)
    print(f"running ngspice on {DECK}")
    result = subprocess.run(["ngspice", "-b", DECK], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    # Tank values from the deck
    inductance, capacitance, resistance = 1e-6, 221.2e-12, 268.9
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q = resistance * math.sqrt(capacitance / inductance)

    def tank_db(frequency):
        detune = frequency / f0 - f0 / frequency
        return -10 * math.log10(1 + (q * detune) ** 2)

    def trap(frequency):
        omega = 2 * np.pi * frequency
        impedance = 3.0 + 1j * omega * inductance + 1 / (1j * omega * capacitance)
        return np.abs(impedance / (300.0 + impedance))

    print("measuring the ngspice output")
    bp, br, function, thd, settle, tone = map(figures, run_cli_all([
        ("bp", "bp.txt"),
        ("br", "br.txt"),
        ("function", "function.txt", "--if", "10.7e6", "--image", "12.84e6", "--periods", 10),
        ("thd", "thd.txt", "--freq", "1e6", "--periods", 2, "--harmonics", 5),
        ("settle", "settle.txt", "--t0", "1e-6", "--tol-pct", 1, "--name", "bias_us"),
        ("settle-tone", "settle_tone.txt", "--t0", "1e-6", "--freq", "10.7e6", "--tol-db", 1,
         "--name", "tone_us"),
    ], cwd=tmp_path))
    for name, values in zip(("bp", "br", "function", "thd", "settle", "settle-tone"),
                            (bp, br, function, thd, settle, tone)):
        print(f"ngspice {name}: {values}")

    # Band-pass and band-reject
    assert bp["f0_mhz"] == pytest.approx(f0 / 1e6, rel=1e-3)
    assert bp["q"] == pytest.approx(q, rel=1e-2)
    assert bp["peak_db"] == pytest.approx(0.0, abs=0.02)
    dense = np.linspace(9e6, 12e6, 300001)
    expected_depth = 20 * math.log10(min(trap(5e6), trap(25e6)) / trap(dense).min())
    assert br["depth_db"] == pytest.approx(expected_depth, abs=0.1)
    assert br["notch_mhz"] == pytest.approx(f0 / 1e6, rel=2e-3)

    # Two tones, distortion and the RC step
    assert function["if_gain_db"] == pytest.approx(tank_db(IF_HZ), abs=0.02)
    assert function["selectivity_db"] == pytest.approx(tank_db(IF_HZ) - tank_db(IMAGE_HZ), abs=0.02)
    assert thd["thd_pct"] == pytest.approx(2.0, rel=1e-3)

    # The 1 ns current ramp delays the RC response by half its length
    assert settle["bias_us"] == pytest.approx(0.2 * math.log(100) + 0.0005, rel=2e-3)

    # Per-period amplitudes can land one period either side of the envelope crossing
    envelope_time = 2 * resistance * capacitance * math.log(1 / (1 - 10 ** (-1 / 20)))
    period = 1 / IF_HZ
    assert envelope_time - period <= tone["tone_us"] * 1e-6 <= envelope_time + period


if __name__ == "__main__":
    write_cases()


def test_f0_q_takes_a_parasitic_pole():
    # A pole at 50 MHz steepens the band-pass's far skirt towards 40 dB a decade
    frequency = sweep(1e6, 100e6, 400)
    pole = 1.0 / (1.0 + 1j * np.asarray(frequency) / 50e6)
    f0, q, _ = measure.f0_q(frequency, bandpass_response(10.7e6, 4.0, 1.0, frequency) * pole)
    assert f0 == pytest.approx(10.7e6, rel=1e-2) and q == pytest.approx(4.0, rel=5e-2)


def test_f0_q_needs_the_skirts():
    narrow = sweep(8e6, 14e6, 400)
    with pytest.raises(measure.MeasureError, match="does not reach the low skirt"):
        measure.f0_q(narrow, bandpass_response(10.7e6, 4.0, 1.0, narrow))
