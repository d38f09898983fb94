import pytest

from zapthermo import crossings, kit


def test_crossings_swap_passives_against_devices():
    fast = kit.corner("ff_passives_high")
    slow = kit.corner("ss_passives_low")
    assert (fast.process, fast.passives, fast.temp) == ("ff", "high", 85.0)
    assert (slow.process, slow.passives, slow.temp) == ("ss", "low", -20.0)
    text = kit.models(fast.process, fast.passives)
    assert "parameters_fet_ff" in text and "res_high__cap_high" in text and "res_typical" not in text


def test_crossings_of_supply_and_temperature():
    assert (kit.corner("ff_hot_low_supply").vdd, kit.corner("ff_hot_low_supply").temp) == (1.62, 85.0)
    assert (kit.corner("ss_high_supply").vdd, kit.corner("ss_high_supply").temp) == (1.98, -20.0)
    assert kit.corner("ss_hot").process == "ss" and kit.corner("ff_cold").process == "ff"
    with pytest.raises(ValueError):
        kit.corner("nokit_hot")


def test_table_keeps_failures():
    results = [
        ("ss_hot", "startup", {"settling_error_pct": 0.0027, "reference_current_ua": 0.958}, ""),
        ("ff_cold", "convert_fast", None, "ngspice failed on run.sp: exit code 1"),
    ]
    text = crossings.table(results)
    assert "| ss_hot | startup | settling_error_pct 0.0027, reference_current_ua 0.958 | ran |" in text
    assert "| ff_cold | convert_fast |  | ngspice failed on run.sp: exit code 1 |" in text
