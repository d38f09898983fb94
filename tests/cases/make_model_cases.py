"""Writes the synthetic block-run logs of the model tests: python tests/cases/make_model_cases.py"""

from pathlib import Path

from zapthermo import blocks, model

HERE = Path(__file__).parent
STAMP = "* written by tests/cases/make_model_cases.py\n"

CURRENT = 0.87e-6
RESISTANCE = 2e9
CAPACITANCE = 18.4e-12
START = 0.5e-3
VN1, VP3 = 0.394, 0.336
TRIPS = (0.0899, 0.0900, 0.0916)
RAMP = model.Ramp(CURRENT, (CAPACITANCE,) * 3, RESISTANCE, blocks.HOLD_V, START)


def lines(values):
    return "".join(f"{name} = {value:.12e}\n" for name, value in values.items())


def ramp_cases():
    transient = {"reset_level": 0.3e-3, "settled_vn1": VN1, "settled_vp3": VP3}
    for index, time in enumerate(blocks.RAMP_SAMPLES_S["fast"]):
        transient[f"ramp_sample_{index}"] = float(model.ramp_level(RAMP, 0, time))
    rows = []
    for reading in range(3):
        for level in blocks.LEVELS_V:
            current = float(model.leg_current(RAMP, level))
            rows.append(f"ramp_node {reading} {level:g} {current:.9e} {CAPACITANCE:.6e} {VN1:.6f} {VP3:.6f}\n")
    (HERE / "model_ramp_transient.log").write_text(STAMP + lines(transient))
    missing = dict(transient)
    del missing["ramp_sample_3"]
    (HERE / "model_ramp_transient_missing.log").write_text(STAMP + lines(missing))
    (HERE / "model_ramp_node.log").write_text(STAMP + "".join(rows))
    (HERE / "model_ramp_node_short.log").write_text(STAMP + "".join(rows[:-4]))
    garbled = list(rows)
    garbled[7] = garbled[7].replace("e-07", "e-O7")
    (HERE / "model_ramp_node_garbled.log").write_text(STAMP + "".join(garbled))


def comparator_cases():
    values = {}
    for reading, vin in enumerate((0.0, VN1, VP3)):
        release = 43.3e-6 + 12e-6 * reading
        values.update({f"vin_settled_{reading}": vin, f"cmp_release_{reading}": 0.0,
                       f"trip_at_{reading}": release + float(model.ramp_time(RAMP, reading, vin + TRIPS[reading])),
                       f"vin_trip_{reading}": vin + 1e-3 * reading, f"release_{reading}": release})
    (HERE / "model_comparator.log").write_text(STAMP + lines(values))
    missing = dict(values)
    del missing["trip_at_2"]
    (HERE / "model_comparator_missing.log").write_text(STAMP + lines(missing))
    high = dict(values)
    high["cmp_release_1"] = 1.8
    (HERE / "model_comparator_high.log").write_text(STAMP + lines(high))


def conversion_cases():
    clock = 40.0506e-6
    converter = model.Converter(RAMP, model.Comparator(TRIPS))
    times = model.crossing_times(VN1, VP3, converter)
    codes = [int(code) for code in model.conversion(VN1, VP3, converter, model.FAST)]
    values = {"done_at": 71.2e-6, "clock_edge": clock}
    edges = (65, 65 + codes[0] + 1 + 65, 65 + codes[0] + 1 + 65 + codes[1] + 1 + 65)
    for reading, (index, time) in enumerate(zip(edges, times)):
        edge_time = clock + index * blocks.CLOCK_PERIOD_S
        values[f"release_{reading}"] = edge_time + 1.5e-9
        values[f"crossing_{reading}"] = edge_time + time
    values.update({"d0": codes[0], "dn": codes[1], "dp": codes[2], "overflow": 0})
    (HERE / "model_conversion.log").write_text(STAMP + lines(values))
    missing = dict(values)
    del missing["crossing_1"]
    (HERE / "model_conversion_missing.log").write_text(STAMP + lines(missing))
    overflow = dict(values)
    overflow.update({"dp": 511, "overflow": 1})
    (HERE / "model_conversion_overflow.log").write_text(STAMP + lines(overflow))


if __name__ == "__main__":
    ramp_cases()
    comparator_cases()
    conversion_cases()
