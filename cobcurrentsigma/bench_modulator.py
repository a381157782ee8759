"""Post-processing of tb/modulator.sp: prints the modulator's figures."""

import os

import numpy as np

from cobcurrentsigma import measure

C1 = 45e-12
C2 = 15e-12
IREF = 1e-6
SETTLE = 32


def figures(folder):
    iin, release, period, vdd, count = measure.read_values(
        os.path.join(folder, "mod_params.txt"), ["p_iin", "p_trel", "p_period", "p_vdd", "p_count"])
    count = int(round(count))
    sweep, (diode,) = measure.read_columns(os.path.join(folder, "mod_diode.txt"), 1)
    time, (clock, dout, state1, state2, rep1, rep2, supply) = measure.read_columns(
        os.path.join(folder, "mod_tran.txt"), 7)

    ones, _ = measure.count_ones(time, clock, dout, vdd, release, SETTLE, count)
    after = time >= release
    window_start = release + SETTLE * period
    window_stop = window_start + count * period
    level1 = float(np.mean(rep1[after]))
    level2 = float(np.mean(rep2[after]))
    start1 = float(np.interp(release, time, state1)) - float(np.interp(release, time, rep1))
    start2 = float(np.interp(release, time, state2)) - float(np.interp(release, time, rep2))

    result = {
        "density_error": measure.density_error(ones, count, iin, IREF),
        "ones": ones,
        "power_uw": measure.mean_power_uw(time, supply, vdd, window_start, window_stop),
        "int1_bias_ratio": measure.bias_ratio(state1[after], level1, sweep, diode),
        "int2_bias_ratio": measure.bias_ratio(state2[after], level2, sweep, diode),
        "int1_release_offset_mv": 1e3 * start1,
        "int2_release_offset_mv": 1e3 * start2,
        "x1_at_release": measure.state_units(start1, C1, IREF, period),
        "x2_at_release": measure.state_units(-start2, C2, IREF, period),
        "int1_replica_excursion_mv": 1e3 * measure.replica_excursion(time, rep1, release, period, count=count),
        "int2_replica_excursion_mv": 1e3 * measure.replica_excursion(time, rep2, release, period, count=count),
    }
    return {name: measure.finite(float(value), name) for name, value in result.items()}


def main():
    measure.post_main("bench_modulator", figures)


if __name__ == "__main__":
    main()
