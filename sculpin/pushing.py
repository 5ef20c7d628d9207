import argparse
import sys

from sculpin.measure import MeasureError, measure, read_wave


def pushing_ppm(low, high):
    """Frequency change between two supplies, in ppm of their mean."""
    return abs(high - low) / (0.5 * (low + high)) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sculpin.pushing",
        description="Frequency pushing between two start-up records at low and high supply.")
    parser.add_argument("wave_low", metavar="WAVE_LOW")
    parser.add_argument("wave_high", metavar="WAVE_HIGH")
    parser.add_argument("--stop", type=float, required=True, help="transient stop time in s")
    parser.add_argument("--vdd-low", type=float, required=True, help="low supply in V")
    parser.add_argument("--vdd-high", type=float, required=True, help="high supply in V")
    args = parser.parse_args(argv)

    frequencies = []
    for path, vdd in ((args.wave_low, args.vdd_low), (args.wave_high, args.vdd_high)):
        try:
            frequencies.append(measure(*read_wave(path), stop=args.stop, vdd=vdd)["freq_mhz"])
        except MeasureError as error:
            print(f"sculpin.pushing: {path}: {error}", file=sys.stderr)
            return 1
    print(f"ppm = {pushing_ppm(*frequencies):.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
