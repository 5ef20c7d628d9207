import argparse
import sys

import numpy as np

from sculpin.measure import (CLOCK_BAND, QUIET_LEVEL, STOP_TOLERANCE, MeasureError, check_samples, crossings,
                             print_figures, read_wave, resample)

WINDOW = 0.5e-6  # s, final window
HYSTERESIS = 0.25  # of the XI amplitude, for counting its cycles
MIN_CYCLES = 2  # in the final window, for a frequency; a 7 MHz relaxation mode gives about three


def final_window(time, stop, window):
    if time[-1] < stop * (1 - STOP_TOLERANCE):
        raise MeasureError(f"record ends at {time[-1] * 1e6:.4f} us, before the stop time {stop * 1e6:.4f} us")
    if time[-1] - time[0] < window:
        raise MeasureError(f"record is shorter than the {window * 1e6:g} us window")
    return time >= time[-1] - window


def detrended(time, signal):
    offset = time - time[0]
    return signal - np.polyval(np.polyfit(offset, signal, 1), offset)


def rate(edges):
    """Mean frequency of a train of like edges, or None with fewer than MIN_CYCLES cycles."""
    if edges.size < MIN_CYCLES + 1:
        return None
    return (edges.size - 1) / (edges[-1] - edges[0])


def no_resonator_figures(time, xi, clk, idd, stop, vdd, window=WINDOW, level=QUIET_LEVEL):
    """Whether XI oscillates over the final window, its amplitude and frequency, what CLK does and the
    mean supply current, with the reason for each figure left out."""
    time, xi, clk, idd = (np.asarray(values, dtype=float) for values in (time, xi, clk, idd))
    check_samples(time, (xi, clk, idd))
    if not (stop > 0 and vdd > 0 and window > 0):
        raise MeasureError("stop time, supply and window must be positive")
    last = final_window(time, stop, window)
    span, swing, clock, current = time[last], xi[last], clk[last], idd[last]

    # A bias still settling drifts over the window, so XI is first judged about a linear trend, and an
    # oscillation's amplitude is then the mean half peak-to-peak of its cycles, since a sine tilts the
    # fitted trend by a few percent of its amplitude.
    ripple = detrended(span, swing)
    amplitude = 0.5 * float(np.ptp(ripple))
    problems = []
    figures = {"oscillates": 0, "xi_amp_mv": amplitude * 1e3}
    if amplitude > level:
        # cycles are counted about the middle of the swing, which a train of short pulses needs
        middle = 0.5 * float(ripple.max() + ripple.min())
        rising, _ = crossings(span, ripple, middle, HYSTERESIS * amplitude)
        frequency = rate(rising)
        if frequency is None:
            problems.append(f"XI swings by {amplitude * 1e3:.3g} mV but completes fewer than {MIN_CYCLES} cycles "
                            f"in the last {window * 1e6:g} us, so it is read as drift")
        else:
            bounds = np.searchsorted(span, rising)
            cycles = [np.ptp(swing[start:end + 1]) for start, end in zip(bounds[:-1], bounds[1:])]
            figures["oscillates"] = 1
            figures["xi_amp_mv"] = 0.5 * float(np.mean(cycles)) * 1e3
            figures["xi_freq_mhz"] = frequency * 1e-6

    clock_rising, clock_falling = crossings(span, clock, 0.5 * vdd, CLOCK_BAND * vdd)
    figures["clk_edges"] = int(clock_rising.size + clock_falling.size)
    clock_frequency = rate(clock_rising)
    if clock_frequency is not None:
        figures["clk_freq_mhz"] = clock_frequency * 1e-6
    _, current_grid = resample(span, current)
    figures["idd_ma"] = -float(np.mean(current_grid)) * 1e3
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sculpin.no_resonator",
        description="Whether the macro oscillates with the resonator removed: XI amplitude about its trend over "
                    "the final window (oscillates = 1 above the 1 mV quiet level, with at least two cycles), "
                    "its frequency, CLK edges and frequency, and the mean supply current, from a record written by "
                    "wrdata (time, v(xi), v(clk), i(vdd)).",
        epilog="A figure left out has its reason on stderr, with exit status 0. A record that cannot be read or "
               "ends before the stop time prints nothing and exits 1.")
    parser.add_argument("wave", metavar="WAVEFILE")
    parser.add_argument("--stop", type=float, required=True, help="transient stop time in s")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V, CLK threshold VDD/2")
    parser.add_argument("--window", type=float, default=WINDOW, help="final window in s (default 0.5 us)")
    args = parser.parse_args(argv)

    try:
        figures, problems = no_resonator_figures(*read_wave(args.wave), stop=args.stop, vdd=args.vdd,
                                                 window=args.window)
    except MeasureError as error:
        print(f"sculpin.no_resonator: {args.wave}: {error}", file=sys.stderr)
        return 1
    print_figures("sculpin.no_resonator", args.wave, figures, problems)
    return 0


if __name__ == "__main__":
    sys.exit(main())
