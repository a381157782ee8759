"""Post-processing of tb/gain.sp: full-scale gain error between the input mirror and the DAC."""

import os

from cobcurrentsigma import measure

IREF = 1e-6
LOW, HIGH = 0.1e-6, 0.9e-6


def gain_error_pct(mirror_low, mirror_high, dac, iref=IREF, low=LOW, high=HIGH):
    """Error of the density's slope, (mirror gain) / (DAC current / Iref) - 1, in percent.

    The mirror's gain is its slope between the two input currents, so its offset is left out."""
    if high <= low or dac <= 0:
        raise measure.MeasureError("need two rising input currents and a DAC current")
    slope = (mirror_high - mirror_low) / (high - low)
    return 100.0 * (slope * iref / dac - 1.0)


def figures(folder):
    read = {}
    for case in ("lo_mid", "hi_mid", "lo_up", "hi_up", "lo_down", "hi_down"):
        read[case] = measure.read_values(os.path.join(folder, f"gain_{case}.txt"),
                                         ["mirror", "dac", "level"])
    for case, (mirror_current, dac_current, level) in read.items():
        # A failed operating point falls back to a transient one with everything near zero.
        if not 0.2 < level < 0.9:
            raise measure.MeasureError(f"{case}: summing-node level {level:.3f} V, no operating point")
        if not 0.5 * IREF < dac_current < 1.5 * IREF:
            raise measure.MeasureError(f"{case}: DAC current {dac_current:.3g} A, no operating point")
    mirror = {case: values[0] for case, values in read.items()}
    dac = {case: values[1] for case, values in read.items()}
    slope = (mirror["hi_mid"] - mirror["lo_mid"]) / (HIGH - LOW)
    return {
        "gain_error_pct": gain_error_pct(mirror["lo_mid"], mirror["hi_mid"], dac["lo_mid"]),
        "mirror_offset_na": 1e9 * (mirror["lo_mid"] - slope * LOW),
        "mirror_swing_pct": 100.0 * (mirror["hi_up"] - mirror["hi_down"]) / mirror["hi_mid"],
        "dac_swing_pct": 100.0 * (dac["lo_up"] - dac["lo_down"]) / dac["lo_mid"],
        "node_level_v": read["lo_mid"][2],
    }


def main():
    measure.post_main("bench_gain", figures)


if __name__ == "__main__":
    main()
