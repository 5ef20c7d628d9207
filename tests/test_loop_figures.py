"""The loop testbenches' figures from the crossings of a made-up loop gain: gain_db beside a
rising crossing under 0 dB or beside none in the sweep, and never beside one at 0 dB or above."""
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# phase in degrees and gain in dB as functions of f, the frequency in MHz
FALL_AND_RISE = ("-(f - 600)*(608 - f)", "8 - 1.625*(f - 600)")
FALL_ONLY = ("-5*(f - 600)", "8 - 0.5*(f - 600)")
RISE_ABOVE_ZERO = ("-(f - 600)*(608 - f)", "8 - 0.875*(f - 600)")


def figures(tmp_path, phase, gain):
    deck = tmp_path / "figures.sp"
    deck.write_text(f"""loop figures of a made-up loop gain
R1 a 0 1
V1 a 0 dc 0 ac 1
.control
ac lin 1701 595meg 612meg
let f = real(frequency)/1e6
let phase_deg = {phase}
let gain = {gain}
let freq = real(frequency)
let points = length(freq)
.include {BENCHES / 'loop_crossings.inc'}
.include {BENCHES / 'loop_figures.inc'}
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.MULTILINE))
    return {name: float(value) for name, value in printed.items()}, run.stdout


def test_rising_crossing_under_zero(tmp_path):
    values, _ = figures(tmp_path, *FALL_AND_RISE)
    assert values["gain_db"] == pytest.approx(8.0, abs=0.05)
    assert values["rise_db"] == pytest.approx(-5.0, abs=0.05)
    assert values["freq_mhz"] == pytest.approx(600.0, abs=0.02)


def test_no_rising_crossing(tmp_path):
    values, output = figures(tmp_path, *FALL_ONLY)
    assert values["gain_db"] == pytest.approx(8.0, abs=0.05)
    assert "rise_db" not in values
    assert "rise_db absent" in output


def test_rising_crossing_above_zero(tmp_path):
    values, output = figures(tmp_path, *RISE_ABOVE_ZERO)
    assert values["rise_db"] == pytest.approx(1.0, abs=0.05)
    assert "gain_db" not in values
    assert "no growth: the rising crossing is above 0 dB" in output
