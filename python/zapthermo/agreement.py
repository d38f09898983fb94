"""Model bench: Dp - D0 of a fast conversion from the block runs, against the transistor conversion."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import blocks, model


@dataclass
class Prediction:
    converter: model.Converter
    vn1: float
    vp3: float
    ramp_run: blocks.RampRun
    comparator_run: blocks.ComparatorRun


def predict(setup, mode):
    """The model of one mode from its ramp and comparator runs."""
    ramp_run = blocks.run_ramp(setup, mode)
    inputs = (0.0, ramp_run.vn1, ramp_run.vp3)
    limit = model.FAST if mode == "fast" else model.FINE

    # The comparator run needs a ramp first, so its swing is guessed from the designed trip.
    guess = model.COMPARATOR_OFFSET_V + ramp_run.current[0] / ramp_run.capacitance[0, 0] * limit.delay_s
    first = blocks.ramp_model(ramp_run, [vin + guess for vin in inputs])
    comparator_run = blocks.run_comparator(setup, mode, first, inputs, ramp_run.reset_v)

    settled = settled_inputs(comparator_run)
    ramp = blocks.ramp_model(ramp_run, [vin + trip for vin, trip in zip(settled, comparator_run.trip_v)])
    converter = model.Converter(ramp, model.Comparator(comparator_run.trip_v))
    return Prediction(converter, settled[1], settled[2], ramp_run, comparator_run)


def settled_inputs(comparator_run):
    """Ground, Vn1 and Vp3 as vin settled through the mux before each release in the comparator run.

    Each trip is counted from these levels, and at ff the settled Vp3 lies
    0.5 mV above the DC one, so the readings start from them too.
    """
    ground, vn1, vp3 = comparator_run.vin_v
    if abs(ground) > 5e-3 or vn1 <= 0 or vp3 <= 0:
        raise ValueError("the comparator run's vin did not settle at ground, Vn1 and Vp3")
    return 0.0, float(vn1), float(vp3)


def figures(prediction, transistor):
    """The row's figure and those printed beside it."""
    converter = prediction.converter
    codes = tuple(int(code) for code in model.conversion(prediction.vn1, prediction.vp3, converter, model.FAST))
    counts = model.crossing_counts(model.crossing_times(prediction.vn1, prediction.vp3, converter))
    measured = model.crossing_counts(transistor.crossing_s)
    ramp = converter.ramp
    found = {
        "dp_error_pct": model.span_error_pct(codes, transistor.codes),
        "model_span_unquantized": counts[2] - counts[0],
        "transistor_span_unquantized": measured[2] - measured[0],
        "span_error_counts": (counts[2] - counts[0]) - (measured[2] - measured[0]),
        "model_d0": codes[0], "model_dn": codes[1], "model_dp": codes[2],
        "transistor_d0": transistor.codes[0], "transistor_dn": transistor.codes[1],
        "transistor_dp": transistor.codes[2],
        "model_theta": model.theta_from_codes(*codes),
        "transistor_theta": model.theta_from_codes(*transistor.codes),
    }
    for reading, name in enumerate(model.READINGS):
        found[f"crossing_error_{name}_counts"] = counts[reading] - measured[reading]
        found[f"trip_{name}_mv"] = converter.comparator.trip_v[reading] * 1e3
        found[f"kick_{name}_mv"] = prediction.comparator_run.kick_v[reading] * 1e3
        found[f"ramp_capacitance_{name}_pf"] = ramp.capacitance[reading] * 1e12
    found.update({
        "vn1_mv": prediction.vn1 * 1e3,
        "vp3_mv": prediction.vp3 * 1e3,
        "vn1_settling_mv": (prediction.vn1 - prediction.ramp_run.vn1) * 1e3,
        "vp3_settling_mv": (prediction.vp3 - prediction.ramp_run.vp3) * 1e3,
        "leg_current_ua": ramp.current * 1e6,
        "leg_resistance_gohm": ramp.resistance * 1e-9,
        "ramp_start_mv": ramp.start_v * 1e3,
        "ramp_check_ns": blocks.ramp_check_ns(ramp, prediction.ramp_run),
    })
    return found


def report(found):
    return "\n".join(f"{name} = {float(value):.6g}" for name, value in found.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", default="run", choices=["run", "bench"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(blocks.kit.ROOT / "build" / "agreement"))
    args = parser.parse_args(argv)

    setup = blocks.bench_setup() if args.command == "bench" else blocks.local_setup(args.corner, args.out)
    prediction = predict(setup, "fast")
    transistor = blocks.run_conversion(setup, "fast")
    found = figures(prediction, transistor)
    if args.command == "run":
        print(f"Model against the transistor conversion, fast mode, corner {args.corner} (schematic core)")
    print(report(found))
    return 0 if np.isfinite(found["dp_error_pct"]) else 1


if __name__ == "__main__":
    sys.exit(main())
