import numpy as np
import pytest

from sculpin.measure import MeasureError
from sculpin.range_switch import switch_figures
from test_measure import CASES, FREQUENCY, VDD, figures_of, run, time_axis, waves, write_wave

ECONOMY, BACK, STOP = 1.0e-6, 2.0e-6, 3.0e-6
FULL, LOW = 0.150, 0.100


# SYNTHETIC RECORDS
# Full range from the start, a change to economy at ECONOMY and back at BACK.

def switched(economy, back):
    def envelope(time):
        return np.where(time < ECONOMY, FULL * (1 - np.exp(-time / 0.1e-6)),
                        np.where(time < BACK, economy(time - ECONOMY), back(time - BACK)))
    return envelope


def relax(start, end, tau):
    return lambda time: end + (start - end) * np.exp(-time / tau)


def regrow(start, end, tau):
    def envelope(time):
        rise = start * np.exp(time / tau)
        return rise / (1 + rise / end - start / end)
    return envelope


def record(envelope, stop=STOP, seed=2):
    time = time_axis(stop, seed=seed)
    return waves(time, 2 * np.pi * FREQUENCY * time, envelope, VDD)


# KNOWN ANSWERS

@pytest.mark.parametrize("economy_tau, back_tau", [(0.1e-6, 0.05e-6), (0.05e-6, 0.1e-6)])
def test_amplitudes_and_settling(economy_tau, back_tau):
    envelope = switched(relax(FULL, LOW, economy_tau), relax(LOW, FULL, back_tau))
    time, xi, _, _ = record(envelope)
    figures, problems = switch_figures(time, xi, ECONOMY, BACK, STOP)
    assert problems == []
    assert list(figures) == ["amp_full_mv", "amp_econ_mv", "amp_back_mv", "settle_econ_us", "settle_back_us",
                             "drift_full_pct", "drift_econ_pct", "drift_back_pct",
                             "ripple_full_pct", "ripple_econ_pct", "ripple_back_pct"]
    assert figures["amp_full_mv"] == pytest.approx(150.0, rel=3e-3)
    assert figures["amp_econ_mv"] == pytest.approx(100.0, rel=3e-3)
    assert figures["amp_back_mv"] == pytest.approx(150.0, rel=3e-3)
    # within 2%: 50 mV decays to 2 mV going down, and to 3 mV coming back
    assert figures["settle_econ_us"] == pytest.approx(economy_tau * np.log(25) * 1e6, abs=0.004)
    assert figures["settle_back_us"] == pytest.approx(back_tau * np.log(50 / 3) * 1e6, abs=0.004)
    for name in ("drift_full_pct", "drift_econ_pct", "drift_back_pct", "ripple_full_pct", "ripple_econ_pct",
                 "ripple_back_pct"):
        assert abs(figures[name]) < 0.5


def test_economy_that_ripples_is_reported():
    # a 10 MHz beat of 10% on the economy amplitude, as a spurious mode beside the resonator gives
    def economy(time):
        return LOW * (1 + 0.1 * np.sin(2 * np.pi * 10e6 * time) * (1 - np.exp(-time / 0.1e-6)))
    time, xi, _, _ = record(switched(economy, relax(LOW, FULL, 0.05e-6)))
    figures, problems = switch_figures(time, xi, ECONOMY, BACK, STOP)
    assert figures["amp_econ_mv"] == pytest.approx(100.0, rel=0.01)
    assert figures["ripple_econ_pct"] == pytest.approx(10.0, abs=1.5)
    assert "settle_econ_us" not in figures
    assert figures["settle_back_us"] == pytest.approx(0.05 * np.log(50 / 3), abs=0.004)
    assert len(problems) == 1 and problems[0].startswith("economy: the XI envelope ripples by")


def test_economy_that_fades_is_reported():
    envelope = switched(relax(FULL, 0.0, 0.3e-6), regrow(FULL * np.exp(-1 / 0.3), FULL, 0.06e-6))
    time, xi, _, _ = record(envelope)
    figures, problems = switch_figures(time, xi, ECONOMY, BACK, STOP)
    assert "settle_econ_us" not in figures
    # mean of the last 0.2 us window, which ends 10 ns before the switch back
    window = 150 * 0.3 / 0.2 * (np.exp(-0.79 / 0.3) - np.exp(-0.99 / 0.3))
    assert figures["amp_econ_mv"] == pytest.approx(window, rel=0.01)
    assert figures["drift_econ_pct"] == pytest.approx(100 * (np.exp(-0.2 / 0.3) - 1), abs=2)
    assert figures["amp_back_mv"] == pytest.approx(150.0, rel=3e-3)
    assert "settle_back_us" in figures
    assert len(problems) == 1 and problems[0].startswith("economy: the XI envelope is still fading")


def test_economy_that_stops_is_reported():
    envelope = switched(relax(FULL, 0.0, 0.08e-6), regrow(FULL * np.exp(-1 / 0.08), FULL, 0.05e-6))
    time, xi, _, _ = record(envelope)
    figures, problems = switch_figures(time, xi, ECONOMY, BACK, STOP)
    assert "settle_econ_us" not in figures
    assert figures["amp_econ_mv"] < 1
    assert len(problems) == 2
    assert problems[0].startswith("economy: the oscillation stops")
    assert problems[1].startswith("full range after the switch back: the XI envelope is still growing")


def test_switch_before_settling_is_reported():
    envelope = switched(relax(FULL, LOW, 0.1e-6), relax(LOW, FULL, 0.1e-6))
    time, xi, _, _ = record(envelope)
    figures, problems = switch_figures(time, xi, 0.45e-6, BACK, STOP)
    assert figures["drift_full_pct"] > 2
    assert any(problem.startswith("full range before the switch to economy: the XI envelope is still growing")
               for problem in problems)


# INVALID RECORDS

def test_cut_record_fails():
    time, xi, _, _ = record(switched(relax(FULL, LOW, 0.1e-6), relax(LOW, FULL, 0.1e-6)), stop=2.8e-6)
    with pytest.raises(MeasureError, match="before the stop time"):
        switch_figures(time, xi, ECONOMY, BACK, STOP)


@pytest.mark.parametrize("economy, back", [(2.0e-6, 1.0e-6), (1.0e-6, 1.2e-6)])
def test_bad_switch_times_fail(economy, back):
    time, xi, _, _ = record(switched(relax(FULL, LOW, 0.1e-6), relax(LOW, FULL, 0.1e-6)))
    with pytest.raises(MeasureError):
        switch_figures(time, xi, economy, back, STOP)


# COMMAND LINE

def test_command_line(tmp_path):
    good, fading, cut = tmp_path / "good.txt", tmp_path / "fading.txt", tmp_path / "cut.txt"
    write_wave(good, record(switched(relax(FULL, LOW, 0.1e-6), relax(LOW, FULL, 0.05e-6))))
    write_wave(fading, record(switched(relax(FULL, 0.0, 0.3e-6), regrow(FULL * np.exp(-1 / 0.3), FULL, 0.06e-6))))
    write_wave(cut, record(switched(relax(FULL, LOW, 0.1e-6), relax(LOW, FULL, 0.05e-6)), stop=2.5e-6))
    times = ["--economy", ECONOMY, "--back", BACK, "--stop", STOP]

    result = run("sculpin.range_switch", good, *times)
    assert result.returncode == 0 and result.stderr == ""
    figures = figures_of(result.stdout)
    assert figures["settle_econ_us"] == pytest.approx(0.1 * np.log(25), abs=0.004)

    result = run("sculpin.range_switch", fading, *times)
    assert result.returncode == 0
    assert "settle_econ_us" not in figures_of(result.stdout)
    assert "economy: the XI envelope is still fading" in result.stderr

    for path in (cut, CASES / "garbled.txt", tmp_path / "missing.txt"):
        result = run("sculpin.range_switch", path, *times)
        assert result.returncode != 0
        assert result.stdout == ""
        assert len(result.stderr.strip().splitlines()) == 1
