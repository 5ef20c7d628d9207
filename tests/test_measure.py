import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sculpin.measure import MeasureError, growth_time, measure, read_wave, record_envelope, start_figures
from sculpin.pushing import pushing, pushing_ppm

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

FREQUENCY = 603e6
AMPLITUDE = 0.150
BIAS = 0.5
TAU = 0.3e-6
CURRENT = 2.0e-3
STOP = 5e-6
QUIET = 1e-3
VDD = 1.2
NAMES = ["startup_us", "freq_mhz", "amp_mv", "duty_pct", "idd_ma"]
PRINTED = ["startup_us", "growth_us", "freq_mhz", "amp_mv", "duty_pct", "idd_ma", "clock_quiet_edges"]


# SYNTHETIC RECORDS

def rising(amplitude=AMPLITUDE, tau=TAU):
    return lambda time: amplitude * (1 - np.exp(-time / tau))


def piecewise(points):
    times = np.array([point[0] for point in points]) * 1e-6
    values = np.array([point[1] for point in points]) * AMPLITUDE
    return lambda time: np.interp(time, times, values)


def time_axis(stop, step_range=(6e-12, 20e-12), seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(*step_range, int(stop / step_range[0]) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def waves(time, phase, envelope, vdd, duty=0.5, soft_clock=False):
    xi = BIAS * (1 - np.exp(-time / 50e-9)) + envelope(time) * np.sin(phase)
    if soft_clock:
        clk = 0.5 * vdd * (1 + 0.9 * np.sin(phase))
    else:
        clk = 0.5 * vdd * (1 + np.tanh((np.sin(phase) - np.cos(np.pi * duty)) / 0.05))
    idd = -(CURRENT + 0.4e-3 * np.sin(phase + 0.3))
    return time, xi, clk, idd


def record(envelope=None, stop=STOP, frequency=FREQUENCY, duty=0.5, vdd=VDD, soft_clock=False, seed=1,
           step_range=(6e-12, 20e-12)):
    time = time_axis(stop, step_range, seed)
    return waves(time, 2 * np.pi * frequency * time, envelope or rising(), vdd, duty, soft_clock)


def write_wave(path, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.15e", delimiter="  ",
               header=" time  v(xi)  v(clk)  i(vdd)", comments="")


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    pairs = [re.fullmatch(r"(\w+) = (\S+)", line) for line in stdout.splitlines()]
    assert all(pairs), stdout
    return {pair.group(1): float(pair.group(2)) for pair in pairs}


# KNOWN ANSWERS

def test_sine_of_known_figures():
    figures = measure(*record(duty=0.4), stop=STOP, vdd=VDD)
    assert list(figures) == NAMES
    assert figures["freq_mhz"] == pytest.approx(603.0, abs=603.0 * 5e-6)
    assert figures["amp_mv"] == pytest.approx(150.0, rel=3e-3)
    assert figures["startup_us"] == pytest.approx(TAU * np.log(10) * 1e6, abs=0.003)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.1)
    assert figures["idd_ma"] == pytest.approx(2.0, rel=1e-3)


def test_inverted_clock_gives_complement_duty():
    time, xi, clk, idd = record(duty=0.4)
    figures = measure(time, xi, VDD - clk, idd, stop=STOP, vdd=VDD)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.1)
    assert figures["freq_mhz"] == pytest.approx(603.0, abs=603.0 * 5e-6)


def test_clock_threshold_follows_supply():
    figures = measure(*record(vdd=1.32, soft_clock=True), stop=STOP, vdd=1.32)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.2)
    shifted = measure(*record(vdd=1.32, soft_clock=True), stop=STOP, vdd=1.2)
    assert shifted["duty_pct"] == pytest.approx(50 + 100 * np.arcsin(0.06 / 0.594) / np.pi, abs=0.2)


# START-UP PICKS THE LAST RECOVERY

@pytest.mark.parametrize("points, expected_us", [
    ([(0, 0), (1.0, 0.95), (1.2, 0.80), (1.6, 1.0), (5, 1.0)], 1.4),
    ([(0, 0), (1.0, 0.95), (1.2, 0.92), (1.6, 1.0), (5, 1.0)], 0.9 / 0.95),
    ([(0, 0), (1.0, 0.95), (1.2, 0.80), (1.6, 1.0), (2.0, 1.0), (2.2, 0.92), (2.6, 1.0), (5, 1.0)], 1.4),
    ([(0, 0), (1.0, 0.95), (1.2, 0.92), (1.6, 1.0), (2.0, 1.0), (2.2, 0.80), (2.6, 1.0), (5, 1.0)], 2.4),
], ids=["dip_below", "dip_above", "deep_then_shallow", "shallow_then_deep"])
def test_startup_is_last_crossing(points, expected_us):
    figures = measure(*record(piecewise(points)), stop=STOP, vdd=VDD)
    assert figures["startup_us"] == pytest.approx(expected_us, abs=0.005)


# SEED, DECAY AND GROWTH
# The ramp leaves a 19 mV seed at 0.1 us, which decays until TURN and then grows to AMPLITUDE.

SEED, RAMP, TURN = 0.019, 0.1e-6, 1.25e-6


def seeded(decay=0.15e-6, growth=0.1e-6, turn=TURN, final=AMPLITUDE):
    low = SEED * np.exp(-(turn - RAMP) / decay)

    def envelope(time):
        rise = low * np.exp(np.clip(time - turn, 0, None) / growth)
        return np.where(time < RAMP, SEED * time / RAMP,
                        np.where(time < turn, SEED * np.exp(-(time - RAMP) / decay), rise / (1 + rise / final)))
    return envelope


def crossing_time(envelope, level, start, stop):
    """Time at which an envelope that is monotonic on [start, stop] passes level."""
    times = np.linspace(start, stop, 200_001)
    values = envelope(times)
    index = np.flatnonzero(np.diff(np.sign(values - level)))[0]
    return times[index]


def clock_from_edges(time, edges, vdd=VDD, transition=20e-12):
    """CLK that starts low and toggles at the given instants, each crossing VDD/2 exactly there."""
    breaks = np.column_stack((edges - 0.5 * transition, edges + 0.5 * transition)).ravel()
    levels = vdd * (np.arange(edges.size + 1) % 2)
    return np.interp(time, breaks, np.column_stack((levels[:-1], levels[1:])).ravel())


def locked_clock(time, vdd=VDD):
    return 0.5 * vdd * (1 + np.tanh(np.sin(2 * np.pi * FREQUENCY * time) / 0.05))


def free_running(start, stop, frequency):
    return start + 0.5 / frequency * np.arange(int((stop - start) * 2 * frequency))


def test_clock_edges_while_xi_rests_are_counted():
    envelope = seeded()
    quiet_from = crossing_time(envelope, QUIET, RAMP, TURN)
    quiet_to = crossing_time(envelope, QUIET, TURN, STOP)
    edges = free_running(0.3e-6, 2.0e-6, 94e6)
    distance = np.min(np.abs(edges[:, None] - np.array([quiet_from, quiet_to])))
    assert distance > 2e-9  # the case itself: no edge sits on a 1 mV crossing
    expected = np.count_nonzero((edges > quiet_from) & (edges < quiet_to))
    assert 150 < expected < edges.size - 20

    time = time_axis(STOP)
    _, xi, _, idd = waves(time, 2 * np.pi * FREQUENCY * time, envelope, VDD)
    clk = np.where(time < 2.2e-6, clock_from_edges(time, edges), locked_clock(time))
    figures, problems = start_figures(time, xi, clk, idd, stop=STOP, vdd=VDD)
    assert problems == []
    assert list(figures) == PRINTED
    assert figures["clock_quiet_edges"] == expected


@pytest.mark.parametrize("rest", [0.0, VDD, None], ids=["held_low", "held_high", "follows_xi"])
def test_quiet_clock_reads_zero(rest):
    envelope = seeded()
    time = time_axis(STOP)
    _, xi, _, idd = waves(time, 2 * np.pi * FREQUENCY * time, envelope, VDD)
    if rest is None:
        clk = np.where(envelope(time) > 1.5 * QUIET, locked_clock(time), 0.0)
    else:
        clk = np.where(time < 2.2e-6, rest, locked_clock(time))
    figures, problems = start_figures(time, xi, clk, idd, stop=STOP, vdd=VDD)
    assert problems == []
    assert figures["clock_quiet_edges"] == 0


def test_edges_after_xi_grows_are_not_counted():
    envelope = seeded()
    quiet_to = crossing_time(envelope, QUIET, TURN, STOP)
    edges = free_running(quiet_to - 0.1e-6 + 2.5e-9, quiet_to + 0.2e-6, 50e6)
    expected = np.count_nonzero(edges < quiet_to)
    assert expected == 10

    time = time_axis(STOP)
    _, xi, _, idd = waves(time, 2 * np.pi * FREQUENCY * time, envelope, VDD)
    clk = np.where(time < 2.2e-6, clock_from_edges(time, edges), locked_clock(time))
    figures, _ = start_figures(time, xi, clk, idd, stop=STOP, vdd=VDD)
    assert figures["clock_quiet_edges"] == expected


@pytest.mark.parametrize("decay, growth", [(0.15e-6, 0.1e-6), (0.3e-6, 0.15e-6), (0.1e-6, 0.25e-6)])
def test_growth_starts_at_the_turn(decay, growth):
    time = time_axis(STOP)
    columns = waves(time, 2 * np.pi * FREQUENCY * time, seeded(decay, growth), VDD)
    turn = growth_time(*record_envelope(time, columns[1]))
    assert turn == pytest.approx(TURN, abs=4e-9)


@pytest.mark.parametrize("turn", [0.8e-6, 1.6e-6])
def test_growth_follows_the_turn(turn):
    time = time_axis(STOP)
    columns = waves(time, 2 * np.pi * FREQUENCY * time, seeded(turn=turn), VDD)
    figures, problems = start_figures(*columns, stop=STOP, vdd=VDD)
    assert problems == []
    assert figures["growth_us"] == pytest.approx(turn * 1e6, abs=0.003)


def test_growth_from_the_start_reads_near_zero():
    figures, problems = start_figures(*record(), stop=STOP, vdd=VDD)
    assert problems == []
    assert 0 <= figures["growth_us"] < 0.01


def test_growth_after_a_shallow_dip():
    points = [(0, 0), (0.1, 0.12), (0.3, 0.075), (0.5, 0.10), (0.7, 0.06), (2.0, 1.0), (5, 1.0)]
    time = time_axis(STOP)
    columns = waves(time, 2 * np.pi * FREQUENCY * time, piecewise(points), VDD)
    assert growth_time(*record_envelope(time, columns[1])) == pytest.approx(0.7e-6, abs=3e-9)


def test_growth_ignores_a_flat_floor():
    def envelope(time):
        rise = 2e-6 * np.exp(np.clip(time - 1.0e-6, 0, None) / 0.25e-6)
        return rise / (1 + rise / AMPLITUDE)
    time = time_axis(STOP)
    columns = waves(time, 2 * np.pi * FREQUENCY * time, envelope, VDD)
    assert growth_time(*record_envelope(time, columns[1])) == pytest.approx(1.0e-6, abs=3e-9)


@pytest.mark.parametrize("envelope", [
    lambda time: 0 * time,
    lambda time: SEED * np.exp(-time / 0.15e-6),
    seeded(turn=4.0e-6, final=0.010),
    piecewise([(0, 0), (0.1, 0.2), (1.0, 0.05), (2.0, 0.3), (5, 0.3)]),
], ids=["at_rest", "decays", "still_growing", "grows_six_times"])
def test_growth_fails_without_growth(envelope):
    time = time_axis(STOP)
    columns = waves(time, 2 * np.pi * FREQUENCY * time, envelope, VDD)
    with pytest.raises(MeasureError, match="never grows|never turns"):
        growth_time(*record_envelope(time, columns[1]))


# INVALID RECORDS

@pytest.mark.parametrize("end", [4.0e-6, 4.9e-6])
def test_truncated_record_fails(end):
    with pytest.raises(MeasureError, match="stop time"):
        measure(*record(stop=end), stop=STOP, vdd=VDD)


def test_record_within_stop_tolerance_passes():
    figures = measure(*record(stop=STOP - 2e-12), stop=STOP, vdd=VDD)
    assert figures["amp_mv"] == pytest.approx(150.0, rel=3e-3)


@pytest.mark.parametrize("envelope", [
    rising(tau=2e-6),
    lambda time: rising(tau=0.1e-6)(time) * (1 - 0.06e6 * time),
], ids=["growing", "shrinking"])
def test_unsettled_record_fails(envelope):
    with pytest.raises(MeasureError, match="not settled"):
        measure(*record(envelope), stop=STOP, vdd=VDD)


@pytest.mark.parametrize("slope, settled", [(0.03e6, True), (0.05e6, False)])
def test_settling_limit_is_two_percent(slope, settled):
    def envelope(time):
        return rising(tau=0.1e-6)(time) * (1 + slope * (time - STOP))
    columns = record(envelope)
    if settled:
        assert measure(*columns, stop=STOP, vdd=VDD)["amp_mv"] > 140
    else:
        with pytest.raises(MeasureError, match="not settled"):
            measure(*columns, stop=STOP, vdd=VDD)


@pytest.mark.parametrize("amplitude, started", [(0.010, False), (0.015, False), (0.025, True)])
def test_amplitude_limit_is_20_mv(amplitude, started):
    columns = record(rising(amplitude))
    if started:
        assert measure(*columns, stop=STOP, vdd=VDD)["amp_mv"] == pytest.approx(25.0, rel=3e-3)
    else:
        with pytest.raises(MeasureError, match="below 20 mV"):
            measure(*columns, stop=STOP, vdd=VDD)


def test_wandering_bias_leaves_amplitude():
    time, xi, clk, idd = record()
    wandering = xi + 0.1 * np.sin(2 * np.pi * 10e6 * time)
    figures = measure(time, wandering, clk, idd, stop=STOP, vdd=VDD)
    assert figures["amp_mv"] == pytest.approx(150.0, rel=3e-3)


def test_bias_drift_is_not_amplitude():
    time, xi, clk, idd = record(rising(0.015))
    drifting = xi + 0.06e6 * time  # 30 mV over the final window
    with pytest.raises(MeasureError, match="amplitude of 15(\\.\\d+)? mV is below 20 mV"):
        measure(time, drifting, clk, idd, stop=STOP, vdd=VDD)


def test_stuck_clock_fails():
    time, xi, clk, idd = record()
    stuck = VDD * (0.9 + 0.05 * np.sin(2 * np.pi * FREQUENCY * time))
    with pytest.raises(MeasureError, match="CLK does not toggle"):
        measure(time, xi, stuck, idd, stop=STOP, vdd=VDD)


# FILES

def test_reads_wrdata_layout():
    time, xi, clk, idd = read_wave(CASES / "short.txt")
    assert time.tolist() == [0.0, 1e-12, 16e-12, 36e-12]
    assert xi[-1] == 0.045 and clk[-1] == 0.0432 and idd[-1] == -9e-4


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line 4 is not a row of numbers"),
    ("wrong_columns.txt", "line 4 has 3 columns"),
    ("nan.txt", "line 4: v\\(xi\\) is nan"),
    ("backwards.txt", "line 4: time"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wave(CASES / name)


def test_empty_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    header_only = tmp_path / "header.txt"
    header_only.write_text(" time  v(xi)  v(clk)  i(vdd)\n")
    for path, message in [(empty, "no data rows"), (header_only, "no data rows"),
                          (tmp_path / "missing.txt", "cannot read")]:
        with pytest.raises(MeasureError, match=message):
            read_wave(path)


# COMMAND LINE

def test_command_line_prints_figures(tmp_path):
    stop = 1.5e-6
    path = tmp_path / "start.txt"
    write_wave(path, record(rising(tau=0.1e-6), stop=stop, vdd=1.32, soft_clock=True))
    result = run("sculpin.measure", path, "--stop", stop, "--vdd", 1.32)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = figures_of(result.stdout)
    assert list(figures) == PRINTED
    assert figures["startup_us"] == pytest.approx(0.1 * np.log(10), abs=0.003)
    assert 0 <= figures["growth_us"] < 0.01
    assert figures["clock_quiet_edges"] == 0
    assert figures["freq_mhz"] == pytest.approx(603.0, abs=603.0 * 5e-6)
    assert figures["amp_mv"] == pytest.approx(150.0, rel=3e-3)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert figures["idd_ma"] == pytest.approx(2.0, rel=1e-3)


def test_command_line_fails_without_figures(tmp_path):
    path = tmp_path / "start.txt"
    write_wave(path, record(rising(tau=0.1e-6), stop=1.2e-6))
    result = run("sculpin.measure", path, "--stop", 1.5e-6, "--vdd", VDD)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "before the stop time" in result.stderr


@pytest.mark.parametrize("envelope, printed, messages", [
    (rising(0.010, tau=0.1e-6), ["growth_us", "clock_quiet_edges"], ["below 20 mV"]),
    (lambda time: 0 * time, ["clock_quiet_edges"], ["below 20 mV", "never grows"]),
    (rising(tau=2e-6), ["growth_us", "clock_quiet_edges"], ["not settled"]),
], ids=["dead", "at_rest", "growing"])
def test_command_line_keeps_the_clock_count_of_a_failed_start(tmp_path, envelope, printed, messages):
    # signoff drops every figure of a post script that exits non-zero, so the exit status stays 0
    path = tmp_path / "start.txt"
    time = time_axis(1.5e-6)
    edges = free_running(0.2e-6, 0.4e-6, 94e6)
    _, xi, _, idd = waves(time, 2 * np.pi * FREQUENCY * time, envelope, VDD)
    write_wave(path, (time, xi, clock_from_edges(time, edges), idd))
    result = run("sculpin.measure", path, "--stop", 1.5e-6, "--vdd", VDD)
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert list(figures) == printed
    assert figures["clock_quiet_edges"] == (edges.size if envelope(0.2e-6) < QUIET else 0)
    lines = result.stderr.strip().splitlines()
    assert len(lines) == len(messages)
    for line, message in zip(lines, messages):
        assert line.startswith(f"sculpin.measure: {path}: ") and message in line


@pytest.mark.parametrize("path", [CASES / "garbled.txt", CASES / "wrong_columns.txt", "missing.txt"])
def test_command_line_rejects_bad_file(path):
    result = run("sculpin.measure", path, "--stop", STOP, "--vdd", VDD)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


# PUSHING

PUSHING_PPM = 0.12 / 603.06 * 1e6
STEP, SETTLE, PUSH_STOP = 1.5e-6, 0.5e-6, 2.5e-6


def stepped(low=603.0e6, high=603.12e6, drift=0.0, amplitude=AMPLITUDE, seed=4):
    """Start-up at 1.08 V, a 50 ns step to 1.32 V at STEP; drift in Hz/s after the step."""
    time = time_axis(PUSH_STOP, seed=seed)
    after = np.clip((time - STEP) / 50e-9, 0, 1)
    frequency = low + (high - low) * after + drift * np.maximum(time - STEP, 0)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    return waves(time, phase, rising(amplitude, tau=0.1e-6), 1.08 + 0.24 * after)


@pytest.mark.parametrize("low, high", [(603.0e6, 603.12e6), (603.12e6, 603.0e6)])
def test_pushing_of_known_frequencies(low, high):
    found_low, found_high, ppm = pushing(*stepped(low, high), step=STEP, settle=SETTLE, stop=PUSH_STOP,
                                         vdd_low=1.08, vdd_high=1.32)
    assert found_low == pytest.approx(low, rel=2e-6)
    assert found_high == pytest.approx(high, rel=2e-6)
    assert ppm == pytest.approx(PUSHING_PPM, abs=4.0)
    assert pushing_ppm(low, high) == pytest.approx(PUSHING_PPM, rel=1e-9)


def test_pushing_fails_while_frequency_moves():
    # 100 ppm/us at 603 MHz: the last two 0.2 us windows differ by 20 ppm
    with pytest.raises(MeasureError, match="frequency has not settled"):
        pushing(*stepped(drift=603e6 * 100e-6 / 1e-6), step=STEP, settle=SETTLE, stop=PUSH_STOP,
                vdd_low=1.08, vdd_high=1.32)


def test_pushing_fails_when_the_step_comes_before_settling():
    with pytest.raises(MeasureError, match="not settled"):
        pushing(*stepped(), step=0.6e-6, settle=SETTLE, stop=PUSH_STOP, vdd_low=1.08, vdd_high=1.32)


def test_pushing_command_line(tmp_path):
    good, dead = tmp_path / "good.txt", tmp_path / "dead.txt"
    write_wave(good, stepped())
    write_wave(dead, stepped(amplitude=0.010))
    arguments = ["--step", STEP, "--settle", SETTLE, "--stop", PUSH_STOP, "--vdd-low", 1.08, "--vdd-high", 1.32]

    result = run("sculpin.pushing", good, *arguments)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["freq_low_mhz", "freq_high_mhz", "ppm"]
    assert figures["ppm"] == pytest.approx(PUSHING_PPM, abs=4.0)

    result = run("sculpin.pushing", dead, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "below 20 mV" in result.stderr

    result = run("sculpin.pushing", good, *arguments[:-2], "--vdd-high", 1.32, "--stop", 3e-6)
    assert result.returncode != 0
    assert "before the stop time" in result.stderr
