"""Post-processing of tb/noise.sp: input-referred noise at the deck's photodiode current."""

import os

from cobcurrentsigma import measure


def figures(folder):
    path = os.path.join(folder, "noise_point.txt")
    level, replica, noise = measure.read_values(path, ["level", "replica", "inoise_pa"])
    # A failed operating point falls back to a transient one, which leaves the node far
    # from the replica level that the servo holds it to.
    if not 0.2 < level < 0.9 or abs(level - replica) > 0.02:
        raise measure.MeasureError(f"{path}: summing node at {level:.3f} V against a replica at "
                                   f"{replica:.3f} V, no operating point")
    if not noise > 0:
        raise measure.MeasureError(f"{path}: noise {noise:.3g} pA is not positive")
    return {"inoise_pa": noise, "node_level_v": level}


def main():
    measure.post_main("bench_noise", figures, required=["inoise_pa"])


if __name__ == "__main__":
    main()
