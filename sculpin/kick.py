import argparse
import sys

import numpy as np

from sculpin.measure import (MIN_AMPLITUDE, STOP_TOLERANCE, MeasureError, check_samples, print_figures, read_wave,
                             resample, xi_envelope)

WINDOW = 0.5e-6  # s, final averaging window
AFTER = 1e-6  # s, from the end of the kick
BAND = 0.1  # of the final amplitude


def settle_time(envelope_time, envelope_value, final, start, band=BAND):
    """First time from start after which the envelope stays within band of final, counted from start."""
    late = envelope_time >= start
    time, value = envelope_time[late], envelope_value[late]
    outside = np.flatnonzero(np.abs(value - final) > band * final)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == value.size - 1:
        raise MeasureError(f"XI envelope ends outside {band:.0%} of its final value")

    # interpolate onto the edge of the band that the envelope last crossed
    edge = final * (1 + band * np.sign(value[last] - final))
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def kick_figures(time, xi, kick_end, stop, after=AFTER, window=WINDOW):
    """Final XI amplitude, the amplitude at `after` past the kick, their difference and the settling
    time of a kicked record, and the reason when the settling time is missing; raises MeasureError
    on an invalid record."""
    time, xi = np.asarray(time, dtype=float), np.asarray(xi, dtype=float)
    check_samples(time, (xi,))
    if not (0 < kick_end and kick_end + after <= stop - window):
        raise MeasureError("the kick and the time after it must end before the final window")

    # record length
    end = time[-1]
    if end < stop * (1 - STOP_TOLERANCE):
        raise MeasureError(f"record ends at {end * 1e6:.4f} us, before the stop time {stop * 1e6:.4f} us")

    # XI envelope
    grid, xi_grid = resample(time, xi)
    envelope_time, envelope_value = xi_envelope(time, grid, xi_grid, end, kick_end, window)

    # figures
    last = envelope_time >= end - window
    previous = (envelope_time >= end - 2 * window) & ~last
    final = float(np.mean(envelope_value[last]))
    if final < MIN_AMPLITUDE:
        raise MeasureError(f"final XI amplitude of {final * 1e3:.3g} mV is below "
                           f"{MIN_AMPLITUDE * 1e3:g} mV, so the oscillator has stopped")
    earlier = float(np.mean(envelope_value[previous]))
    kicked = float(np.interp(kick_end, envelope_time, envelope_value))
    later = float(np.interp(kick_end + after, envelope_time, envelope_value))
    figures = {
        "kicked_mv": kicked * 1e3,
        "amp_1us_mv": later * 1e3,
        "final_mv": final * 1e3,
        "settle_pct": (later - final) / final * 100,
    }
    problems = []
    try:
        figures["settle_us"] = settle_time(envelope_time, envelope_value, final, kick_end) * 1e6
    except MeasureError as error:
        problems.append(str(error))
    figures["final_change_pct"] = (final - earlier) / final * 100
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sculpin.kick",
        description="Amplitude of a kicked record written by wrdata (time, v(xi), v(clk), i(vdd)): at the "
                    "kick's end, 1 us after it and over the final 0.5 us, their difference, the time after "
                    "the kick from which the envelope stays within 10% of its final value, and the change "
                    "between the last two 0.5 us means.",
        epilog="A record that never stays within 10%% prints no settle_us and gives the reason on "
               "stderr, with exit status 0, because signoff drops every figure of a post script that "
               "exits non-zero. A record that cannot be read or measured prints nothing and exits 1.")
    parser.add_argument("wave", metavar="WAVEFILE")
    parser.add_argument("--kick-end", type=float, required=True, help="end of the burst in s")
    parser.add_argument("--stop", type=float, required=True, help="transient stop time in s")
    args = parser.parse_args(argv)

    try:
        time, xi, _, _ = read_wave(args.wave)
        figures, problems = kick_figures(time, xi, kick_end=args.kick_end, stop=args.stop)
    except MeasureError as error:
        print(f"sculpin.kick: {args.wave}: {error}", file=sys.stderr)
        return 1
    print_figures("sculpin.kick", args.wave, figures, problems)
    return 0


if __name__ == "__main__":
    sys.exit(main())
