import numpy as np
import pytest

from zapthermo import gmid, kit

THERMAL = 0.02585


def weak_inversion(slope=1.3, width=4.0):
    vgs = np.linspace(0.1, 0.4, 61)
    current = 1e-12 * np.exp(vgs / (slope * THERMAL))
    gm = current / (slope * THERMAL)
    gds = current / 20.0
    cgg = np.full(vgs.size, 10e-15)
    return vgs, current, gm, gds, cgg, width


def test_figures_of_an_exponential_device():
    table = gmid.figures(*weak_inversion())
    assert table["gm_id"] == pytest.approx(1 / (1.3 * THERMAL), rel=1e-9)
    assert table["gain"][0] == pytest.approx(20.0 / (1.3 * THERMAL))
    assert table["id_per_w"][10] == pytest.approx(table["id_a"][10] / 4.0)
    assert table["ft_hz"][5] == pytest.approx(table["gm_id"][5] * table["id_a"][5] / (2 * np.pi * 10e-15))


def test_pmos_sign_is_taken_off():
    vgs, current, gm, gds, cgg, width = weak_inversion()
    table = gmid.figures(vgs, -current, -gm, -gds, cgg, width)
    assert np.all(table["gm_id"] > 0)
    assert np.all(table["gain"] > 0)


def test_figures_reject_dead_sweeps():
    vgs, current, gm, gds, cgg, width = weak_inversion()
    current[3] = 0
    with pytest.raises(ValueError):
        gmid.figures(vgs, current, gm, gds, cgg, width)


def test_at_gmid_interpolates_on_the_strong_side():
    vgs = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7])
    table = {
        "vgs": vgs,
        "gm_id": np.array([20.0, 25.0, 22.0, 16.0, 10.0, 6.0]),
        "id_per_w": np.array([1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4]),
        "gain": np.array([100.0, 100, 90, 80, 70, 60]),
        "ft_hz": np.array([1e6, 1e7, 1e8, 1e9, 2e9, 3e9]),
    }
    row = gmid.at_gmid(table, 13.0)
    assert row["vgs"] == pytest.approx(0.55)
    assert row["id_per_w"] == pytest.approx(5.5e-6)
    assert gmid.at_gmid(table, 30.0) is None
    assert gmid.at_gmid(table, 2.0) is None


def test_parse_rejects_wrong_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.ones((4, 9)))
    with pytest.raises(ValueError):
        gmid.parse(path, 1)


def test_parse_splits_devices(tmp_path):
    path = tmp_path / "sweep.txt"
    vgs = np.array([0.1, 0.2])
    columns = []
    for device in range(2):
        for probe in range(5):
            columns += [vgs, vgs * 0 + 10 * device + probe]
    np.savetxt(path, np.column_stack(columns))
    blocks = gmid.parse(path, 2)
    assert list(blocks[1][1][0]) == [10, 11, 12, 13, 14]


def test_values_reads_figures_and_fails_on_a_failed_measure():
    found = kit.values("theta = 1.5\nd0 = 9.000e+00\nsome text = x\n")
    assert found == {"theta": 1.5, "d0": 9.0}
    with pytest.raises(kit.SimulationError):
        kit.values("meas tran done_at when v(done)=0.9 rise=1 failed!\n")


def test_unknown_corner_is_refused():
    with pytest.raises(ValueError):
        kit.corner("nokit")
