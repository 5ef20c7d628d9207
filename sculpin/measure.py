import argparse
import sys

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.ndimage import maximum_filter1d, minimum_filter1d, uniform_filter1d
from scipy.signal import find_peaks

COLUMNS = ("time", "v(xi)", "v(clk)", "i(vdd)")
WINDOW = 0.5e-6  # s, final averaging window
STOP_TOLERANCE = 1e-3  # of the stop time
SETTLE_TOLERANCE = 0.02  # last two envelope means
MIN_AMPLITUDE = 0.020  # V, zero to peak
STARTUP_FRACTION = 0.9
CLOCK_BAND = 0.1  # hysteresis, fraction of VDD
MIN_SAMPLES_PER_PERIOD = 8
MAX_POINTS = 4_000_000  # uniform grid
NOMINAL_PERIOD = 1 / 603e6  # s, for records that may hold no oscillation
QUIET_LEVEL = 1e-3  # V, XI envelope under which CLK must rest
GROWTH_SMOOTHING = 4  # periods, log envelope
GROWTH_FLOOR = 1e-9  # V, keeps the log of a resting XI finite
GROWTH_DIP = 0.5 * np.log(2)  # least depth of a turn, 3 dB
GROWTH_TIE = 0.002  # a flat floor ends where the log envelope leaves it by this
GROWTH_FACTOR = 10  # least rise from the turn to the final value


class MeasureError(Exception):
    pass


# READING

def read_wave(path):
    """Columns time, v(xi), v(clk), i(vdd) of a wrdata file, as arrays."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except UnicodeDecodeError:
        raise MeasureError("not an ASCII waveform file") from None
    except OSError as error:
        raise MeasureError(f"cannot read the file ({error.strerror or error})") from None

    rows = []
    numbers = []
    header = False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if header or rows or any(_is_number(field) for field in fields):
                raise MeasureError(f"line {number} is not a row of numbers: {line.strip()[:60]!r}") from None
            if len(fields) != len(COLUMNS):
                raise MeasureError(
                    f"line {number}: header names {len(fields)} vectors, expected {len(COLUMNS)} "
                    f"({' '.join(COLUMNS)})")
            header = True
            continue
        if len(values) != len(COLUMNS):
            raise MeasureError(f"line {number} has {len(values)} columns, expected {len(COLUMNS)}")
        rows.append(values)
        numbers.append(number)

    if not rows:
        raise MeasureError("no data rows")
    data = np.array(rows)
    check_samples(data[:, 0], data[:, 1:].T, numbers)
    return tuple(data[:, column].copy() for column in range(len(COLUMNS)))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_samples(time, signals, lines=None):
    """Reject NaN or Inf, and a time axis that does not strictly increase."""
    def where(index):
        return f"line {lines[index]}" if lines is not None else f"sample {index}"

    if time.size < 2:
        raise MeasureError("fewer than two samples")
    for name, values in zip(COLUMNS, (time, *signals)):
        if values.shape != time.shape:
            raise MeasureError(f"{name} has {values.size} samples, time has {time.size}")
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{where(bad[0])}: {name} is {values[bad[0]]}")
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        index = backward[0] + 1
        raise MeasureError(f"{where(index)}: time {time[index]:.6e} is not after {time[index - 1]:.6e}")


# RESAMPLING

def resample(time, *signals, step=None):
    """Uniform grid over the record and the signals interpolated onto it."""
    if step is None:
        step = max(float(np.median(np.diff(time))), (time[-1] - time[0]) / MAX_POINTS)
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    return (grid, *(np.interp(grid, time, signal) for signal in signals))


# ENVELOPE

def dominant_period(time, signal, cycles=10):
    """Period of the strongest tone on a uniform grid, with at least `cycles` in the span."""
    samples = signal - signal.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(samples.size)))
    resolution = 1.0 / (samples.size * (time[1] - time[0]))
    lowest = max(int(cycles), 1)  # bin k holds k cycles
    if spectrum.size < lowest + 3:
        raise MeasureError("final window too short for the oscillation")
    peak = lowest + int(np.argmax(spectrum[lowest:-1]))
    if spectrum[peak] <= 0:
        raise MeasureError("XI holds no oscillation")

    # Gaussian interpolation of the Hann peak
    below, centre, above = np.log(np.maximum(spectrum[peak - 1:peak + 2], 1e-300))
    curvature = below - 2 * centre + above
    offset = 0.5 * (below - above) / curvature if curvature < 0 else 0.0
    return 1.0 / ((peak + offset) * resolution)


def envelope(time, signal, period):
    """Half peak-to-peak over two periods, about the one-period running mean; uniform grid."""
    step = time[1] - time[0]
    half = 0.5 * period

    # one-period running mean
    integral = cumulative_trapezoid(signal, time, initial=0.0)
    inner = (time - half >= time[0]) & (time + half <= time[-1])
    centre = time[inner]
    running = (np.interp(centre + half, time, integral) - np.interp(centre - half, time, integral)) / period
    ripple = signal[inner] - running

    # two-period extremes
    width = 2 * int(round(period / step)) + 1
    if ripple.size <= 2 * width:
        raise MeasureError("record holds too few oscillation periods")
    high = maximum_filter1d(ripple, width)
    low = minimum_filter1d(ripple, width)
    edge = width // 2
    return centre[edge:-edge], 0.5 * (high - low)[edge:-edge]


def record_envelope(time, xi, period=NOMINAL_PERIOD):
    """XI envelope over the whole record on a uniform grid, with a given period."""
    grid, xi_grid = resample(time, xi)
    return envelope(grid, xi_grid, period)


def growth_time(envelope_time, envelope_value, period=NOMINAL_PERIOD, window=WINDOW):
    """Time at which the XI envelope turns from decay to growth, the last minimum before it rises
    to its final value (mean of the last window)."""
    step = envelope_time[1] - envelope_time[0]
    width = max(1, int(round(GROWTH_SMOOTHING * period / step)))
    level = uniform_filter1d(np.log(np.maximum(envelope_value, GROWTH_FLOOR)), width, mode="nearest")
    final = float(np.mean(envelope_value[envelope_time >= envelope_time[-1] - window]))
    if final <= GROWTH_FLOOR:
        raise MeasureError("XI envelope never grows: XI is at rest at the end")

    below = np.flatnonzero(level < np.log(0.5 * final))
    if below.size == 0:
        raise MeasureError("XI envelope never grows: it is nowhere below half its final value")
    last = below[-1]
    if last == level.size - 1:
        raise MeasureError("XI envelope never grows: it ends below half its final mean")

    # The record's start stands as a minimum too, so a record that grows from the start reads 0.
    padded = np.concatenate(([level.max()], level[:last + 1]))
    valleys, _ = find_peaks(-padded, prominence=GROWTH_DIP)
    if valleys.size == 0:
        raise MeasureError("XI envelope never turns from decay to growth")
    valley = valleys[-1] - 1
    bottom = level[valley]
    if np.log(final) - bottom < np.log(GROWTH_FACTOR):
        raise MeasureError(f"XI envelope never grows: it rises by only {final / np.exp(bottom):.3g} times "
                           f"from its last minimum to its final value")

    # A flat floor turns where the envelope leaves it.
    flat = np.flatnonzero(level[valley:last + 1] <= bottom + GROWTH_TIE)
    return float(envelope_time[valley + flat[-1]])


def startup_time(time, envelope, final, fraction=STARTUP_FRACTION):
    """First time after which the envelope stays above fraction * final."""
    level = fraction * final
    below = np.flatnonzero(envelope < level)
    if below.size == 0:
        raise MeasureError(f"XI envelope is above {fraction:.0%} of its final value from the first cycle, "
                           "so the start-up is not in the record")
    last = below[-1]
    if last == envelope.size - 1:
        raise MeasureError(f"XI envelope ends below {fraction:.0%} of its final value")
    rise = envelope[last + 1] - envelope[last]
    return time[last] + (level - envelope[last]) * (time[last + 1] - time[last]) / rise


# CLOCK

def crossings(time, signal, level, band):
    """Rising and falling crossings of level, each counted once the signal leaves level +- band."""
    state = np.zeros(signal.size, dtype=np.int8)
    state[signal > level + band] = 1
    state[signal < level - band] = -1
    settled = np.flatnonzero(state)
    changes = np.flatnonzero(np.diff(state[settled]) != 0)

    rising = []
    falling = []
    for change in changes:
        start, end = settled[change], settled[change + 1]
        offset = signal[start:end + 1] - level
        upward = state[end] > 0
        if upward:
            step = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
        else:
            step = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
        index = start + step
        slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
        instant = time[index] + (level - signal[index]) / slope
        (rising if upward else falling).append(instant)
    return np.array(rising), np.array(falling)


def clock_edges(time, clock, vdd):
    """Rising edges and the falling edges between them over whole CLK cycles, threshold VDD/2;
    raises MeasureError unless CLK toggles through the whole span with alternating edges."""
    level = 0.5 * vdd
    rising, falling = crossings(time, clock, level, CLOCK_BAND * vdd)
    if rising.size < 2:
        raise MeasureError(f"CLK does not toggle through VDD/2 ({level:.4g} V) in the final window")
    period = (rising[-1] - rising[0]) / (rising.size - 1)
    if rising[0] - time[0] > 2 * period or time[-1] - rising[-1] > 2 * period:
        raise MeasureError("CLK stops toggling inside the final window")

    inner = falling[(falling > rising[0]) & (falling < rising[-1])]
    if inner.size != rising.size - 1:
        raise MeasureError("CLK rising and falling edges do not alternate")
    return rising, inner


def quiet_edges(time, clock, vdd, envelope_time, envelope_value, level=QUIET_LEVEL):
    """Number of CLK crossings of VDD/2 at which the XI envelope is below level."""
    rising, falling = crossings(time, clock, 0.5 * vdd, CLOCK_BAND * vdd)
    edges = np.concatenate((rising, falling))
    return int(np.count_nonzero(np.interp(edges, envelope_time, envelope_value) < level))


def clock_figures(time, clock, vdd):
    """Mean frequency (Hz) and duty cycle (fraction) over whole CLK cycles, threshold VDD/2."""
    rising, falling = clock_edges(time, clock, vdd)
    span = rising[-1] - rising[0]
    period = span / (rising.size - 1)
    high = np.sum(falling - rising[:-1])
    return 1.0 / period, high / span


# MEASUREMENT

def xi_envelope(time, grid, xi_grid, end, checked_from, window):
    """XI envelope at the period that dominates the window before end, once the record's own time
    step from checked_from on is fine enough for that period."""
    final_grid = grid >= end - window
    period = dominant_period(grid[final_grid], xi_grid[final_grid])
    coarsest = np.max(np.diff(time[time >= checked_from]))
    if coarsest > period / MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(f"time step of {coarsest * 1e12:.0f} ps is too coarse for a "
                           f"{period * 1e9:.3g} ns period")
    return envelope(grid, xi_grid, period)


def _settled(time, xi, clk, idd, stop, vdd, window):
    """Checks and figures of the settled end of a record; also returns the XI envelope and its
    final mean in V."""
    time, xi, clk, idd = (np.asarray(values, dtype=float) for values in (time, xi, clk, idd))
    check_samples(time, (xi, clk, idd))
    if not (stop > 0 and vdd > 0 and window > 0):
        raise MeasureError("stop time, supply and window must be positive")

    # record length
    end = time[-1]
    if end < stop * (1 - STOP_TOLERANCE):
        raise MeasureError(f"record ends at {end * 1e6:.4f} us, before the stop time {stop * 1e6:.4f} us")
    if end - time[0] < 2 * window:
        raise MeasureError(f"record is shorter than two {window * 1e6:g} us windows")

    # XI envelope
    grid, xi_grid, idd_grid = resample(time, xi, idd)
    final_grid = grid >= end - window
    swing = 0.5 * np.ptp(xi_grid[final_grid])
    if swing < MIN_AMPLITUDE:
        raise MeasureError(f"XI swings by {swing * 1e3:.3g} mV in the final window, below "
                           f"{MIN_AMPLITUDE * 1e3:g} mV, so the oscillator has not started")
    envelope_time, envelope_value = xi_envelope(time, grid, xi_grid, end, end - 2 * window, window)

    # settling and amplitude
    last = envelope_time >= end - window
    previous = (envelope_time >= end - 2 * window) & ~last
    final = float(np.mean(envelope_value[last]))
    earlier = float(np.mean(envelope_value[previous]))
    if final < MIN_AMPLITUDE:
        raise MeasureError(f"final XI amplitude of {final * 1e3:.3g} mV is below "
                           f"{MIN_AMPLITUDE * 1e3:g} mV, so the oscillator has not started")
    change = (final - earlier) / final
    if abs(change) > SETTLE_TOLERANCE:
        raise MeasureError(f"XI envelope has not settled, its last two {window * 1e6:g} us means "
                           f"differ by {change * 100:+.2f}%")

    # clock and supply
    final_raw = time >= end - window
    frequency, duty = clock_figures(time[final_raw], clk[final_raw], vdd)
    current = -float(np.mean(idd_grid[final_grid]))

    figures = {
        "freq_mhz": float(frequency) * 1e-6,
        "amp_mv": final * 1e3,
        "duty_pct": float(duty) * 100,
        "idd_ma": current * 1e3,
    }
    return figures, envelope_time, envelope_value, final


def steady(time, xi, clk, idd, stop, vdd, window=WINDOW):
    """Figures of a record whose oscillation is settled at its end, with no start-up in it
    (the part of a record after a supply step); raises MeasureError on an invalid record."""
    figures, _, _, _ = _settled(time, xi, clk, idd, stop, vdd, window)
    return figures


def measure(time, xi, clk, idd, stop, vdd, window=WINDOW):
    """Figures of one start-up record, in printed units; raises MeasureError on an invalid record."""
    figures, envelope_time, envelope_value, final = _settled(time, xi, clk, idd, stop, vdd, window)
    startup = startup_time(envelope_time, envelope_value, final)
    return {"startup_us": float(startup) * 1e6, **figures}


def start_figures(time, xi, clk, idd, stop, vdd, window=WINDOW):
    """Every figure that a start-up record supports, and the reason for each one it does not.

    A record that reaches the stop time always gets clock_quiet_edges, since a clock that runs
    while XI rests is a fault of a dead oscillator too. An unreadable or cut record raises
    MeasureError."""
    time, xi, clk, idd = (np.asarray(values, dtype=float) for values in (time, xi, clk, idd))
    check_samples(time, (xi, clk, idd))
    if not (stop > 0 and vdd > 0):
        raise MeasureError("stop time and supply must be positive")
    if time[-1] < stop * (1 - STOP_TOLERANCE):
        raise MeasureError(f"record ends at {time[-1] * 1e6:.4f} us, before the stop time {stop * 1e6:.4f} us")
    envelope_time, envelope_value = record_envelope(time, xi)

    problems = []
    try:
        start = measure(time, xi, clk, idd, stop, vdd, window)
    except MeasureError as error:
        start = {}
        problems.append(str(error))
    try:
        growth = growth_time(envelope_time, envelope_value, window=window)
    except MeasureError as error:
        growth = None
        problems.append(str(error))

    figures = {}
    if "startup_us" in start:
        figures["startup_us"] = start.pop("startup_us")
    if growth is not None:
        figures["growth_us"] = growth * 1e6
    figures.update(start)
    figures["clock_quiet_edges"] = quiet_edges(time, clk, vdd, envelope_time, envelope_value)
    return figures, problems


# COMMAND LINE

def print_figures(program, wave, figures, problems):
    """Figures on stdout as name = value, and each failed check on stderr."""
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    for problem in problems:
        print(f"{program}: {wave}: {problem}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sculpin.measure",
        description="Start-up time, turn to growth, frequency, amplitude, duty cycle, supply current "
                    "and CLK edges while XI rests, of a transient record written by wrdata "
                    "(time, v(xi), v(clk), i(vdd)).",
        epilog="A figure that fails its checks is left out and its reason goes to stderr, with exit "
               "status 0, because signoff drops every figure of a post script that exits non-zero and "
               "clock_quiet_edges must outlive a dead oscillator. A record that cannot be read or ends "
               "before the stop time prints nothing and exits 1.")
    parser.add_argument("wave", metavar="WAVEFILE")
    parser.add_argument("--stop", type=float, required=True, help="transient stop time in s")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V, CLK threshold VDD/2")
    args = parser.parse_args(argv)

    try:
        figures, problems = start_figures(*read_wave(args.wave), stop=args.stop, vdd=args.vdd)
    except MeasureError as error:
        print(f"sculpin.measure: {args.wave}: {error}", file=sys.stderr)
        return 1
    print_figures("sculpin.measure", args.wave, figures, problems)
    return 0


if __name__ == "__main__":
    sys.exit(main())
