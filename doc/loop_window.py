#!/usr/bin/env python3
import argparse

import numpy as np

# RESONATOR BENCH MODEL
RX_FULL = 8.95e3
RX_ECON = 3.0e3
LX = 350e-6
CX = 199e-18
CF = 24.9e-15

UNIT = 2 * np.pi * 1e9  # frequencies scaled to 1 GHz to keep the polynomials well conditioned


def poly(*coefficients):
    return np.poly1d(coefficients)


def network(rx, c1, c2, g1, g2):
    """Polynomials in s (units of 2 pi GHz) of Q and of the passive denominator."""
    s = poly(UNIT, 0.0)
    motional = poly(LX * CX * UNIT**2, rx * CX * UNIT, 1.0)
    q = s * CX + s * CF * motional
    y1 = s * c1 + g1
    y2 = s * c2 + g2
    return q, y1 * y2 * motional + q * (y1 + y2)


def loop_gain(freq, g0, f1, f2, rx, c1, c2, g1, g2):
    """Return ratio T = -Gm Z21 at real frequencies, the probe's view."""
    s = 1j * freq / 1e9
    q, passive = network(rx, c1, c2, g1, g2)
    w1, w2 = f1 / 1e9, f2 / 1e9
    gm = g0 * w1 * w2 / ((s + w1) * (s + w2))
    return -gm * q(s) / passive(s)


def roots(g0, f1, f2, rx, c1, c2, g1, g2):
    q, passive = network(rx, c1, c2, g1, g2)
    w1, w2 = f1 / 1e9, f2 / 1e9
    amplifier = poly(1.0, w1) * poly(1.0, w2)
    return (amplifier * passive + g0 * w1 * w2 * q).roots


def modes(g0, f1, f2, rx, c1, c2, g1, g2):
    """Growth rate (1/s) and frequency (Hz) of the resonator mode and of the fastest other mode."""
    found = roots(g0, f1, f2, rx, c1, c2, g1, g2)
    freq = np.abs(found.imag) * 1e9
    growth = found.real * UNIT
    near = (freq > 595e6) & (freq < 612e6)
    resonant = (growth[near].max(), freq[near][growth[near].argmax()]) if near.any() else (-np.inf, 0.0)
    other = ~near
    spurious = (growth[other].max(), freq[other][growth[other].argmax()])
    return resonant, spurious


def crossings(g0, f1, f2, rx, c1, c2, g1, g2, low=595e6, high=612e6, points=17001):
    """Falling and rising 0 degree crossings of T inside the resonator band, in dB."""
    freq = np.linspace(low, high, points)
    t = loop_gain(freq, g0, f1, f2, rx, c1, c2, g1, g2)
    phase = np.angle(t)
    falling, rising = None, None
    for k in np.nonzero(np.diff(np.signbit(phase)))[0]:
        if abs(phase[k]) > 1.0:  # a wrap through 180 degrees, not a crossing of 0
            continue
        gain = 20 * np.log10(abs(t[k]))
        if phase[k] > 0 and falling is None:
            falling = (gain, freq[k])
        elif phase[k] < 0 and rising is None:
            rising = (gain, freq[k])
    return falling, rising


def ring_margin(g0, f1, f2, rx, c1, c2, g1, g2):
    """Smallest -20 log|T| at 0 degree crossings outside the band, 1 kHz to 20 GHz."""
    freq = np.concatenate([np.geomspace(1e3, 595e6, 4000), np.geomspace(612e6, 20e9, 4000)])
    t = loop_gain(freq, g0, f1, f2, rx, c1, c2, g1, g2)
    phase = np.angle(t)
    margin = np.inf
    for k in np.nonzero(np.diff(np.signbit(phase)))[0]:
        if abs(phase[k]) < 1.0:
            margin = min(margin, -20 * np.log10(abs(t[k])))
    return margin


def gain_for(target_db, f1, f2, **network):
    """Amplifier transconductance that puts the falling crossing at target_db."""
    fall, _ = crossings(10e-3, f1, f2, **network)
    return 10e-3 * 10 ** ((target_db - fall[0]) / 20)


def main():
    parser = argparse.ArgumentParser(description="Loop window of the sculpin Pierce network.")
    parser.add_argument("--port", type=float, default=0.26e-12, help="capacitance on each port, F")
    args = parser.parse_args()
    network = dict(rx=RX_FULL, c1=args.port, c2=args.port, g1=1e-9, g2=1e-9)

    # FIGURE OF MERIT
    w = 2 * np.pi * 603.06e6
    cs = args.port / 2
    print(f"M full {1 / (w * CF * RX_FULL):.2f}, economy {1 / (w * CF * RX_ECON):.2f}")
    print(f"largest negative resistance without lag {1 / (2 * w * CF * (1 + CF / cs)) / 1e3:.2f} kOhm")

    # LAG AGAINST WINDOW
    print("\npoles (GHz)  lag at 603 MHz (deg)  growing mode for G0 (mS)")
    scan = np.geomspace(1e-3, 100e-3, 400)
    for pole in (0.5e9, 0.7e9, 1e9, 1.5e9, 2e9, 3e9, 4e9):
        lag = 2 * np.degrees(np.arctan(603e6 / pole))
        grows = [g0 for g0 in scan if modes(g0, pole, pole, **network)[0][0] > 0]
        window = f"{min(grows) * 1e3:5.1f} to {max(grows) * 1e3:5.1f}" if grows else "none up to 100"
        print(f"{pole / 1e9:5.2f} {lag:12.0f} {window:>24}")

    # CROSSINGS AND GROWTH, TWO POLES AT 1 GHZ
    print("\nG0 (mS)  fall (dB)  at (MHz)  rise (dB)  at (MHz)  growth (1/us)  ring margin (dB)")
    for g0 in (10e-3, 14e-3, 17e-3, 20e-3, 22e-3, 25e-3, 28e-3):
        fall, rise = crossings(g0, 1e9, 1e9, **network)
        (growth, _), _ = modes(g0, 1e9, 1e9, **network)
        print(f"{g0 * 1e3:6.1f} {fall[0]:10.2f} {fall[1] / 1e6:9.2f} {rise[0]:10.2f} {rise[1] / 1e6:9.2f}"
              f" {growth / 1e6:12.2f} {ring_margin(g0, 1e9, 1e9, **network):14.2f}")

    # SPLIT POLES AT A 7.2 DB FALLING CROSSING
    print("\npoles (GHz)  G0 (mS)  rise (dB)  growth (1/us)  ring margin (dB)")
    for f1, f2 in ((1e9, 1e9), (0.45e9, 4e9)):
        g0 = gain_for(7.2, f1, f2, **network)
        _, rise = crossings(g0, f1, f2, **network)
        (growth, _), _ = modes(g0, f1, f2, **network)
        print(f"{f1 / 1e9:4.2f}/{f2 / 1e9:4.2f} {g0 * 1e3:10.1f} {rise[0]:10.2f} {growth / 1e6:13.2f}"
              f" {ring_margin(g0, f1, f2, **network):16.2f}")

    # RESISTANCE AND CAPACITANCE AT XO, FALLING CROSSING AT 6.3 DB
    print("\nXO (kOhm)  XO (pF)  rise (dB)  growth (1/us), poles 0.45/4 GHz, XI 0.28 pF")
    for rxo in (1.5e3, 3e3, 6e3):
        for cxo in (0.45e-12, 0.6e-12, 0.8e-12):
            loaded = dict(rx=RX_FULL, c1=0.28e-12, c2=cxo, g1=1e-9, g2=1 / rxo)
            g0 = gain_for(6.3, 0.45e9, 4e9, **loaded)
            _, rise = crossings(g0, 0.45e9, 4e9, **loaded)
            (growth, _), _ = modes(g0, 0.45e9, 4e9, **loaded)
            print(f"{rxo / 1e3:8.1f} {cxo * 1e12:8.2f} {rise[0]:10.2f} {growth / 1e6:13.2f}")


if __name__ == "__main__":
    main()
