#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sculpin.figures import corner_order, read_figures, runs  # noqa: E402

# RESONATOR BENCH MODEL
RX = {"full": 8.95e3, "econ": 3.0e3}
LX = 350e-6
CX = 199e-18
CF = 24.9e-15
PORT = 0.206e-12

# AMPLIFIER AND TESTBENCH
F0 = 603e6
BENCH_PORT = 0.206e-12  # the preamp testbench's own capacitor on XO, inside cxo_ff
XI_MACRO = 84e-15  # the macro's own capacitance at XI, for runs that print no cxi_ff
COUPLING = (4e6, 3e6)  # XI and G2 AC-coupling corners
NO_RESONATOR_PORT = 0.1e-12
CF_LOW = 0.8

BAND = (595e6, 612e6)
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_high", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs"]
SHOWN = [30e6, 100e6, 300e6, 603e6, 1e9, 1.5e9, 2e9]
PEAK = re.compile(r"^\s*k_max\s*=\s*\S+\s+at=\s*(\S+)")
NEEDED = ["y21_ms", "y21_deg", "pole1_mhz", "pole2_mhz", "rxo_kohm", "cxo_ff", "an_603", "lagn_deg", "k_603"]


def low_pass(freq, corner):
    return 1 / (1 + 1j * freq / corner)


def high_pass(freq, corner):
    return (1j * freq / corner) / (1 + 1j * freq / corner)


def peak_frequencies(folder):
    """Frequency of the largest k in each range, from the meas line that precedes each k_max_cf_low."""
    peaks, last = {}, None
    log = Path(folder) / "run.log"
    if not log.exists():
        return peaks
    for line in log.read_text(errors="replace").splitlines():
        match = PEAK.match(line)
        if match:
            last = float(match.group(1))
            continue
        match = re.match(r"^\s*k_max_cf_low_(\w+)\s*=", line)
        if match and last is not None:
            peaks[match.group(1)] = last
            last = None
    return peaks


def fit_neutralizer(lag_deg, peak):
    """Coupling corner and pole (Hz) of a high-pass and a low-pass that give the measured lag at
    603 MHz and the largest gain at peak, or None when no such pair exists."""
    if peak is None or not 2e6 < peak < 1.9e9:
        return None

    def error(corner):
        pole = peak**2 / corner
        return np.degrees(np.arctan(F0 / pole) - np.arctan(corner / F0)) - lag_deg

    low, high = 1e3, peak
    if np.sign(error(low)) == np.sign(error(high)):
        return None
    for _ in range(200):
        middle = np.sqrt(low * high)
        if np.sign(error(middle)) == np.sign(error(low)):
            low = middle
        else:
            high = middle
    return middle, peak**2 / middle


class Macro:
    """One range at one corner, from the preamp testbench's figures."""

    def __init__(self, figures, name, peak, xi_macro):
        value = {figure: figures[f"{figure}_{name}"][0] for figure in NEEDED}
        self.y21 = value["y21_ms"] * 1e-3
        self.lag = 180 - value["y21_deg"]
        self.g603 = -self.y21 * np.exp(1j * np.radians(value["y21_deg"]))
        self.poles = (value["pole1_mhz"] * 1e6, value["pole2_mhz"] * 1e6)
        self.rxo = value["rxo_kohm"] * 1e3
        self.cxo = value["cxo_ff"] * 1e-15 - BENCH_PORT
        self.measured_xi = f"cxi_ff_{name}" in figures and f"gxi_ms_{name}" in figures
        if self.measured_xi:
            self.xi = figures[f"cxi_ff_{name}"][0] * 1e-15
            self.gxi = figures[f"gxi_ms_{name}"][0] * 1e-3
        else:
            self.xi, self.gxi = xi_macro, 0.0
        self.a603 = value["an_603"]
        self.k603 = value["k_603"]
        self.lagn = value["lagn_deg"]
        self.cn = self.k603 * CF / self.a603
        self.k_max_bench = figures.get(f"k_max_cf_low_{name}", [None])[0]
        self.shape = fit_neutralizer(self.lagn, peak)

    def gm(self, freq):
        def shape(f):
            return (low_pass(f, self.poles[0]) * low_pass(f, self.poles[1])
                    * high_pass(f, COUPLING[0]) * high_pass(f, COUPLING[1]))

        return self.g603 * shape(freq) / shape(F0)

    def neutralizer(self, freq):
        """Relative gain of the neutralizer, 1 at 603 MHz, with its phase about that at 603 MHz."""
        freq = np.asarray(freq, dtype=float)
        if self.shape is None:
            return np.ones(freq.shape, dtype=complex)
        corner, pole = self.shape

        def shape(f):
            return high_pass(f, corner) * low_pass(f, pole)

        return shape(freq) / shape(F0)

    def k(self, freq):
        return self.k603 * np.exp(-1j * np.radians(self.lagn)) * self.neutralizer(freq)


# NETWORK
# Nodes XI (with port 1 and XN) and XO. The amplifier draws gm V(XI) out of XO. The neutralizer's
# current into XI is s Cf k V(XO), k taken against the nominal Cf as the testbench takes it.

def admittances(macro, freq, rx, resonator=True, extra=0.0):
    s = 2j * np.pi * freq
    motional = 1 / (rx + s * LX + 1 / (s * CX)) if resonator else 0 * s
    cf = CF if resonator else 0.0
    port = PORT if resonator else extra
    y11 = macro.gxi + s * (macro.xi + macro.cn + port + cf) + motional
    y12 = -(motional + s * cf) + s * CF * macro.k(freq)
    y21 = -(motional + s * cf)
    y22 = 1 / macro.rxo + s * (macro.cxo + port + cf) + motional
    return y11, y12, y21, y22


def loop_gain(macro, freq, rx, **network):
    """Return ratio of the amplifier, positive feedback as 0 degrees, as the Tian probe reads it with
    XN on the resonator's side."""
    y11, y12, y21, y22 = admittances(macro, freq, rx, **network)
    return macro.gm(freq) * y12 / (y11 * y22 - y12 * y21)


def window(macro, rx):
    """G0 range (S) at 603 MHz, at the measured phase of Y21, in which -Re Z seen by the motional
    branch exceeds Rx. None means that no G0 grows, and an upper edge of inf that none was found
    below 1 S."""
    s = 2j * np.pi * F0
    cf, port = CF, PORT
    gains = np.geomspace(1e-4, 1, 4000)
    grows = []
    for gain in gains:
        gm = gain / macro.y21 * macro.g603
        y = np.array([[macro.gxi + s * (macro.xi + macro.cn + port + cf), -s * cf + s * CF * macro.k(F0)],
                      [-s * cf + gm, 1 / macro.rxo + s * (macro.cxo + port + cf)]])
        v = np.linalg.solve(y, np.array([1.0, -1.0]))
        grows.append((v[0] - v[1]).real < -rx)
    grows = np.array(grows)
    if not grows.any():
        return None
    inside = gains[grows]
    return inside.min(), np.inf if inside.max() >= gains[-2] else inside.max()


def zero_crossings(freq, t):
    """(index, fraction, falling) of every 0 degree crossing, wraps through 180 degrees skipped."""
    phase = np.degrees(np.angle(t))
    found = []
    for index in np.nonzero(np.diff(np.signbit(phase)))[0]:
        p0, p1 = phase[index], phase[index + 1]
        if abs(p0) < 90 and abs(p1) < 90:
            found.append((index, p0 / (p0 - p1), p0 >= 0))
    return found


def in_band(macro, rx):
    """Falling and rising crossings in dB over the loop testbench's sweep, None where there is none."""
    freq = np.linspace(*BAND, 1701)
    t = loop_gain(macro, freq, rx)
    gain = 20 * np.log10(np.abs(t))
    falling = rising = None
    for index, fraction, down in zero_crossings(freq, t):
        value = gain[index] + fraction * (gain[index + 1] - gain[index])
        if down and falling is None:
            falling = value
        elif not down and rising is None:
            rising = value
    return falling, rising


def worst_crossing(freq, t):
    """Largest |T| in dB at a 0 degree crossing and its frequency, or None."""
    crossings = zero_crossings(freq, t)
    if not crossings:
        return None
    index = max((index for index, _, _ in crossings), key=lambda index: abs(t[index]))
    return 20 * np.log10(abs(t[index])), freq[index]


def ring_mode(macro, rx):
    freq = np.geomspace(BAND[1], 20e9, 20000)
    found = worst_crossing(freq, loop_gain(macro, freq, rx))
    return None if found is None else (-found[0], found[1])


def inner_loop(macro, extra):
    freq = np.geomspace(1e6, 20e9, 20000)
    return worst_crossing(freq, loop_gain(macro, freq, 1.0, resonator=False, extra=extra))


# TABLES

def text(value, digits=2, width=7):
    return f"{'-':>{width}s}" if value is None else f"{value:{width}.{digits}f}"


def testbench(folders, bench, corner, name):
    """gain_db / rise_db of the loop testbench and the range's margin_db of stability, as printed."""
    loop = stability = None
    for folder in folders:
        found = runs(folder, bench)
        if loop is None and corner in found:
            figures, absent = read_figures(found[corner])
            gain = text(figures.get("gain_db", [None])[0]).strip()
            rise = "absent" if "rise_db" in absent else text(figures.get("rise_db", [None])[0]).strip()
            loop = f"{gain} / {rise}"
        found = runs(folder, "stability")
        if stability is None and corner in found:
            margins = read_figures(found[corner])[0].get("margin_db", [])
            index = 0 if name == "full" else 1
            stability = text(margins[index] if len(margins) > index else None).strip()
    return loop or "not run", stability or "not run"


def collect(folders, xi_macro):
    macros, problems = {}, []
    for folder in folders:
        for corner, run in runs(folder, "preamp").items():
            figures, _ = read_figures(run)
            peaks = peak_frequencies(run)
            for name in ("full", "econ"):
                missing = [figure for figure in NEEDED if f"{figure}_{name}" not in figures]
                if missing:
                    problems.append(f"{corner} {name}: the preamp run printed no {', '.join(missing)}")
                    continue
                macros[(corner, name)] = Macro(figures, name, peaks.get(name), xi_macro)
    return macros, problems


def print_window(macros, folders, corners):
    for name, title, bench in (("full", "full range, Rx 8.95 kOhm", "loop_full"),
                               ("econ", "economy, Rx 3 kOhm", "loop_econ")):
        print(f"\n{title}, estimate beside the testbenches")
        print(f"{'corner':13s} {'Y21 mS':>7s} {'lag':>5s} {'k':>5s} {'lagn':>5s} {'window, mS':>16s} {'dB':>5s}"
              f" {'gain_db':>7s} {'rise_db':>7s} {'gap':>5s} {'ring dB':>7s} {'at MHz':>6s}"
              f" {bench + ' gain / rise':>24s} {'margin_db':>9s}")
        for corner in corners:
            macro = macros.get((corner, name))
            if macro is None:
                continue
            edges = window(macro, RX[name])
            if edges is None:
                span, width = "no G0 grows", None
            elif np.isinf(edges[1]):
                span, width = f"{edges[0] * 1e3:.1f} and up", None
            else:
                span, width = f"{edges[0] * 1e3:.1f} to {edges[1] * 1e3:.0f}", 20 * np.log10(edges[1] / edges[0])
            falling, rising = in_band(macro, RX[name])
            gap = falling - rising if falling is not None and rising is not None else None
            ring = ring_mode(macro, RX[name])
            loop, margin = testbench(folders, bench, corner, name)
            print(f"{corner:13s} {macro.y21 * 1e3:7.1f} {macro.lag:5.1f} {macro.k603:5.2f} {macro.lagn:5.1f}"
                  f" {span:>16s} {text(width, 1, 5)} {text(falling)} {text(rising)} {text(gap, 1, 5)}"
                  f" {text(ring and ring[0])} {text(ring and ring[1] / 1e6, 0, 6)} {loop:>24s} {margin:>9s}")


def neutralizer_rows(macro, top):
    """Gain a and k with Cf low at the shown frequencies, and the largest k with Cf low up to top."""
    gains = macro.a603 * np.abs(macro.neutralizer(np.array(SHOWN)))
    ks = np.abs(macro.k(np.array(SHOWN))) / CF_LOW
    freq = np.geomspace(1e6, top, 20000)
    k_all = np.abs(macro.k(freq)) / CF_LOW
    peak = int(np.argmax(k_all))
    return gains, ks, k_all[peak], freq[peak]


def print_neutralizer(macros, corners):
    print(f"\nneutralizer gain a, and k with Cf {100 * (1 - CF_LOW):.0f}% low, against frequency (MHz), and the "
          "largest k from 1 MHz to the ring mode. fc and fp are the high-pass and pole fitted to the lag at 603 MHz "
          "and to the frequency of the testbench's largest k.")
    heading = " ".join(f"{f / 1e6:6.0f}" for f in SHOWN)
    print(f"{'corner':13s} {'range':5s} {'fc':>5s} {'fp':>5s} {'':2s} {heading}  {'largest k at MHz':>17s}"
          f" {'testbench':>9s}")
    same = []
    for corner in corners:
        rows = {}
        for name in ("full", "econ"):
            macro = macros.get((corner, name))
            if macro is None:
                continue
            ring = ring_mode(macro, RX[name])
            rows[name] = (macro, neutralizer_rows(macro, max(ring[1] if ring else 0.0, 2e9)))
        if "full" in rows and "econ" in rows:
            full, econ = rows["full"][1], rows["econ"][1]
            if np.allclose(full[0], econ[0], atol=0.02) and np.allclose(full[1], econ[1], atol=0.02):
                del rows["econ"]
                same.append(corner)
        for name, (macro, (gains, ks, k_peak, f_peak)) in rows.items():
            fitted = macro.shape or (None, None)
            fc = text(fitted[0] and fitted[0] / 1e6, 0, 5)
            fp = text(fitted[1] and fitted[1] / 1e6, 0, 5)
            print(f"{corner:13s} {name:5s} {fc} {fp} {'a':>2s} " + " ".join(f"{g:6.2f}" for g in gains))
            print(f"{'':13s} {'':5s} {'':5s} {'':5s} {'k':>2s} " + " ".join(f"{k:6.2f}" for k in ks)
                  + f"  {k_peak:8.2f} at {f_peak / 1e6:5.0f} {text(macro.k_max_bench, 2, 9)}")
            if macro.shape is None:
                print(f"{'':13s} no high-pass and pole fit the lag and the largest k, so k is taken flat")
    if same:
        print(f"economy reads within 0.02 of the full range at {', '.join(same)}")


def print_inner(macros, corners):
    print("\ninner loop with the resonator removed: largest |T| at a 0 degree crossing, 1 MHz to 20 GHz. XO is "
          "taken at its 603 MHz admittance, which the stage 3 feedback moves a lot below 300 MHz, so the sign of the "
          "figure counts for more than its frequency.")
    print(f"{'corner':13s} {'range':5s} {'macro alone':>18s} {'0.1 pF on each port':>20s}")
    for corner in corners:
        for name in ("full", "econ"):
            macro = macros.get((corner, name))
            if macro is None:
                continue
            cells = []
            for extra in (0.0, NO_RESONATOR_PORT):
                found = inner_loop(macro, extra)
                cells.append("no crossing" if found is None else f"{found[0]:+.1f} dB at {found[1] / 1e6:.0f} MHz")
            print(f"{corner:13s} {name:5s} {cells[0]:>18s} {cells[1]:>20s}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Linear estimate of the loop with the feedthrough neutralizer, from the preamp testbench's "
                    "figures in signoff sim output folders.")
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders that hold preamp runs, and loop_full "
                                                   "and loop_econ runs to compare with")
    parser.add_argument("--xi-ff", type=float, default=XI_MACRO * 1e15,
                        help="the macro's own capacitance at XI in fF for preamp runs that print no cxi_ff, "
                             "taken with no conductance (default 84)")
    args = parser.parse_args(argv)

    macros, problems = collect(args.folders, args.xi_ff * 1e-15)
    for problem in problems:
        print(f"neutralizer_window: {problem}", file=sys.stderr)
    if not macros:
        print("neutralizer_window: no preamp run with every figure in " + " ".join(args.folders), file=sys.stderr)
        return 1
    found = {corner for corner, _ in macros}
    corners = sorted(found, key=lambda corner: corner_order(corner, CORNERS))

    assumed = sorted({corner for (corner, _), macro in macros.items() if not macro.measured_xi},
                     key=lambda corner: corner_order(corner, CORNERS))
    print("Linear estimate, not a simulation. The amplifier is Y21 at 603 MHz behind its two poles and the "
          f"{COUPLING[0] / 1e6:.0f} and {COUPLING[1] / 1e6:.0f} MHz coupling corners, XI and XO are their 603 MHz "
          "admittances at every frequency, XN's capacitor is added at XI, and the neutralizer is k at 603 MHz "
          "behind a fitted high-pass and pole. Bias, compression and growth are left to the testbenches.")
    if assumed:
        print(f"The preamp runs of {', '.join(assumed)} print no XI admittance, so XI is taken there as "
              f"{args.xi_ff:.0f} fF alone.")
    print("window: G0 at the measured Y21 phase for which -Re Z at 603 MHz exceeds Rx. gain_db, rise_db and the ring "
          "margin are the crossings of the return ratio with XN on the resonator's side of the probe. margin_db is the "
          "stability testbench's least margin over every crossing, the relaxation mode included.")
    print_window(macros, args.folders, corners)
    print_neutralizer(macros, corners)
    print_inner(macros, corners)
    return 0


if __name__ == "__main__":
    sys.exit(main())
