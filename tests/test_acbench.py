"""Power-up checks of the AC bench runner"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

from acbench import oscillating  # noqa: E402


def record(wave, end=4e-6, points=4000):
    """Build a transient record of one node from a function of time"""
    return [{"time": end * k / points, "v(n1)": wave(end * k / points)}
            for k in range(points + 1)]


def test_limit_cycle_found():
    swinging = oscillating(record(lambda t: 1.16 + 0.058 * math.sin(2 * math.pi * 16.2e6 * t)))
    assert swinging is not None
    node, swing, hertz = swinging
    assert node == "v(n1)"
    assert abs(swing - 0.116) < 0.002
    assert abs(hertz - 16.2e6) < 0.3e6


def test_slow_drift_passes():
    # The keeper's reference still rises about 100 mV over the last 0.4 us
    assert oscillating(record(lambda t: 0.8 + 0.25e6 * t)) is None


def test_small_ripple_passes():
    assert oscillating(record(lambda t: 1.16 + 0.004 * math.sin(2 * math.pi * 10e6 * t))) is None


def test_decaying_ring_passes():
    ring = record(lambda t: 1.16 + 0.3 * math.exp(-t / 0.2e-6) * math.sin(2 * math.pi * 10e6 * t))
    assert oscillating(ring) is None


def test_slowly_dying_ring_passes():
    # A ring of 46 mV at 8.6 MHz that halves in about 0.5 us is settling, not held
    ring = record(lambda t: 1.16 + 0.046 * math.exp(-(t - 3.5e-6) / 0.75e-6)
                  * math.sin(2 * math.pi * 8.6e6 * t))
    assert oscillating(ring) is None


def test_growing_cycle_found():
    growing = record(lambda t: 1.16 + 0.02 * math.exp((t - 3.6e-6) / 1e-6)
                     * math.sin(2 * math.pi * 12e6 * t))
    assert oscillating(growing) is not None


def test_thermal_node_not_named():
    # A held cycle shows on the npn's thermal node too, in kelvin, and the
    # electrical node is the one to name
    points = record(lambda t: 1.16 + 0.05 * math.sin(2 * math.pi * 12e6 * t))
    for point in points:
        point["v(xq4.t)"] = 3 * (point["v(n1)"] - 1.16)
    node, _, _ = oscillating(points)
    assert node == "v(n1)"
