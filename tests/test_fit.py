"""The model testbench's record handling: the step's frequency warp, when a record counts as
settled, and the pipe-mode run that halts at each stop."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

STEP = 100e-12
RINGS = 596e6  # Hz, near where a 100 ps record rings


def write_record(path, stop, amplitude):
    """XI about 0.55 V with the envelope amplitude(t), sampled at the record step."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    xi = 0.55 + amplitude(time) * np.sin(2 * np.pi * RINGS * time)
    np.savetxt(path, np.column_stack([time, xi]), fmt="%.12g")
    return path


def test_warp_round_trip():
    assert fit.warped(602.5e6, 100e-12) == pytest.approx(595.6e6, rel=1e-3)
    assert fit.unwarped(fit.warped(602.5e6, 100e-12), 100e-12) == pytest.approx(602.5e6, rel=1e-12)
    assert fit.warped(602.5e6, 1e-15) == pytest.approx(602.5e6, rel=1e-6)


def test_flat_record_ends_at_the_first_stop(tmp_path):
    path = write_record(tmp_path / "flat.txt", 0.9e-6, lambda t: np.full_like(t, 0.030))
    amplitude, _, frequency = fit.steady_amplitude(path, 0.9e-6, 0.15e-6, final=False)
    assert amplitude == pytest.approx(0.030, rel=0.01)
    assert frequency == pytest.approx(RINGS, rel=1e-3)


def test_ringing_record_goes_on_and_is_read_at_the_last_stop(tmp_path):
    # 10% amplitude ringing with the window as its period: flat means, but not flat inside one
    ringing = lambda t: 0.030 * (1 + 0.1 * np.sin(2 * np.pi * t / fit.WINDOW))  # noqa: E731
    path = write_record(tmp_path / "ringing.txt", 3.0e-6, ringing)
    assert fit.steady_amplitude(path, 3.0e-6, 0.15e-6, final=False) is None
    amplitude, _, _ = fit.steady_amplitude(path, 3.0e-6, 0.15e-6, final=True)
    assert amplitude == pytest.approx(0.030, rel=0.01)


def test_growing_record_fails_at_the_last_stop(tmp_path):
    path = write_record(tmp_path / "growing.txt", 3.0e-6, lambda t: 0.020 * (1 + 0.2 * t / 1e-6))
    assert fit.steady_amplitude(path, 3.0e-6, 0.15e-6, final=False) is None
    with pytest.raises(fit.FitError, match="has not settled"):
        fit.steady_amplitude(path, 3.0e-6, 0.15e-6, final=True)


def test_short_record_is_refused(tmp_path):
    path = write_record(tmp_path / "short.txt", 1.2e-6, lambda t: np.full_like(t, 0.030))
    with pytest.raises(fit.FitError, match="ends at"):
        fit.steady_amplitude(path, 1.5e-6, 0.15e-6, final=False)


def test_pipe_run_halts_at_each_stop_until_settled(tmp_path):
    deck = """halting test
VXI xi 0 sin(0.55 0.03 100meg)
RXI xi 0 1k
.end
"""
    ends = []

    def settled(stop, final):
        ends.append((stop, np.loadtxt(tmp_path / "halting.txt")[-1, 0], final))
        return "done" if len(ends) == 2 else None

    result = fit.ngspice_halting(tmp_path, "halting", deck, 1e-9, (50e-9, 80e-9, 100e-9), settled)
    assert result == "done"
    assert [(stop, final) for stop, _, final in ends] == [(50e-9, False), (80e-9, False)]
    for stop, end, _ in ends:
        assert end == pytest.approx(stop, rel=1e-6)
    assert "@@halted" in (tmp_path / "halting.log").read_text()


def test_pipe_run_reports_a_failed_deck(tmp_path):
    deck = """broken test
VXI xi 0 sin(0.55 0.03 100meg)
RXI xi 0 1k
XNONE xi 0 no_such_subcircuit
.end
"""
    with pytest.raises(fit.FitError, match="ngspice"):
        fit.ngspice_halting(tmp_path, "broken", deck, 1e-9, (50e-9, 100e-9), lambda stop, final: "done")


# NEUTRALIZER AND XO SWING LIMIT

def test_neutralizer_response_is_linear_at_small_swing():
    ratio = fit.neutralizer_response(np.array([1e-4]), 1.05, 3e9, 12e-15, 3e-4, 0.0, 100.0)
    assert abs(ratio[0]) == pytest.approx(1.0, abs=2e-3)
    assert np.degrees(np.angle(ratio[0])) == pytest.approx(0.0, abs=0.3)


def test_neutralizer_fit_recovers_its_parameters():
    swings = np.array([0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5])
    share = fit.neutralizer_response(swings, 1.05, 3e9, 12e-15, 3.5e-4, 20.0, 0.08)
    isatn, bn, vq, worst = fit.fit_neutralizer_large(swings, share, 1.05, 3e9, 12e-15, 0.5)
    assert worst < 1e-3
    assert isatn == pytest.approx(3.5e-4, rel=0.02)
    assert bn == pytest.approx(20.0, rel=0.05)
    assert vq == pytest.approx(0.08, rel=0.05)


def test_output_knees_are_recovered():
    deviation = np.linspace(-0.5, 0.6, 221)
    current = 0.9e-3 * deviation + fit.clip(deviation, 0.45, 0.35, 12e-3, 8e-3, 0.04)
    knees, worst = fit.fit_output(deviation, current)
    assert worst < 2e-6
    assert knees["dhi"] == pytest.approx(0.45, abs=0.02)
    assert knees["dlo"] == pytest.approx(0.35, abs=0.02)
