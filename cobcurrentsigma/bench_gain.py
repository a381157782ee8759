"""Post-processing of tb/gain.sp: full-scale gain error and offset between the input mirror and the DAC."""

import os

from cobcurrentsigma import measure

IREF = 1e-6
LOW, MIDDLE, HIGH = 0.1e-6, 0.3e-6, 0.9e-6
CURRENTS_NA = (100, 300, 900)
SHIFTS_MV = (0, 120, -120)


def gain_error_pct(mirror_low, mirror_high, dac, iref=IREF, low=LOW, high=HIGH):
    """Error of the density's slope, (mirror gain) / (DAC current / Iref) - 1, in percent.

    The mirror's gain is its slope between the two input currents, so its offset is left out."""
    if high <= low or dac <= 0:
        raise measure.MeasureError("need two rising input currents and a DAC current")
    slope = (mirror_high - mirror_low) / (high - low)
    return 100.0 * (slope * iref / dac - 1.0)


def offset_density(mirror_low, mirror_middle, mirror_high, dac, low=LOW, middle=MIDDLE, high=HIGH):
    """Density shift at the middle current that the gain error does not explain.

    The mirror's output at `middle` less the straight line through its outputs at `low` and
    `high` scaled back to zero input, over the DAC's full-scale current."""
    if not low < middle < high or dac <= 0:
        raise measure.MeasureError("need three rising input currents and a DAC current")
    slope = (mirror_high - mirror_low) / (high - low)
    return (mirror_middle - slope * middle) / dac


def read_case(folder, current_na, shift_mv):
    path = os.path.join(folder, f"gain_{current_na}na_{shift_mv}mv.txt")
    photo, mirror, dac, level = measure.read_values(path, ["photo", "mirror", "dac", "node_level"])
    if abs(photo - current_na * 1e-9) > 1e-12:
        raise measure.MeasureError(f"{path}: photodiode current {photo:.4g} A, not {current_na} nA")
    # A failed operating point falls back to a transient one with everything near zero.
    if not 0.2 < level < 0.9:
        raise measure.MeasureError(f"{path}: summing-node level {level:.3f} V, no operating point")
    if not 0.5 * IREF < dac < 1.5 * IREF:
        raise measure.MeasureError(f"{path}: DAC current {dac:.3g} A, no operating point")
    if not 0.5 * current_na * 1e-9 < mirror < 1.5 * current_na * 1e-9:
        raise measure.MeasureError(f"{path}: mirror current {mirror:.3g} A, no operating point")
    return mirror, dac, level


def figures(folder):
    mirror, dac, level = {}, {}, {}
    for current in CURRENTS_NA:
        for shift in SHIFTS_MV:
            case = (current, shift)
            mirror[case], dac[case], level[case] = read_case(folder, current, shift)
    slope = (mirror[900, 0] - mirror[100, 0]) / (HIGH - LOW)
    return {
        "gain_error_pct": gain_error_pct(mirror[100, 0], mirror[900, 0], dac[100, 0]),
        "mirror_offset_na": 1e9 * (mirror[100, 0] - slope * LOW),
        "offset_density": offset_density(mirror[100, 0], mirror[300, 0], mirror[900, 0], dac[300, 0]),
        "mirror_swing_pct": 100.0 * (mirror[900, 120] - mirror[900, -120]) / mirror[900, 0],
        "dac_swing_pct": 100.0 * (dac[100, 120] - dac[100, -120]) / dac[100, 0],
        "node_level_v": level[100, 0],
    }


def main():
    measure.post_main("bench_gain", figures)


if __name__ == "__main__":
    main()
