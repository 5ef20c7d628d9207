import numpy as np
import pytest

from sculpin.measure import MeasureError
from sculpin.no_resonator import no_resonator_figures
from test_measure import VDD, figures_of, run, write_wave

STOP = 3e-6
STEP = 100e-12
BIAS = 0.55


def record(xi_of, clock_frequency=None, stop=STOP):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    xi = xi_of(time)
    if clock_frequency is None:
        clk = np.zeros_like(time)
    else:
        clk = 0.5 * VDD * (1 + np.tanh(np.sin(2 * np.pi * clock_frequency * time) / 0.05))
    idd = np.full_like(time, -2.4e-3)
    return time, xi, clk, idd


# KNOWN ANSWERS

def test_inner_loop_oscillation():
    figures, problems = no_resonator_figures(
        *record(lambda t: BIAS + 0.012 * np.sin(2 * np.pi * 86e6 * t), clock_frequency=172e6), STOP, VDD)
    assert problems == []
    assert figures["oscillates"] == 1
    assert figures["xi_amp_mv"] == pytest.approx(12.0, rel=1e-3)
    assert figures["xi_freq_mhz"] == pytest.approx(86.0, rel=1e-3)
    assert figures["clk_edges"] == pytest.approx(172, abs=1)
    assert figures["clk_freq_mhz"] == pytest.approx(172.0, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(2.4, rel=1e-6)


def test_relaxation_pulses_are_an_oscillation():
    # short pulses every 145 ns, as the economy range gave at ss_cold
    def xi(t):
        phase = np.mod(t, 145e-9)
        return BIAS - 0.023 + 0.046 * (phase < 19e-9)
    figures, problems = no_resonator_figures(*record(xi), STOP, VDD)
    assert problems == []
    assert figures["oscillates"] == 1
    assert figures["xi_freq_mhz"] == pytest.approx(1e3 / 145, rel=0.02)


def test_settling_bias_and_decayed_kick_are_quiet():
    def xi(t):
        drift = 0.03 * np.exp(-t / 1e-6)
        kick = 0.02 * np.exp(-np.clip(t - 2e-6, 0, None) / 20e-9) * np.sin(2 * np.pi * 150e6 * t) * (t >= 2e-6)
        return BIAS - drift + kick
    figures, problems = no_resonator_figures(*record(xi), STOP, VDD)
    assert problems == []
    assert figures["oscillates"] == 0
    assert figures["xi_amp_mv"] < 1.0
    assert "xi_freq_mhz" not in figures
    assert figures["clk_edges"] == 0
    assert "clk_freq_mhz" not in figures


def test_slow_swing_is_not_an_oscillation():
    figures, problems = no_resonator_figures(*record(lambda t: BIAS + 0.01 * np.sin(2 * np.pi * 2e6 * t)), STOP, VDD)
    assert figures["oscillates"] == 0
    assert "xi_freq_mhz" not in figures
    assert problems and "fewer than 2 cycles" in problems[0]


def test_short_record_is_refused():
    with pytest.raises(MeasureError, match="before the stop time"):
        no_resonator_figures(*record(lambda t: BIAS + 0 * t, stop=2e-6), STOP, VDD)


# COMMAND LINE

def test_command_line(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, record(lambda t: BIAS + 0.05 * np.sin(2 * np.pi * 120e6 * t), clock_frequency=120e6))
    result = run("sculpin.no_resonator", path, "--stop", STOP, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["oscillates", "xi_amp_mv", "xi_freq_mhz", "clk_edges", "clk_freq_mhz", "idd_ma"]
    assert figures["xi_freq_mhz"] == pytest.approx(120.0, rel=1e-3)


def test_command_line_cut_record(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, record(lambda t: BIAS + 0 * t, stop=1e-6))
    result = run("sculpin.no_resonator", path, "--stop", STOP, "--vdd", VDD)
    assert result.returncode == 1
    assert result.stdout == ""
