"""Post-processing of tb/dac_gain.sp: full-scale gain error of the DAC's two outputs."""

import os

from cobcurrentsigma import measure

SCALES = {"out1": 1.0, "out2": 0.25}


def output_error_pct(output, reference, scale):
    """Error of one output against its share of the reference current, in percent."""
    if not reference > 0:
        raise measure.MeasureError(f"reference current {reference:.3g} A is not positive")
    return 100.0 * (output / (scale * reference) - 1.0)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise measure.MeasureError("no output errors")
    return max(errors, key=abs)


def figures(folder):
    errors = {}
    for output, scale in SCALES.items():
        reference, current, line = measure.read_values(
            os.path.join(folder, f"dac_gain_{output}.txt"), ["reference", output, "level"])
        # A failed operating point falls back to a transient one with every current near zero.
        if not 0.05 < line < 0.8:
            raise measure.MeasureError(f"{output}: line at {line:.3f} V, no operating point")
        if not 0.5 < current / (scale * reference) < 1.5:
            raise measure.MeasureError(f"{output}: {current:.3g} A against {reference:.3g} A, no operating point")
        errors[output] = output_error_pct(current, reference, scale)
    return {
        "gain_error1_pct": errors["out1"],
        "gain_error2_pct": errors["out2"],
        "gain_error_pct": worst(list(errors.values())),
    }


def main():
    measure.post_main("bench_dac_gain", figures, required=("gain_error_pct",))


if __name__ == "__main__":
    main()
