from pathlib import Path

import pytest

from zapthermo import convert, kit

CASES = Path(__file__).parent / "cases" / "convert"


def found(name):
    return kit.values((CASES / name).read_text())


def test_average_pins_and_stop_time():
    assert convert.params("fast", 1)["tstop"] == "90u"
    assert convert.params("fine", 4) == {"mode_fine": 1, "average0": 1, "average1": 0, "tstart": "45u",
                                         "tstop": "790u"}
    assert (convert.params("fast", 16)["average0"], convert.params("fast", 16)["average1"]) == (0, 1)
    assert (convert.params("fine", 64)["average0"], convert.params("fine", 64)["average1"]) == (1, 1)
    with pytest.raises(ValueError):
        convert.params("fast", 8)
    with pytest.raises(ValueError):
        convert.params("slow", 1)


def test_theta_from_four_sums():
    run = convert.result(found("average4.log"), 4)
    assert run["sums"] == {"d0": 156, "dn": 820, "dp": 724}
    assert run["codes"]["d0"] == pytest.approx(39)
    assert run["theta"] == pytest.approx(664 / 568)
    assert run["theta_error_pct"] == pytest.approx(100 * abs(664 / 568 - 1.1713) / 1.1713)
    assert run["theta_error_pct"] == pytest.approx(0.1952, abs=1e-3)


def test_swapped_sums_move_theta():
    swapped = dict(found("average4.log"), dn=724.0, dp=820.0)
    run = convert.result(swapped, 4)
    assert run["theta"] == pytest.approx(568 / 664)
    assert run["theta_error_pct"] > 25


def test_overflow_or_missing_sums_fail():
    with pytest.raises(kit.SimulationError):
        convert.result(found("overflow.log"), 4)
    with pytest.raises(kit.SimulationError):
        convert.result(found("no_sums.log"), 4)
