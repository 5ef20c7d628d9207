import csv
from pathlib import Path

import numpy as np
import pytest

from sculpin.kick import kick_figures, main
from sculpin.measure import MeasureError

from test_measure import FREQUENCY, time_axis, write_wave

CASES = Path(__file__).resolve().parent / "cases"
KICK_END = 0.15e-6
STOP = 2.5e-6
BIAS = 0.55


def cases():
    with open(CASES / "kick_envelopes.csv", encoding="ascii") as handle:
        return [pytest.param({key: float(value) for key, value in row.items() if key != "name"}, id=row["name"])
                for row in csv.DictReader(handle)]


def kicked(final_mv, kicked_pct, tau_us, ring_us):
    """Envelope that ramps up during the burst, then decays or rings onto its final value."""
    final, start, tau = final_mv * 1e-3, kicked_pct / 100, tau_us * 1e-6

    def value(time):
        after = np.clip(time - KICK_END, 0, None)
        ring = np.cos(2 * np.pi * after / (ring_us * 1e-6)) if ring_us else 1.0
        settled = final * (1 + start * np.exp(-after / tau) * ring)
        return np.where(time < KICK_END, settled * time / KICK_END, settled)
    return value


def columns(envelope, stop=STOP, seed=1):
    time = time_axis(stop, (10e-12, 25e-12), seed)
    xi = BIAS + 0.01 * np.exp(-time / 0.3e-6) + envelope(time) * np.sin(2 * np.pi * FREQUENCY * time)
    return time, xi, np.zeros_like(time), np.full_like(time, -2e-3)


def expected(envelope):
    dense = np.linspace(KICK_END, STOP, 2_000_001)
    values = envelope(dense)
    final = float(np.mean(values[dense >= STOP - 0.5e-6]))
    later = float(envelope(np.array(KICK_END + 1e-6)))
    outside = np.flatnonzero(np.abs(values - final) > 0.1 * final)
    settle = dense[outside[-1]] - KICK_END if outside.size else 0.0
    return final, later, settle


# KNOWN ANSWERS

@pytest.mark.parametrize("case", cases())
def test_kicked_envelope(case):
    envelope = kicked(**case)
    final, later, settle = expected(envelope)
    time, xi, _, _ = columns(envelope)
    figures, problems = kick_figures(time, xi, kick_end=KICK_END, stop=STOP)
    assert problems == []
    assert figures["final_mv"] == pytest.approx(final * 1e3, rel=5e-3)
    assert figures["amp_1us_mv"] == pytest.approx(later * 1e3, rel=5e-3)
    assert figures["settle_pct"] == pytest.approx((later - final) / final * 100, abs=0.5)
    assert figures["settle_us"] == pytest.approx(settle * 1e6, abs=0.01)
    assert figures["kicked_mv"] == pytest.approx(case["final_mv"] * (1 + case["kicked_pct"] / 100), rel=0.03)


def test_light_ring_never_settles():
    # loses a third of its deviation every 0.6 us, as the ss_cold record of design review finding E4
    envelope = kicked(35, 80, 1.48, 0.6)
    final, later, _ = expected(envelope)
    time, xi, _, _ = columns(envelope)
    figures, problems = kick_figures(time, xi, kick_end=KICK_END, stop=STOP)
    assert "settle_us" not in figures
    assert problems == ["XI envelope ends outside 10% of its final value"]
    assert figures["settle_pct"] == pytest.approx((later - final) / final * 100, abs=0.5)
    assert abs(figures["settle_pct"]) > 10


def test_steady_record_settles_at_once():
    time, xi, _, _ = columns(lambda time: np.full_like(time, 0.04))
    figures, problems = kick_figures(time, xi, kick_end=KICK_END, stop=STOP)
    assert problems == []
    assert figures["settle_us"] == 0
    assert figures["settle_pct"] == pytest.approx(0, abs=0.2)
    assert figures["final_change_pct"] == pytest.approx(0, abs=0.2)


# INVALID RECORDS

def test_truncated_record_fails():
    time, xi, _, _ = columns(kicked(40, 80, 0.5, 0.6), stop=2.0e-6)
    with pytest.raises(MeasureError, match="before the stop time"):
        kick_figures(time, xi, kick_end=KICK_END, stop=STOP)


def test_kick_too_late_fails():
    time, xi, _, _ = columns(kicked(40, 80, 0.5, 0.6))
    with pytest.raises(MeasureError, match="before the final window"):
        kick_figures(time, xi, kick_end=1.2e-6, stop=STOP)


def test_stopped_oscillator_fails():
    time, xi, _, _ = columns(lambda time: 0.04 * np.exp(-time / 0.2e-6))
    with pytest.raises(MeasureError, match="oscillator has stopped"):
        kick_figures(time, xi, kick_end=KICK_END, stop=STOP)


# COMMAND LINE

def test_command_line_prints_figures(tmp_path, capsys):
    path = tmp_path / "wave.txt"
    write_wave(path, columns(kicked(40, -60, 0.15, 0)))
    assert main([str(path), "--kick-end", str(KICK_END), "--stop", str(STOP)]) == 0
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed == ["kicked_mv", "amp_1us_mv", "final_mv", "settle_pct", "settle_us", "final_change_pct"]


def test_command_line_keeps_the_figures_of_a_ringing_record(tmp_path, capsys):
    # signoff drops every figure of a post script that exits non-zero, so the exit status stays 0
    path = tmp_path / "wave.txt"
    write_wave(path, columns(kicked(35, 80, 1.48, 0.6)))
    assert main([str(path), "--kick-end", str(KICK_END), "--stop", str(STOP)]) == 0
    captured = capsys.readouterr()
    assert "settle_us" not in captured.out and "settle_pct" in captured.out
    assert captured.err.strip() == f"sculpin.kick: {path}: XI envelope ends outside 10% of its final value"


def test_command_line_fails_on_a_short_file(capsys):
    assert main([str(CASES / "short.txt"), "--kick-end", str(KICK_END), "--stop", str(STOP)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "before the stop time" in captured.err
