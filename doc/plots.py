#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sculpin.measure import MeasureError, envelope, read_wave, resample  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PERIOD = 1 / 603e6


def xi_envelope(wave, title, out, vdd):
    """XI envelope on a log scale and CLK, from a start-up record written by wrdata."""
    time, xi, clk, _ = read_wave(wave)
    grid, xi_grid, clk_grid = resample(time, xi, clk, step=10e-12)
    envelope_time, envelope_value = envelope(grid, xi_grid, PERIOD)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.semilogy(envelope_time * 1e6, np.maximum(envelope_value, 1e-10) * 1e3, lw=1)
    upper.axhline(1.0, color="grey", lw=0.6, ls="--")
    upper.set_ylabel("XI envelope (mV)")
    upper.set_ylim(1e-6, 1e3)
    upper.grid(True, which="major", lw=0.4)
    upper.set_title(title, fontsize=9)
    lower.plot(grid * 1e6, clk_grid, lw=0.3)
    lower.set_ylabel("CLK (V)")
    lower.set_ylim(-0.1, vdd + 0.1)
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def kick_envelopes(folder, out, title, kick_end=149.4e-9):
    """XI envelope of every kicked record under a make kick folder, with the 10% band of each."""
    waves = sorted(Path(folder).glob("spec/kick_full/*/wave.txt"))
    if not waves:
        raise MeasureError(f"{folder}: no spec/kick_full/*/wave.txt")

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for wave in waves:
        time, xi, _, _ = read_wave(wave)
        grid, xi_grid = resample(time, xi, step=10e-12)
        envelope_time, envelope_value = envelope(grid, xi_grid, PERIOD)
        final = np.mean(envelope_value[envelope_time >= envelope_time[-1] - 0.5e-6])
        label = wave.parent.name.replace("_kick_", ", kick ") + " V"
        line, = axis.plot(envelope_time * 1e6, envelope_value * 1e3, lw=1, label=label)
        axis.axhspan(0.9 * final * 1e3, 1.1 * final * 1e3, color=line.get_color(), alpha=0.12, lw=0)
    axis.axvline(kick_end * 1e6, color="grey", lw=0.6, ls="--")
    axis.axvline((kick_end + 1e-6) * 1e6, color="grey", lw=0.6, ls=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("XI envelope (mV)")
    axis.set_xlim(0, None)
    axis.set_ylim(bottom=0)
    axis.grid(True, lw=0.4)
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
RANGES = (("loop_full", "start_full", "full range, Rx 8.95 kOhm"),
          ("loop_econ", "start_econ", "economy range, Rx 3 kOhm"))


def read_columns(path, names):
    """Named columns of a wrdata file with one scale and vector names."""
    with open(path, encoding="ascii") as handle:
        header = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    missing = [name for name in names if name not in header]
    if missing or not len(rows):
        raise MeasureError(f"{path}: no rows or no column {' '.join(missing)}")
    return [rows[:, header.index(name)] for name in names]


def loop_gain(spec, out):
    """Magnitude and phase of the Tian loop gain through resonance, both ranges, four corners."""
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.2), sharex=True)
    for column, (bench, _, label) in enumerate(RANGES):
        for corner in CORNERS:
            freq, gain, phase = read_columns(spec / bench / corner / "loop.txt",
                                             ("frequency", "gain", "phase_deg"))
            axes[0, column].plot(freq / 1e6, gain, lw=1, label=corner)
            axes[1, column].plot(freq / 1e6, phase, lw=1, label=corner)
        axes[0, column].set_title(label, fontsize=9)
        axes[0, column].axhline(0, color="grey", lw=0.6)
        axes[1, column].axhline(0, color="grey", lw=0.6)
        axes[1, column].set_ylim(-180, 180)
        axes[1, column].set_xlabel("frequency (MHz)")
        for axis in axes[:, column]:
            axis.grid(True, lw=0.4)
    axes[0, 0].set_ylabel("|T| (dB)")
    axes[1, 0].set_ylabel("phase of T (degrees)")
    axes[0, 1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def start_envelopes(spec, out):
    """XI envelope from the supply ramp, both ranges, four corners."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for column, (_, bench, label) in enumerate(RANGES):
        for corner in CORNERS:
            time, xi, _, _ = read_wave(spec / bench / corner / "wave.txt")
            grid, xi_grid = resample(time, xi, step=10e-12)
            envelope_time, envelope_value = envelope(grid, xi_grid, PERIOD)
            axes[column].semilogy(envelope_time * 1e6, np.maximum(envelope_value, 1e-10) * 1e3,
                                  lw=1, label=corner)
        axes[column].set_title(label, fontsize=9)
        axes[column].set_xlabel("time (us)")
        axes[column].set_ylim(1e-6, 1e3)
        axes[column].grid(True, which="major", lw=0.4)
    axes[0].set_ylabel("XI envelope (mV)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def clock_steady(spec, out, span=5e-9):
    """XI and CLK over the last few periods of the typical full-range record."""
    time, xi, clk, _ = read_wave(spec / "start_full" / "tt" / "wave.txt")
    grid, xi_grid, clk_grid = resample(time, xi, clk, step=2e-12)
    keep = grid >= grid[-1] - span
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True)
    upper.plot((grid[keep] - grid[keep][0]) * 1e9, xi_grid[keep] * 1e3, lw=1)
    upper.set_ylabel("XI (mV)")
    lower.plot((grid[keep] - grid[keep][0]) * 1e9, clk_grid[keep], lw=1)
    lower.set_ylabel("CLK (V)")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.grid(True, lw=0.4)
    upper.set_title("start_full, tt, last 5 ns of the record", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def amplitude_rx(build, out, title):
    """Steady XI amplitude of the model against Rx, both ranges, from the sweep.csv of each corner."""
    found = {}
    for path in sorted((Path(build) / "spec" / "model_sweep").glob("*/sweep.csv")):
        corner = next((name for name in CORNERS if path.parent.name == name
                       or path.parent.name.startswith(name + "_")), None)
        if corner is None:
            continue
        with open(path, encoding="ascii") as handle:
            header = handle.readline().strip().split(",")
            rows = [line.strip().split(",") for line in handle if line.strip()]
        if header[:3] != ["range", "rx_kohm", "amp_mv"]:
            raise MeasureError(f"{path}: unexpected columns {' '.join(header)}")
        found[corner] = rows
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise MeasureError(f"{build}: no sweep.csv for {' '.join(missing)}")

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (name, label, rx) in zip(axes, (("full", "full range", 8.95), ("econ", "economy range", 3.0))):
        for corner in CORNERS:
            points = [(float(row[1]), float(row[2])) for row in found[corner] if row[0] == name and row[2]]
            if points:
                line, = axis.plot(*zip(*points), marker="o", ms=3, lw=1, label=corner)
            # Open markers where the model holds the kicked amplitude but does not start from 1 mV
            held = [(float(row[1]), float(row[2])) for row in found[corner]
                    if row[0] == name and row[2] and not row[3]]
            if held:
                axis.plot(*zip(*held), ls="none", marker="o", ms=6, mfc="white", color=line.get_color())
        axis.axvline(rx, color="grey", lw=0.6, ls="--")
        axis.set_title(f"{label}, specified Rx {rx:g} kOhm", fontsize=9)
        axis.set_xlabel("Rx (kOhm)")
        axis.set_xlim(0, 12.5)
        axis.grid(True, lw=0.4)
    axes[0].set_ylabel("steady XI amplitude (mV)")
    axes[0].set_ylim(bottom=0)
    axes[1].legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def datasheet(build, folder):
    spec = Path(build) / "spec"
    folder = Path(folder)
    loop_gain(spec, folder / "loop_gain.png")
    start_envelopes(spec, folder / "xi_envelopes.png")
    clock_steady(spec, folder / "clk_steady.png")


def main():
    parser = argparse.ArgumentParser(description="Plots of sign-off records, as PNG files.")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--title", default="")
    parser.add_argument("--datasheet", action="store_true",
                        help="first argument is a sign-off build folder, second the output folder")
    parser.add_argument("--amplitude-rx", action="store_true",
                        help="first argument is a make model-rx folder, second the PNG")
    parser.add_argument("--kick", action="store_true",
                        help="first argument is a make kick folder, second the PNG")
    parser.add_argument("source")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        if args.datasheet:
            datasheet(args.source, args.out)
        elif args.amplitude_rx:
            amplitude_rx(args.source, args.out, args.title)
        elif args.kick:
            kick_envelopes(args.source, args.out, args.title)
        elif args.vdd is None:
            parser.error("--vdd is needed for an envelope plot")
        else:
            xi_envelope(args.source, args.title, args.out, args.vdd)
    except (MeasureError, OSError, ValueError) as error:
        print(f"plots: {args.source}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
