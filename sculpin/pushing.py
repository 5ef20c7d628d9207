import argparse
import sys

import numpy as np

from sculpin.measure import STOP_TOLERANCE, MeasureError, clock_edges, measure, read_wave, steady

WINDOW = 0.2e-6  # s, each part's last two windows, which fit in the 0.5 us after settling
FREQUENCY_SETTLE = 10e-6  # largest frequency change between the last two windows, fraction


def pushing_ppm(low, high):
    """Frequency change between two supplies, in ppm of their mean."""
    return abs(high - low) / (0.5 * (low + high)) * 1e6


def fitted_frequency(time, clk, vdd):
    """CLK frequency from a straight-line fit of the rising crossing times against their count,
    which averages the interpolation error of each edge instead of taking the first and last."""
    rising, _ = clock_edges(time, clk, vdd)
    period = np.polyfit(np.arange(rising.size), rising, 1)[0]
    return 1.0 / period


def settled_frequency(time, clk, vdd, window):
    """CLK frequency of the last window, after checking it against the window before."""
    end = time[-1]
    last = time >= end - window
    previous = (time >= end - 2 * window) & ~last
    frequency = fitted_frequency(time[last], clk[last], vdd)
    earlier = fitted_frequency(time[previous], clk[previous], vdd)
    change = (frequency - earlier) / frequency
    if abs(change) > FREQUENCY_SETTLE:
        raise MeasureError(f"CLK frequency has not settled, its last two {window * 1e6:g} us windows "
                           f"differ by {change * 1e6:+.1f} ppm")
    return frequency


def pushing(time, xi, clk, idd, step, settle, stop, vdd_low, vdd_high, window=WINDOW):
    """Frequencies (Hz) before the supply step and after it, and the pushing in ppm.

    The record starts from the supply ramp at the low supply and must settle before the step. The
    high supply's part is measured from the settling time after the step. Each part needs a settled
    XI envelope and a CLK frequency that agrees between its last two windows."""
    time, xi, clk, idd = (np.asarray(values, dtype=float) for values in (time, xi, clk, idd))
    if not (0 < step < step + settle < stop):
        raise MeasureError("the step, the settling time and the stop time must increase")
    # A record cut before the step would otherwise be reported against the step time.
    if time[-1] < stop * (1 - STOP_TOLERANCE):
        raise MeasureError(f"record ends at {time[-1] * 1e6:.4f} us, before the stop time {stop * 1e6:.4f} us")

    low = time < step
    measure(time[low], xi[low], clk[low], idd[low], stop=step, vdd=vdd_low, window=window)
    frequency_low = settled_frequency(time[low], clk[low], vdd_low, window)

    high = time >= step + settle
    steady(time[high], xi[high], clk[high], idd[high], stop=stop, vdd=vdd_high, window=window)
    frequency_high = settled_frequency(time[high], clk[high], vdd_high, window)
    return frequency_low, frequency_high, pushing_ppm(frequency_low, frequency_high)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sculpin.pushing",
        description="Frequency pushing from a record with a supply step from the low to the high supply.")
    parser.add_argument("wave", metavar="WAVEFILE")
    parser.add_argument("--step", type=float, required=True, help="time of the supply step in s")
    parser.add_argument("--settle", type=float, required=True, help="settling time after the step in s")
    parser.add_argument("--stop", type=float, required=True, help="transient stop time in s")
    parser.add_argument("--vdd-low", type=float, required=True, help="supply before the step in V")
    parser.add_argument("--vdd-high", type=float, required=True, help="supply after the step in V")
    args = parser.parse_args(argv)

    try:
        low, high, ppm = pushing(*read_wave(args.wave), step=args.step, settle=args.settle, stop=args.stop,
                                 vdd_low=args.vdd_low, vdd_high=args.vdd_high)
    except MeasureError as error:
        print(f"sculpin.pushing: {args.wave}: {error}", file=sys.stderr)
        return 1
    print(f"freq_low_mhz = {low * 1e-6:.7g}")
    print(f"freq_high_mhz = {high * 1e-6:.7g}")
    print(f"ppm = {ppm:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
