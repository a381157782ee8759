"""Post-processing of tb/noise.sp: input-referred noise at each photodiode current, worst printed."""

import os

from cobcurrentsigma import measure

CURRENTS_NA = (100, 500, 900)


def read_case(folder, current_na):
    path = os.path.join(folder, f"noise_{current_na}na.txt")
    level, replica, noise = measure.read_values(path, ["level", "replica", "inoise_pa"])
    # A failed operating point falls back to a transient one, which leaves the node far
    # from the replica level that the servo holds it to.
    if not 0.2 < level < 0.9 or abs(level - replica) > 0.02:
        raise measure.MeasureError(f"{path}: summing node at {level:.3f} V against a replica at "
                                   f"{replica:.3f} V, no operating point")
    if not noise > 0:
        raise measure.MeasureError(f"{path}: noise {noise:.3g} pA is not positive")
    return noise


def figures(folder):
    result = {f"inoise_{current}na_pa": read_case(folder, current) for current in CURRENTS_NA}
    result["inoise_pa"] = max(result.values())
    return result


def main():
    measure.post_main("bench_noise", figures, required=["inoise_pa"])


if __name__ == "__main__":
    main()
