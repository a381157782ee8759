"""Post-processing of tb/integrators.sp: DC current gain and signed leak of each integrator."""

import math
import os
import sys

from cobcurrentsigma import measure


def gain_and_leak(real, imag):
    """DC current gain in dB and the signed leak in percent from the complex gain at 0.1 Hz.

    A positive leak gives an in-phase gain. A leak of the wrong sign turns the open integrator
    into a slow runaway, whose ac gain is large but out of phase: it has no DC gain to report."""
    magnitude = math.hypot(real, imag)
    if magnitude == 0 or not math.isfinite(magnitude):
        raise measure.MeasureError("no output current")
    if real <= 0:
        raise measure.MeasureError(f"leak is not positive (gain {real:.4g} {imag:+.4g}j)")
    if abs(imag) > 0.1 * real:
        raise measure.MeasureError("0.1 Hz is not below the leak pole")
    return 20 * math.log10(magnitude), 100.0 / real


def excess_lag(real, imag, frequency):
    """Delay of an output behind an ideal integrator (phase -90 degrees) at `frequency`."""
    if math.hypot(real, imag) == 0:
        raise measure.MeasureError("no output current")
    phase = math.atan2(imag, real)
    excess = -(phase + math.pi / 2)
    if not -math.pi / 2 < excess < math.pi / 2:
        raise measure.MeasureError(f"phase {math.degrees(phase):.1f} degrees is not an integrator's")
    return excess / (2 * math.pi * frequency)


def figures(folder):
    _, columns = measure.read_columns(os.path.join(folder, "int_ac.txt"), 4, min_rows=1)
    real1, imag1, real2, imag2 = (float(column[0]) for column in columns)
    result = {}
    for label, real, imag in (("int1", real1, imag1), ("int2", real2, imag2)):
        try:
            gain, leak = gain_and_leak(real, imag)
        except measure.MeasureError as error:
            print(f"{label}: {error}", file=sys.stderr)
            continue
        result[f"{label}_gain_db"] = gain
        result[f"{label}_leak_pct"] = leak
    frequency, columns = measure.read_columns(os.path.join(folder, "int_lag.txt"), 4, min_rows=1)
    real1, imag1, real2, imag2 = (float(column[0]) for column in columns)
    result["int1_lag_ns"] = 1e9 * excess_lag(real1, imag1, float(frequency[0]))
    result["int2_lag_ns"] = 1e9 * excess_lag(real2, imag2, float(frequency[0]))
    return result


def main():
    measure.post_main("bench_integrators", figures, ("int1_gain_db", "int2_gain_db", "int1_lag_ns", "int2_lag_ns"))


if __name__ == "__main__":
    main()
