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


def main():
    parser = argparse.ArgumentParser(description="XI envelope and CLK of a start-up record, as a PNG.")
    parser.add_argument("wave")
    parser.add_argument("out")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        xi_envelope(args.wave, args.title, args.out, args.vdd)
    except MeasureError as error:
        print(f"plots: {args.wave}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
