#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "doc/loop_corners.toml"
OUT = ROOT / "build" / "loop_corners"

SIGN_OFF = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SINGLE = ["tt_cold", "tt_hot", "tt_low", "tt_high", "ss_typical", "ff_typical", "tt_wcs", "tt_bcs"]
WHAT_IF = [f"{corner}_{kind}" for kind in ("ptat", "ptat_rppd") for corner in SIGN_OFF]

# DESIGN TARGETS OF THE FULL RANGE
GAIN_LOW, GAIN_HIGH, RISE_HIGH = 6.5, 8.0, -0.5

PREAMP = ["a1_603", "lag1_deg", "pole1_mhz", "a2_603", "lag2_deg", "pole2_mhz", "gm3_ms", "y21_ms",
          "y21_deg", "rxo_kohm", "cxo_ff"]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def simulate(bench, corner):
    """Figures printed by one signoff sim run, read from its ngspice log."""
    folder = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    log = folder / "spec" / bench / corner / "run.log"
    # signoff sim exits non-zero when a row is missed, so only a missing log or an ngspice error counts.
    if not log.exists() or "ngspice: Error" in result.stdout:
        raise RuntimeError(f"{bench} at {corner} did not run: {result.stdout[-400:]}{result.stderr[-400:]}")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_all(jobs, workers):
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    return dict(zip(jobs, results))


def crossings(figures):
    gain = figures.get("gain_db")
    rise = figures.get("rise_db")
    return gain, rise


def window(rows):
    """Common shift of G0 (dB) that puts every corner inside the design targets, or None."""
    low, high = -99.0, 99.0
    for gain, rise in rows:
        if rise is None:
            return None
        falling = gain if gain is not None else rise + 8.5  # no printed gain: take the typical gap
        low = max(low, GAIN_LOW - falling)
        high = min(high, GAIN_HIGH - falling, RISE_HIGH - rise)
    return (low, high) if low <= high else (low, high, "none")


def loop_table(title, corners, results, bench, targets=True):
    print(f"\n{title}")
    print(f"{'corner':20s} {'gain_db':>8s} {'rise_db':>8s} {'gap':>6s}")
    rows = []
    for corner in corners:
        gain, rise = crossings(results[(bench, corner)])
        gap = f"{gain - rise:6.2f}" if gain is not None and rise is not None else "     -"
        print(f"{corner:20s} {gain if gain is not None else float('nan'):8.2f} "
              f"{rise if rise is not None else float('nan'):8.2f} {gap}")
        rows.append((gain, rise))
    if not targets:
        return
    shift = window(rows)
    if shift is None:
        print("a corner has no rising crossing")
    elif len(shift) == 3:
        print(f"no common G0 shift: every corner needs at least {shift[0]:+.2f} dB and at most {shift[1]:+.2f} dB")
    else:
        print(f"a common G0 shift of {shift[0]:+.2f} to {shift[1]:+.2f} dB meets the targets at every corner")


def main():
    parser = argparse.ArgumentParser(description="Preamplifier and loop figures of the full range over corners.")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()

    jobs = [("preamp", corner) for corner in SIGN_OFF + SINGLE]
    jobs += [("loop_full", corner) for corner in SIGN_OFF + SINGLE]
    jobs += [("loop_whatif", corner) for corner in WHAT_IF]
    try:
        results = run_all(jobs, args.workers)
    except RuntimeError as error:
        print(f"loop_corners: {error}", file=sys.stderr)
        return 1

    # PREAMPLIFIER
    print("full range, preamp testbench (A at 603 MHz, lags in degrees, poles in MHz, Y21 and gm3 in mS,"
          " XO as resistance and capacitance at 603 MHz)")
    print(f"{'corner':12s} " + " ".join(f"{name:>9s}" for name in PREAMP))
    for corner in SIGN_OFF + SINGLE:
        figures = results[("preamp", corner)]
        values = [figures.get(f"{name}_full", float("nan")) for name in PREAMP]
        print(f"{corner:12s} " + " ".join(f"{value:9.3f}" for value in values))

    # LOOP
    loop_table("loop_full at the sign-off corners", SIGN_OFF, results, "loop_full")
    loop_table("loop_full, one parameter moved from tt", ["tt"] + SINGLE, results, "loop_full", targets=False)
    loop_table("what-if: bench reference proportional to absolute temperature",
               [f"{corner}_ptat" for corner in SIGN_OFF], results, "loop_whatif")
    loop_table("what-if: the same, also inversely proportional to the rppd sheet resistance",
               [f"{corner}_ptat_rppd" for corner in SIGN_OFF], results, "loop_whatif")
    return 0


if __name__ == "__main__":
    sys.exit(main())
