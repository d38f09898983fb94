from pathlib import Path

import numpy as np
import pytest

from zapthermo import sweep

CASES = Path(__file__).parent / "cases"


# wrdata table
def test_table_columns():
    temperatures, traces = sweep.read_table(CASES / "sweep_table.txt", 3)
    assert list(temperatures) == [-20, 27, 85]
    assert traces[1, 0] == pytest.approx(0.43)
    assert traces[2, 1] == pytest.approx(0.35)
    assert traces[0, 2] == pytest.approx(1.0e-6)


def test_table_wrong_count_fails():
    with pytest.raises(ValueError):
        sweep.read_table(CASES / "sweep_table.txt", 2)


def test_table_garbled_fails():
    with pytest.raises(ValueError):
        sweep.read_table(CASES / "sweep_table_garbled.txt", 3)


def test_table_missing_fails():
    with pytest.raises(OSError):
        sweep.read_table(CASES / "sweep_no_such_table.txt", 3)


# Theta slope
def test_slope_known_answer():
    # Theta = 1.4 - 0.006 (T - 27) with Vp3 held at 0.3 V
    temperatures = [-20, 0, 27, 50, 85]
    vp3 = [0.3] * 5
    vn1 = [0.3 * (1.4 - 0.006 * (t - 27)) for t in temperatures]
    assert sweep.theta_slope(temperatures, vn1, vp3) == pytest.approx(-0.006, rel=1e-6)


def test_slope_sign_follows_ptat_denominator():
    # A fixed Vn1 over a rising Vp3 must give a falling Theta
    temperatures = [-20, 85]
    assert sweep.theta_slope(temperatures, [0.4, 0.4], [0.25, 0.35]) < 0
    assert sweep.theta_slope(temperatures, [0.4, 0.4], [0.35, 0.25]) > 0


def test_slope_bad_input_fails():
    with pytest.raises(ValueError):
        sweep.theta_slope([27], [0.4], [0.3])
    with pytest.raises(ValueError):
        sweep.theta_slope([0, 27], [0.4, 0.4], [0.3, 0.0])
    with pytest.raises(ValueError):
        sweep.theta_slope([0, 27, 50], [0.4, 0.4], [0.3, 0.3])


# headroom
VALUES = {"vds_a": 0.30, "vdsat_a": 0.14, "vds_b": 0.50, "vdsat_b": 0.10, "vds_c": 0.08, "vdsat_c": 0.15}


def test_margins_known_answer():
    result = sweep.margins(VALUES, ["a", "b", "c"])
    assert result["a"] == pytest.approx(0.16)
    assert result["b"] == pytest.approx(0.40)
    assert result["c"] == pytest.approx(-0.07)


def test_margins_missing_figure_fails():
    with pytest.raises(ValueError):
        sweep.margins({"vds_a": 0.3}, ["a"])


def test_stack_spare_sums_margins():
    spare = sweep.stack_spare(VALUES, {"two": ["a", "b"], "one": ["c"]})
    assert spare["two"] == pytest.approx(0.56)
    assert spare["one"] == pytest.approx(-0.07)


def test_worst_in_both_orders():
    assert sweep.worst({"low": 0.1, "high": 0.4}) == ("low", 0.1)
    assert sweep.worst({"high": 0.4, "low": 0.1}) == ("low", 0.1)


def test_worst_empty_fails():
    with pytest.raises(ValueError):
        sweep.worst({})


# netlist readers
def test_devices_and_nodes():
    text = (CASES / "sweep_core.spice").read_text()
    assert sweep.devices(text) == {"mirror_unit": "sky130_fd_pr__pfet_01v8_lvt",
                                   "cascode_unit": "sky130_fd_pr__pfet_01v8_lvt",
                                   "vn1": "sky130_fd_pr__nfet_01v8_lvt"}
    assert sweep.nodes(text) == ["unit_mid"]


def test_devices_empty_netlist_fails():
    with pytest.raises(ValueError):
        sweep.devices("* nothing here\n")


def test_stacks_name_real_devices():
    found = sweep.devices(sweep.CORE.read_text())
    for names in sweep.STACKS.values():
        assert set(names) <= set(found)
    assert set(sweep.SATURATED) <= set(found)


# curvature figures
TEMPERATURES = np.arange(-20.0, 86.0, 5.0)
KELVIN = TEMPERATURES + 273.15
IDEAL_V4 = 8.617333e-5 * KELVIN * np.log(8)


def ideal_core(a=0.9, b=0.5):
    x = KELVIN / 300
    vp3 = 5.2 * IDEAL_V4
    vn1 = vp3 * (a + b * x) / x
    current = 1e-6 * x**1.5
    return vn1, vp3, current


def test_curvature_of_ideal_laws_is_zero():
    vn1, vp3, current = ideal_core()
    figures = sweep.curvature(TEMPERATURES, vn1, vp3, current, IDEAL_V4)
    assert figures["v4_ratio_cold"] == pytest.approx(1.0, abs=1e-6)
    assert figures["v4_ratio_hot"] == pytest.approx(1.0, abs=1e-6)
    assert figures["v4_over_t_span_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vp3_over_t_span_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vp3_over_v4_span_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["current_ratio"] == pytest.approx((358.15 / 253.15) ** 1.5)
    assert figures["residual_c"] == pytest.approx(0.0, abs=1e-9)


def test_curvature_sees_a_pedestal_on_v4():
    # 2 mV on V4 and Vp3 is no longer PTAT: span of V4/T and a residual
    vn1, vp3, current = ideal_core()
    v4 = IDEAL_V4 + 2e-3
    figures = sweep.curvature(TEMPERATURES, vn1, 5.2 * v4, current, v4)
    assert figures["v4_ratio_cold"] > figures["v4_ratio_hot"] > 1
    span = (2e-3 / 253.15 - 2e-3 / 358.15) / np.mean(v4 / KELVIN) * 100
    assert figures["v4_over_t_span_pct"] == pytest.approx(span)
    assert figures["vp3_over_v4_span_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["residual_c"] > 0.1
    assert figures["residual_vn1_alone_c"] == pytest.approx(0.0, abs=1e-6)


def test_curvature_falling_current_ratio():
    vn1, vp3, current = ideal_core()
    figures = sweep.curvature(TEMPERATURES, vn1, vp3, current[::-1], IDEAL_V4)
    assert figures["current_ratio"] < 1


def test_curvature_bad_input_fails():
    vn1, vp3, current = ideal_core()
    with pytest.raises(ValueError):
        sweep.curvature(TEMPERATURES[:-1], vn1, vp3, current, IDEAL_V4)
    with pytest.raises(ValueError):
        sweep.curvature(TEMPERATURES, vn1, -vp3, current, IDEAL_V4)
