import argparse
import sys

import numpy as np

from sculpin.measure import (QUIET_LEVEL, STOP_TOLERANCE, MeasureError, check_samples, print_figures, read_wave,
                             record_envelope)

WINDOW = 0.2e-6  # s, each phase's last two windows
SETTLE_BAND = 0.02  # of the phase's final amplitude
# Each phase is read up to this long before the next switch, because the envelope reaches 1.5
# periods ahead and the RANGE edge kicks XI.
GUARD = 10e-9  # s
PHASES = {
    "full": "full range before the switch to economy",
    "econ": "economy",
    "back": "full range after the switch back",
}


def phase_amplitude(envelope_time, envelope_value, start, end, window=WINDOW):
    """Mean envelope over the last window of a phase, its change from the window before as a fraction,
    and its ripple, half the peak-to-peak of the log envelope about an exponential fit over the last
    window, so that a steady fade or growth is no ripple."""
    if end - 2 * window < start:
        raise MeasureError(f"a phase of {(end - start) * 1e6:.3g} us is shorter than two {window * 1e6:g} us windows")
    last = (envelope_time >= end - window) & (envelope_time < end)
    previous = (envelope_time >= end - 2 * window) & (envelope_time < end - window)
    if not (last.any() and previous.any()):
        raise MeasureError(f"the envelope has no samples before {end * 1e6:.4g} us")
    final = float(np.mean(envelope_value[last]))
    earlier = float(np.mean(envelope_value[previous]))
    if final <= 0 or earlier <= 0:
        return final, 0.0 if final == earlier else np.inf, 0.0
    times = envelope_time[last] - envelope_time[last][0]
    logs = np.log(np.maximum(envelope_value[last], 1e-9))
    ripple = 0.5 * float(np.ptp(logs - np.polyval(np.polyfit(times, logs, 1), times)))
    return final, (final - earlier) / earlier, ripple


def settling_time(envelope_time, envelope_value, start, end, final, band=SETTLE_BAND):
    """Time from start after which the envelope stays within band of final until end."""
    inside = (envelope_time >= start) & (envelope_time < end)
    times, values = envelope_time[inside], envelope_value[inside]
    outside = np.flatnonzero(np.abs(values - final) > band * final)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise MeasureError("the envelope ends outside its settling band")
    edge = final * (1 + band * np.sign(values[last] - final))
    slope = (values[last + 1] - values[last]) / (times[last + 1] - times[last])
    return float(times[last] + (edge - values[last]) / slope - start)


def switch_figures(time, xi, economy, back, stop, window=WINDOW):
    """Amplitude of each range phase, its last change, and the settling time after each switch,
    with the reason for each figure left out. An unreadable or cut record raises MeasureError."""
    time, xi = np.asarray(time, dtype=float), np.asarray(xi, dtype=float)
    check_samples(time, (xi,))
    if not 0 < economy < back < stop:
        raise MeasureError("the switch to economy, the switch back and the stop time must increase")
    if time[-1] < stop * (1 - STOP_TOLERANCE):
        raise MeasureError(f"record ends at {time[-1] * 1e6:.4f} us, before the stop time {stop * 1e6:.4f} us")
    envelope_time, envelope_value = record_envelope(time, xi)
    bounds = {"full": (time[0], economy - GUARD), "econ": (economy, back - GUARD), "back": (back, envelope_time[-1])}

    amplitudes, settling, changes, ripples, problems = {}, {}, {}, {}, []
    for name, (start, end) in bounds.items():
        amplitude, change, ripple = phase_amplitude(envelope_time, envelope_value, start, end, window)
        amplitudes[f"amp_{name}_mv"] = amplitude * 1e3
        changes[f"drift_{name}_pct"] = change * 100
        ripples[f"ripple_{name}_pct"] = ripple * 100
        if amplitude < QUIET_LEVEL:
            problems.append(f"{PHASES[name]}: the oscillation stops, the XI envelope ends at {amplitude * 1e3:.3g} mV")
        elif ripple > SETTLE_BAND:
            problems.append(f"{PHASES[name]}: the XI envelope ripples by {ripple * 100:.3g}% over its last "
                            f"{window * 1e6:g} us, more than the {SETTLE_BAND:.0%} settling band, and its last two "
                            f"windows differ by {change * 100:+.2f}%")
        elif abs(change) > SETTLE_BAND:
            trend = "fading" if change < 0 else "growing"
            problems.append(f"{PHASES[name]}: the XI envelope is still {trend}, its last two {window * 1e6:g} us "
                            f"windows differ by {change * 100:+.2f}%, so it has not settled")
        elif name != "full":
            try:
                settling[f"settle_{name}_us"] = settling_time(envelope_time, envelope_value, start, end, amplitude) * 1e6
            except MeasureError as error:
                problems.append(f"{PHASES[name]}: {error}")
    return amplitudes | settling | changes | ripples, problems


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sculpin.range_switch",
        description="XI amplitude in the full range, in economy and back in the full range, the settling time "
                    "after each switch, and each phase's last change and ripple, from a record written by wrdata "
                    "(time, v(xi), v(clk), i(vdd)).",
        epilog="A phase that fades, stops, ripples or does not settle keeps its amplitude, change and ripple, and loses its "
               "settling time, with the reason on stderr and exit status 0, so that signoff keeps the other "
               "figures. A record that cannot be read or ends before the stop time prints nothing and exits 1.")
    parser.add_argument("wave", metavar="WAVEFILE")
    parser.add_argument("--economy", type=float, required=True, help="time at which RANGE falls to economy in s")
    parser.add_argument("--back", type=float, required=True, help="time at which RANGE returns to full in s")
    parser.add_argument("--stop", type=float, required=True, help="transient stop time in s")
    args = parser.parse_args(argv)

    try:
        time, xi, _, _ = read_wave(args.wave)
        figures, problems = switch_figures(time, xi, args.economy, args.back, args.stop)
    except MeasureError as error:
        print(f"sculpin.range_switch: {args.wave}: {error}", file=sys.stderr)
        return 1
    print_figures("sculpin.range_switch", args.wave, figures, problems)
    return 0


if __name__ == "__main__":
    sys.exit(main())
