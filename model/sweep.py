import argparse
import csv
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
from sculpin.measure import MeasureError, envelope, resample, startup_time  # noqa: E402

RX_POINTS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 8.95, 10.0, 12.0)  # kOhm
CHECK_POINTS = {"full": (2.0, 12.0), "econ": (1.0, 6.0)}  # kOhm, transistor records at tt
CHECK_CORNER = "tt"

# START-UP RECORDS
# The kick leaves XI near 0.5 mV, and the start-up is read from the last rise through 1 mV, so a
# kick that lands a little high or low does not shift it.
STARTUP_STOP = 6e-6
STARTUP_FROM = 1e-3  # V on XI
STARTUP_KICKED = 0.5e-3  # V on XI at the end of the burst
STARTUP_FRACTION = 0.9
LEAST_AMPLITUDE = 2e-3  # V, below this the model is taken as not oscillating

COLUMNS = ("range", "rx_kohm", "amp_mv", "startup_us", "freq_mhz")


class SweepError(Exception):
    pass


# FIT
# The model testbench's fit, then its model and transistor records at the specified resonators. A
# transistor record that does not settle is noted instead of stopping the sweep, since the model
# sweep needs only the fit.

def run_fit(folder, vdd):
    levels, values, kicks, _ = fit.fit_model(folder, vdd)
    kept = {"values": values, "model": {}, "transistors": {}}
    for name, setting in fit.RANGES.items():
        point = (vdd, levels[name], setting["rx"], kicks[name])
        result = fit.model_record(folder, f"model_{name}", *point, values, stops=fit.STOPS)
        kept["model"][f"model_{name}"] = (kicks[name], *result)
        try:
            result = fit.transistor_record(folder, f"transistors_{name}", *point, stops=fit.STOPS)
        except (fit.FitError, MeasureError) as error:
            absent(error, f"transistors_{name}")
            kept["transistors"][f"transistors_{name}"] = None
            continue
        kept["transistors"][f"transistors_{name}"] = (kicks[name], *result)
    return kept


# The sweep's model records leave out the squarer, whose PSP transistors make a 2 us record take
# about 70 s where the model alone takes 2 s. The check points and the fit's own records keep it,
# and the fit's model record at the specified Rx gives the squarer's share of the amplitude.

# MEASUREMENT

def absent(error, what):
    """Note a point without a figure, but stop on a simulation that failed to run."""
    if isinstance(error, fit.FitError) and "ngspice failed" in str(error):
        raise error
    print(f"# {what}: {error}", file=sys.stderr)


def settled_frequency(path):
    """XI frequency over the last amplitude window, from a line fitted to the rising crossings."""
    time, xi = fit.columns(path, 2)
    grid, xi = resample(time, xi, step=fit.STEP / 2)
    final = grid >= grid[-1] - fit.WINDOW
    time, xi = grid[final], xi[final] - xi[final].mean()
    rising = np.flatnonzero((xi[:-1] < 0) & (xi[1:] >= 0))
    if rising.size < 10:
        raise SweepError(f"{path.name}: XI crosses its mean {rising.size} times in the last window")
    instants = time[rising] - xi[rising] * (time[rising + 1] - time[rising]) / (xi[rising + 1] - xi[rising])
    period = np.polyfit(np.arange(instants.size), instants, 1)[0]
    return 1.0 / period


def startup(path, final, frequency):
    time, xi = fit.columns(path, 2)
    grid, xi = resample(time, xi, step=fit.STEP / 2)
    envelope_time, envelope_value = envelope(grid, xi, 1.0 / frequency)
    begin = startup_time(envelope_time, envelope_value, final, STARTUP_FROM / final)
    end = startup_time(envelope_time, envelope_value, final, STARTUP_FRACTION)
    return end - begin


# MODEL POINTS

def model_point(folder, vdd, name, level, rx, values, reference):
    """Steady amplitude, start-up time and frequency of the model at one Rx, each None if missing."""
    label = f"{name}_{rx:.0f}"
    reference_kick, reference_kicked = reference
    amplitude = time = frequency = None

    # The burst's XI level scales with the kick but not simply with Rx, so the small kick is
    # corrected once from the level that the first try reached.
    kick = reference_kick * STARTUP_KICKED / reference_kicked
    grown = None
    try:
        for _ in range(2):
            final, kicked, _ = fit.model_record(folder, f"startup_{label}", vdd, level, rx, kick, values,
                                                load="", stops=(STARTUP_STOP,))
            if kicked < STARTUP_FROM:
                break
            kick *= STARTUP_KICKED / kicked
        if final < max(LEAST_AMPLITUDE, 10 * STARTUP_FROM):
            raise SweepError(f"the envelope ends at {final * 1e3:.3g} mV")
        grown = (final, kick * final / kicked)
        time = startup(folder / f"startup_{label}.txt", final, settled_frequency(folder / f"startup_{label}.txt"))
    except (fit.FitError, MeasureError, SweepError) as error:
        absent(error, f"{label} start-up")

    # Kicked start near the final amplitude, as in the fit
    kick = grown[1] if grown else reference_kick
    try:
        amplitude, _, _ = fit.model_record(folder, f"amp_{label}", vdd, level, rx, kick, values, load="",
                                           stops=fit.STOPS)
        if amplitude < LEAST_AMPLITUDE:
            raise SweepError(f"the envelope ends at {amplitude * 1e3:.3g} mV")
        frequency = settled_frequency(folder / f"amp_{label}.txt")
    except (fit.FitError, MeasureError, SweepError) as error:
        absent(error, f"{label} kicked")
        amplitude = frequency = None
    return amplitude, time, frequency, kick


def written(value, scale, digits):
    return "" if value is None else f"{value * scale:.{digits}f}"


# MAIN

def main(frequency_only=False):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    check = float(os.environ.get("SIGNOFF_TRANSISTOR_RX", "0")) > 0 and corner == CHECK_CORNER
    check = check and not frequency_only

    kept = run_fit(folder, vdd)
    values = kept["values"]
    levels = {name: (vdd if setting["high"] else 0.0) for name, setting in fit.RANGES.items()}
    figures = {}

    # RX SWEEP
    rows = []
    kicks = {}
    for name, setting in ({} if frequency_only else fit.RANGES).items():
        kick, _, kicked, _ = kept["model"][f"model_{name}"]
        sustained = []
        for rx in RX_POINTS:
            amplitude, time, frequency, kicks[name, rx] = model_point(
                folder, vdd, name, levels[name], rx * 1e3, values, (kick, kicked))
            rows.append((name, f"{rx:g}", written(amplitude, 1e3, 2), written(time, 1e6, 3),
                         written(frequency, 1e-6, 4)))
            if amplitude is not None:
                sustained.append(rx)
            if abs(rx * 1e3 - setting["rx"]) < 1.0:
                if amplitude is not None:
                    figures[f"amp_mv_{name}"] = amplitude * 1e3
                if time is not None:
                    figures[f"startup_us_{name}"] = time * 1e6
        if sustained:
            figures[f"rx_max_kohm_{name}"] = max(sustained)
    if not frequency_only:
        with open(folder / "sweep.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)

    # FIT RECORDS AT THE SPECIFIED RESONATOR
    for name in fit.RANGES:
        figures[f"amp_mv_squarer_{name}"] = kept["model"][f"model_{name}"][1] * 1e3
        model = settled_frequency(folder / f"model_{name}.txt")
        figures[f"freq_mhz_model_{name}"] = model * 1e-6
        if kept["transistors"].get(f"transistors_{name}") is None:
            print(f"# {name}: no transistor frequency, the record did not settle", file=sys.stderr)
            continue
        transistors = settled_frequency(folder / f"transistors_{name}.txt")
        figures[f"freq_mhz_transistors_{name}"] = transistors * 1e-6
        figures[f"freq_error_ppm_{name}"] = (model - transistors) / transistors * 1e6

    # TRANSISTOR CHECK POINTS
    # Model and transistors both carry the squarer here and start from the kick that brought the
    # sweep's model near its own final amplitude at that Rx.
    if check:
        for name, points in CHECK_POINTS.items():
            for rx in points:
                label = f"{name}_rx{rx:g}k"
                amplitudes = {}
                for kind in ("model", "transistors"):
                    arguments = (folder, f"{kind}_{label}", vdd, levels[name], rx * 1e3, kicks[name, rx])
                    try:
                        if kind == "model":
                            amplitude, _, _ = fit.model_record(*arguments, values, stops=fit.STOPS)
                        else:
                            amplitude, _, _ = fit.transistor_record(*arguments, stops=fit.STOPS)
                    except (fit.FitError, MeasureError) as error:
                        absent(error, f"{kind} {label}")
                        continue
                    amplitudes[kind] = amplitude
                    figures[f"amp_mv_{kind}_{label}"] = amplitude * 1e3
                    figures[f"freq_mhz_{kind}_{label}"] = settled_frequency(folder / f"{kind}_{label}.txt") * 1e-6
                if len(amplitudes) == 2:
                    error = (amplitudes["model"] - amplitudes["transistors"]) / amplitudes["transistors"]
                    figures[f"error_pct_{label}"] = error * 100

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.7g}")


# PUSHING
# Reads the command.log of every run of a signoff sim with --at vdd=LOW,...,HIGH, since values.csv
# holds only figures that a row reads, and prints the frequency change of each corner between the
# lowest and the highest supply.

def pushing(build):
    table = {}
    for log in sorted((Path(build) / "spec" / "model_supply").glob("*_vdd_*/command.log")):
        corner, _, supply = log.parent.name.rpartition("_vdd_")
        for figure, value in re.findall(r"^(freq_mhz_\w+) = (\S+)$", log.read_text(), re.MULTILINE):
            table.setdefault((corner, figure[9:]), {})[float(supply)] = float(value)
    if not table:
        raise SweepError(f"{build}: no model_supply frequencies at any supply")
    lone = []
    for (corner, figure), supplies in sorted(table.items()):
        if len(supplies) < 2:
            lone.append(f"{corner} {figure}")
            continue
        low, high = min(supplies), max(supplies)
        change = (supplies[high] - supplies[low]) / supplies[low] * 1e6
        line = "  ".join(f"{supply:g} V {supplies[supply]:.4f} MHz" for supply in sorted(supplies))
        print(f"{corner:8s} {figure:18s} {line}  pushing {change:+.0f} ppm")
    if lone:
        raise SweepError(f"{build}: one supply only for {', '.join(lone)}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Model sweeps over Rx and supply.")
    parser.add_argument("--pushing", metavar="BUILD", help="summarise a supply sweep's frequencies")
    parser.add_argument("--frequency-only", action="store_true",
                        help="the fit's records and their frequencies, without the Rx sweep")
    args = parser.parse_args()
    try:
        if args.pushing:
            pushing(args.pushing)
        else:
            main(args.frequency_only)
    except (SweepError, fit.FitError, MeasureError, OSError, ValueError, KeyError) as error:
        print(f"model/sweep.py: {error}", file=sys.stderr)
        sys.exit(1)
