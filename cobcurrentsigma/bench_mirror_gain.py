"""Post-processing of tb/mirror_gain.sp: full-scale gain error of the input mirror."""

import os

from cobcurrentsigma import measure


def gain_error_pct(output, photo):
    """Output current against the photodiode current, in percent."""
    if not photo > 0:
        raise measure.MeasureError(f"photodiode current {photo:.3g} A is not positive")
    return 100.0 * (output / photo - 1.0)


def figures(folder):
    photo, dark, output, level = measure.read_values(
        os.path.join(folder, "mirror_gain.txt"), ["photo", "dark", "output", "level"])
    # A failed operating point falls back to a transient one with the input near a rail.
    if not 0.1 < level < 1.0:
        raise measure.MeasureError(f"mirror input at {level:.3f} V, no operating point")
    error = gain_error_pct(output, photo)
    if not -50.0 < error < 50.0:
        raise measure.MeasureError(f"{output:.3g} A out against {photo:.3g} A in, no operating point")
    return {
        "gain_error_pct": error,
        "dark_na": 1e9 * dark,
        "input_level_v": level,
    }


def main():
    measure.post_main("bench_mirror_gain", figures, required=("gain_error_pct",))


if __name__ == "__main__":
    main()
