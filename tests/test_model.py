"""Model bench's parameter extraction and the Verilog-A model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

VT27 = bench.thermal_voltage(27.0)


def ptat_runs(r0, tc1, tc2, scale=1.0):
    runs = {}
    for temp in bench.LAW_TEMPS:
        offset = temp - 27.0
        resistance = r0 * (1 + tc1 * offset + tc2 * offset ** 2)
        runs[temp] = {"i_ptat": scale * bench.thermal_voltage(temp) * bench.LN_N / resistance}
    return runs


def test_law_known_answer():
    print("fitting a PTAT law with 170 ppm/K and 0.5 ppm/K^2")
    found = bench.law(ptat_runs(6190.0, 170e-6, 0.5e-6))
    assert found["r_ptat"] == pytest.approx(6190.0, rel=1e-6)
    assert found["tc1"] == pytest.approx(170e-6, rel=1e-4)
    assert found["tc2"] == pytest.approx(0.5e-6, rel=1e-3)


def test_law_twice_the_current_halves_r():
    found = bench.law(ptat_runs(6190.0, 170e-6, 0.0, scale=2.0))
    assert found["r_ptat"] == pytest.approx(3095.0, rel=1e-6)


def test_law_refuses_a_dead_core():
    runs = ptat_runs(6190.0, 0.0, 0.0)
    runs[85.0]["i_ptat"] = 0.0
    with pytest.raises(bench.ModelError):
        bench.law(runs)


def ideal_blocks(rx_factor=1.0, alpha=1.0, lag_deg=0.0, ib=8.7e-6, cap=10e-12, rs=120.0,
                 g_node=1e-7, c_node=50e-15):
    """Probe currents of ideal conveyors, as ngspice's source currents"""
    figures = {}
    for point, frequency in (("lo", bench.F_LOW), ("f0", bench.F_REF)):
        omega = 2 * math.pi * frequency
        lag = math.radians(lag_deg) * frequency / bench.F_REF
        delay = complex(math.cos(lag), -math.sin(lag))
        gx = 2 * ib / (rx_factor * VT27)
        gx3 = gx / 2
        load = complex(g_node / 2, omega * c_node / 2)
        probes = {
            "vx1": gx, "vz1": -alpha * gx * delay, "vy1": -load,
            "vx2": gx, "vz2": alpha * gx * delay, "vy2": -load,
            "vzw1": -load, "vzw2": -load,
            "vx3": -gx3, "vz3": -alpha * gx3 * delay,
            "vc1": -1 / complex(rs, -1 / (omega * cap)), "vd2": -1 / complex(rs, -1 / (omega * cap)),
        }
        for probe, value in probes.items():
            figures[f"{point}_{probe}_re"] = value.real
            figures[f"{point}_{probe}_im"] = value.imag
    return figures


BIAS = {"ib1": 8.7e-6, "ib2": 8.7e-6, "ib3": 4.35e-6}


def test_blocks_known_answer():
    print("extracting ideal conveyors with Rx 1.1 times VT/(2 IB), gain 0.98 and 5 degrees of lag")
    found = bench.block_parameters(BIAS, ideal_blocks(1.1, 0.98, 5.0), 27.0)
    for index in (1, 2, 3):
        assert found[f"rx_k{index}"] == pytest.approx(1.1, rel=1e-9)
        assert found[f"alpha{index}"] == pytest.approx(0.98, rel=1e-9)
        assert found[f"phase{index}_deg"] == pytest.approx(-5.0 * (1 - bench.F_LOW / bench.F_REF), rel=1e-6)
    assert found["g1"] == pytest.approx(1e-7, rel=1e-9)
    assert found["cp2"] == pytest.approx(50e-15, rel=1e-9)
    assert found["cap1"] == pytest.approx(10e-12, rel=1e-9)
    assert found["rs2"] == pytest.approx(120.0, rel=1e-9)


def test_blocks_factor_of_two():
    found = bench.block_parameters(BIAS, ideal_blocks(2.0), 27.0)
    assert found["rx_k1"] == pytest.approx(2.0, rel=1e-9)
    assert found["rx_k3"] == pytest.approx(2.0, rel=1e-9)


def test_blocks_refuse_a_dead_conveyor():
    figures = ideal_blocks()
    for point in ("lo", "f0"):
        figures[f"{point}_vx2_re"] = figures[f"{point}_vx2_im"] = 0.0
    with pytest.raises(bench.ModelError):
        bench.block_parameters(BIAS, figures, 27.0)


@pytest.mark.parametrize("text", ["", "i_ptat = 8.7e-6\n", "i_ptat = 8.7e-6\nib1 = nan(ind)x\n",
                                  "i_ptat = 8.7e-6\nib1 = 1e-6\nib1 = 1e-6\n"])
def test_garbled_log_fails(text):
    with pytest.raises(bench.ModelError):
        bench.read_figures(text, ("i_ptat", "ib1"))


def test_log_read():
    text = "model: running\ni_ptat = 8.7e-06\nib1 = 9.1e-06\nother = 3\n"
    assert bench.read_figures(text, ("i_ptat", "ib1")) == {"i_ptat": 8.7e-6, "ib1": 9.1e-6}


def test_ideal_model_f0(tmp_path):
    # ln 8/(pi R C) with ideal conveyors and no lead
    if not bench.OSDI.is_file():
        pytest.fail(f"{bench.OSDI} is missing: run make model")
    parameters = {"r_ptat": 6190.0, "cap1": 10e-12, "cap2": 10e-12, "rs1": 1e-3, "rs2": 1e-3}
    found = bench.model_f0(parameters, tmp_path, "ideal", 27.0,
                           [("a", {"fsel": 2, "qsel": 2, "trim": 24}),
                            ("b", {"fsel": 2, "qsel": 2, "trim": 63})])
    expected = math.log(8) / (math.pi * 6190.0 * 10e-12)
    print(f"ideal model f0 {found['a'] / 1e6:.4f} MHz against {expected / 1e6:.4f} MHz")
    assert found["a"] == pytest.approx(expected, rel=2e-3)
    assert found["b"] == pytest.approx(expected * 149 / 110, rel=2e-3)


def test_model_constant_bias_drifts_with_vt(tmp_path):
    if not bench.OSDI.is_file():
        pytest.fail(f"{bench.OSDI} is missing: run make model")
    parameters = {"r_ptat": 6190.0, "cap1": 10e-12, "cap2": 10e-12, "rs1": 1e-3, "rs2": 1e-3,
                  "ib_const": VT27 * math.log(8) / 6190.0}
    cold = bench.model_f0(parameters, tmp_path, "cold", -20.0,
                          [("ptat", {"bias": 0}), ("const", {"bias": 1})])
    hot = bench.model_f0(parameters, tmp_path, "hot", 85.0,
                         [("ptat", {"bias": 0}), ("const", {"bias": 1})])
    assert hot["ptat"] == pytest.approx(cold["ptat"], rel=2e-3)
    assert cold["const"] / hot["const"] == pytest.approx((85 + 273.15) / (-20 + 273.15), rel=2e-3)


def test_rx_law_known_answer():
    # rx_k rising 200 ppm/K about 27 C with 1 ppm/K^2 of bow, in every conveyor
    by_temp = {}
    for temp in bench.LAW_TEMPS:
        offset = temp - 27.0
        factor = 1 + 200e-6 * offset + 1e-6 * offset ** 2
        by_temp[temp] = {f"rx_k{i}": (1.05 + 0.01 * i) * factor for i in (1, 2, 3)}
    found = bench.rx_law(by_temp)
    assert found["rx_tc1"] == pytest.approx(200e-6, rel=1e-6)
    assert found["rx_tc2"] == pytest.approx(1e-6, rel=1e-6)


def test_rx_law_needs_27c():
    by_temp = {temp: {f"rx_k{i}": 1.0 for i in (1, 2, 3)} for temp in (-20.0, 30.0, 85.0)}
    with pytest.raises(bench.ModelError):
        bench.rx_law(by_temp)
