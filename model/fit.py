import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sculpin.measure import MeasureError, check_samples, dominant_period, envelope, resample  # noqa: E402

ROOT = Path.cwd()
SOURCE = ROOT / "model" / "sculpin_amp.va"
KICK = ROOT / "benches" / "kick.inc"

RANGES = {"full": {"rx": 8.95e3, "high": True}, "econ": {"rx": 3.0e3, "high": False}}
PARAMETERS = ("g0", "isat", "f1", "f2", "c1", "g1", "c2", "g2", "vxi", "vxo", "a", "isatn", "fn", "cn",
              "dhi", "dlo", "ghi", "glo", "wclip", "bn", "vq")

IREF = 50e-6
GNODE = 1e-3  # S, the model's gnode, passed to it so that isatn keeps its meaning
FREQ = 602.5e6  # Hz, near the loop's resonance, for the burst and the drive
WIDE = 1.0  # F, an AC short that holds a node's DC where the preamp bench does the same

# FIT BAND
# Y21 is fitted from 200 MHz to 2 GHz, above the coupling corners and around both the resonator
# and the ring mode near 1 GHz.
FIT_LOW = 200e6
FIT_HIGH = 2e9

# DRIVE STAIRCASE
DRIVE_LEVELS = (0.010, 0.020, 0.030, 0.040, 0.055, 0.075, 0.100)  # V at XI, zero to peak
# The stage biases follow a step of the drive. With the first build's long pseudo-resistors a
# step read 70 ns in was 8 % off its value at 1 us, and steps lasted 0.3 us. The shorter
# pseudo-resistors of the neutralizer build settle faster, and 0.15 us steps moved the model's
# amplitude by 0.1 mV or less at ss_cold and tt (single runs on the netlists of commit 5464ce8).
DRIVE_STEP = 150e-9  # s
DRIVE_RAMP = 3e-9
DRIVE_CYCLES = 12  # read at the end of each step

# NEUTRALIZER STAIRCASE
# XO swings by up to 0.5 V in the full range in steady oscillation. Each step is held 30 ns, which
# read the same compression as 200 ns steps at ss_cold on the neutralizer of commit 6caf0a6; the
# present neutralizer, coupled below 1 MHz, was not compared with longer steps.
NEUTRALIZER_LEVELS = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.50)  # V at XO, zero to peak
NEUTRALIZER_STEP = 30e-9  # s

# STAGE 3 SWEEP
SWEEP_SPAN = 0.5  # V either side of the G3 bias

# TRANSIENTS
# Both compared records load XI with the squarer's transistors and CLK with 20 fF, as in the macro.
# The squarer damps the amplitude ringing of the full range at ss_cold, which an unloaded amplifier
# keeps up for microseconds. A linear load of the squarer's input admittance does not do the same:
# at ss_cold the full range then rang with a 0.4 us period and read 31.1 mV against 30.7 mV (single
# scratch runs of 3 us), so only the calibration records, whose model has no slow bias, take it.
SQUARER = "xsq xi clk sq_rail vdd 0 sculpin_squarer\nCCLK clk 0 20f"

# TIME STEPS
# Trapezoidal integration at a step h rings a resonance f at atan(pi f h) / (pi h) and gives the
# circuit's response at f there (the bilinear map), so a coarse step moves the frequency and hardly
# the amplitude. Single runs at ss_cold at 25, 50 and 100 ps (3 us transistor and 2 us model
# records): transistors, full range, 30.736, 30.733 and 30.744 mV; economy 28.80, 28.77 and
# 28.86 mV; model, full range, 33.52, 33.46 and 33.30 mV. The records and the drive staircase therefore run at 100 ps, which takes about 0.4 of
# the CPU time of 25 ps, and their burst and drive run at the warped frequency, so that the circuit
# sees FREQ. Records that read a frequency (the sweeps) keep 25 ps.
STEP = 25e-12
AMPLITUDE_STEP = 100e-12

# RECORD LENGTH
# A record ends at the first of STOPS where it has settled: the two halves of its last WINDOW agree
# within SETTLE and its XI envelope varies by less than SPREAD over it. At the last stop the last two
# windows must agree within SETTLE, as the whole record once did. The full range at ss_cold rings in
# amplitude with a period near 0.6 us after the burst (failure notes, "Amplitude that rings at
# ss_cold"), still by about 8% peak to peak at 3 us, so it runs to the last stop, and each window
# spans about one period of that ringing.
STOPS = (0.9e-6, 1.5e-6, 2.0e-6, 2.5e-6, 3.0e-6)
WINDOW = 0.6e-6  # s, amplitude window at the end
SETTLE = 0.02
SPREAD = 0.05

KICK_CYCLES = 90  # about 0.15 us
FIRST_KICK = 0.2  # V, resized from the calibration records
# The amplitude keeps rising for about 0.1 us after the burst, and an overshoot sets off the
# ringing, so the burst is sized to end at 0.7 of the amplitude that the calibration reaches.
BURST_SHARE = 0.7

# CALIBRATION
CALIBRATIONS = 4  # most records of each range
CALIBRATION_MATCH = 0.01  # target against the record's amplitude


class FitError(Exception):
    pass


# SIMULATION

FAILURE = re.compile(r"^.*(error|timestep too small|aborted|no simulations run).*$",
                     re.IGNORECASE | re.MULTILINE)
HALT = "@@halted"


def spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    failure = FAILURE.search(result.stdout)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise FitError(f"{name}: ngspice failed ({reason}), see {log}")
    return result.stdout


def ngspice_halting(folder, name, text, step, stops, settled):
    """Run a transient of XI in pipe mode, halting at each stop before the last. After each halt
    settled(stop, final) reads the record written so far and returns its figures, or None to go on;
    at the last stop final is true and it must return or raise. Returns its figures."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, env=environment, text=True,
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    transcript = []

    def send(commands):
        process.stdin.write("\n".join(commands) + f"\nwrdata {name}.txt v(xi)\necho {HALT}\n")
        process.stdin.flush()
        for line in process.stdout:
            transcript.append(line)
            if line.strip() == HALT:
                break
        else:
            raise FitError(f"{name}: ngspice ended before the record was written, see {log}")
        failure = FAILURE.search("".join(transcript))
        if failure:
            raise FitError(f"{name}: ngspice failed ({failure.group(0).strip()}), see {log}")

    try:
        send([f"stop when time = {stop:.6g}" for stop in stops[:-1]]
             + ["save v(xi)", f"tran 10p {stops[-1]:.6g} 0 {step:.6g}"])
        for stop in stops:
            result = settled(stop, stop == stops[-1])
            if result is not None:
                break
            send(["resume"])
        process.stdin.write("quit\n")
        process.stdin.close()
        if process.wait(timeout=60) != 0:
            raise FitError(f"{name}: ngspice failed (exit status {process.returncode}), see {log}")
    except subprocess.TimeoutExpired:
        raise FitError(f"{name}: ngspice did not quit, see {log}") from None
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        transcript += process.stdout.readlines()
        log.write_text("".join(transcript))
    return result


def echoed(output, name):
    """Value of a line "name = number" that a deck echoed."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    if not found:
        raise FitError(f"no value of {name} in the simulation log")
    value = float(found[-1])
    if not np.isfinite(value):
        raise FitError(f"{name} is {value}")
    return value


def columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count:
        raise FitError(f"{path.name} has {data.shape[1]} columns, expected {count}")
    return data.T


def transistor_supply(vdd, level):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f""".include {header}
.include {netlist}
VSUP vdd 0 dc {vdd}
VRANGE range 0 dc {level}
"""


def transistor_preamble(vdd, level):
    return transistor_supply(vdd, level) + f"""IREF vdd iref dc {IREF}
xbias iref range vbp1 vbp2 vbp3 vdd 0 sculpin_bias
"""


# SMALL SIGNAL
# XI is driven through a large capacitor and XO is held at AC ground the same way, so both keep
# their own bias, as in the preamp bench. XN returns to XI through VXN, which reads the current
# out of XN, so the XI admittance is taken without the neutralizer's capacitor.

def small_signal(folder, name, vdd, level):
    deck = f"""{name} admittances at XI and XO
{transistor_preamble(vdd, level)}
vdrive drive 0 dc 0 ac 1
CDRIVE drive xi {WIDE}
VXO xos 0 dc 0 ac 0
CXO xos xom {WIDE}
VXM xom xo 0
VXN xn xi 0
xamp xi xo xn vbp1 vbp2 vbp3 range vdd 0 sculpin_amp
.control
set num_threads=1
op
let vxi = v(xi)
let vxo = v(xo)
let vg3 = v(xamp.g3)
echo "vxi = $&vxi"
echo "vxo = $&vxo"
echo "vg3 = $&vg3"
ac dec 100 {FIT_LOW} {FIT_HIGH}
let y21 = i(vxm)/v(xi)
let y11 = (i(vxn) - i(vdrive))/v(xi)
let ynn = -i(vxn)/v(xi)
set wr_singlescale
option numdgt=12
wrdata {name}_y21.txt y21 y11 ynn
alter vdrive ac=0
alter vxo ac=1
ac lin 1 {FREQ} {FREQ}
let y22 = i(vxm)/v(xo)
let g22 = real(y22)
let b22 = imag(y22)
let yn = i(vxn)/v(xo)
let gn = real(yn)
let bn = imag(yn)
echo "g22 = $&g22"
echo "b22 = $&b22"
echo "gn = $&gn"
echo "bn = $&bn"
.endc
.end
"""
    output = ngspice(folder, name, deck)
    freq, y21_re, y21_im, y11_re, y11_im, ynn_re, ynn_im = columns(folder / f"{name}_y21.txt", 7)
    return {
        "vxi": echoed(output, "vxi"),
        "vxo": echoed(output, "vxo"),
        "vg3": echoed(output, "vg3"),
        "freq": freq,
        "y21": y21_re + 1j * y21_im,
        "y11": y11_re + 1j * y11_im,
        "y22": echoed(output, "g22") + 1j * echoed(output, "b22"),
        "ynn": ynn_re + 1j * ynn_im,
        "yn": echoed(output, "gn") + 1j * echoed(output, "bn"),
    }


def two_poles(freq, g0, f1, f2):
    return g0 / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def fit_poles(freq, y21):
    """g0, f1 and f2 of the sink current into XO per volt at XI, fitted in relative error."""
    def residual(logs):
        error = two_poles(freq, *np.exp(logs)) / y21 - 1
        return np.concatenate([error.real, error.imag])

    start = np.log([abs(y21[0]), 0.45e9, 1.5e9])
    result = least_squares(residual, start, method="lm")
    g0, f1, f2 = np.exp(result.x)
    if not result.success:
        raise FitError(f"the two-pole fit of Y21 did not converge ({result.message})")
    return g0, min(f1, f2), max(f1, f2), float(np.max(np.abs(residual(result.x))))


# STAGE 3

def stage3_sweep(folder, name, vdd, level, vxo, vg3):
    """Sink current into XO held at its level, against the G3 deviation from its bias."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    probe = re.search(r"^\.subckt sculpin_amp .*?^\.ends sculpin_amp\b", netlist, re.MULTILINE | re.DOTALL)
    if not probe:
        raise FitError("no sculpin_amp in the netlist")

    # G3 becomes a port of a renamed copy, so the sweep can hold it.
    text = probe.group(0)
    text = re.sub(r"^(\.subckt sculpin_amp) (.*)$", r"\1_probe \2 g3", text, count=1, flags=re.MULTILINE)
    text = re.sub(r"^\.ends sculpin_amp\b", ".ends sculpin_amp_probe", text, flags=re.MULTILINE)
    (folder / f"{name}_probe.spice").write_text(text + "\n")

    low, high = max(vg3 - SWEEP_SPAN, 0.0), min(vg3 + SWEEP_SPAN, vdd)
    gate, sink = stage3_dc(folder, name, vdd, level, vxo, vg3, f"{name}_probe.spice", f"VG3 {low} {high}")
    deviation = gate - vg3
    current = sink - np.interp(0.0, deviation, sink)
    return deviation, current


def fit_stage3(deviation, current):
    """gm3 at the bias, and the current at which M3 cuts off, where the negative swing saturates."""
    near = np.abs(deviation) <= 0.02
    gm3 = np.polyfit(deviation[near], current[near], 1)[0]
    return gm3, float(-current.min())


def stage3_dc(folder, name, vdd, level, vxo, vg3, probe, sweep):
    """Sink current into XO over a DC sweep of VG3 or VXO ("SOURCE START STOP"), with G3 and XO
    held by sources at their levels otherwise."""
    deck = f"""{name} stage 3 DC sweep
{transistor_preamble(vdd, level)}
.include {probe}
CXI xi 0 1p
VXO xo 0 dc {vxo}
VG3 g3 0 dc {vg3}
xamp xi xo xi vbp1 vbp2 vbp3 range vdd 0 g3 sculpin_amp_probe
.control
set num_threads=1
dc {sweep} 5m
let sink = -i(vxo)
set wr_singlescale
option numdgt=12
wrdata {name}.txt sink
.endc
.end
"""
    ngspice(folder, name, deck)
    return columns(folder / f"{name}.txt", 2)


def output_sweep(folder, name, vdd, level, vxo, vg3, probe):
    """Sink current into XO against XO's deviation from its level, G3 held at its bias."""
    level_xo, sink = stage3_dc(folder, name, vdd, level, vxo, vg3, probe, f"VXO 0 {vdd}")
    return level_xo - vxo, sink - np.interp(0.0, level_xo - vxo, sink)


def clip(deviation, dhi, dlo, ghi, glo, width):
    """The model's XO swing limit, the two softplus knees of sculpin_amp.va."""
    return (ghi * width * np.logaddexp(0.0, (deviation - dhi) / width)
            - glo * width * np.logaddexp(0.0, (-deviation - dlo) / width))


def fit_output(deviation, current):
    """Knees of the XO swing limit, fitted to the sink current beyond the straight line that the
    sweep follows near the XO level."""
    near = np.abs(deviation) <= 0.05
    slope = np.polyfit(deviation[near], current[near], 1)[0]
    beyond = current - slope * deviation

    def residual(x):
        dhi, dlo, ghi, glo, width = np.exp(x)
        return (clip(deviation, dhi, dlo, ghi, glo, width) - beyond) * 1e3

    top, bottom = deviation.max(), -deviation.min()
    start = np.log([0.7 * top, 0.7 * bottom, 5e-3, 5e-3, 0.03])
    result = least_squares(residual, start, bounds=(np.log([0.05, 0.05, 1e-6, 1e-6, 3e-3]),
                                                    np.log([top, bottom, 1.0, 1.0, 0.2])))
    if not result.success:
        raise FitError(f"the XO swing limit did not converge ({result.message})")
    dhi, dlo, ghi, glo, width = np.exp(result.x)
    worst = float(np.max(np.abs(result.fun)) / 1e3)
    return {"dhi": dhi, "dlo": dlo, "ghi": ghi, "glo": glo, "wclip": width}, worst

# NEUTRALIZER


def fit_neutralizer(transfer, cn):
    """a, fn and the lag in degrees from the current out of XN per volt at XO at FREQ, XN and XI at
    AC ground, where the model gives -j omega a cn / (1 + j tan(lag))."""
    if cn <= 0:
        raise FitError(f"the capacitance at XN is {cn * 1e15:.3g} fF")
    path = transfer / (-2j * np.pi * FREQ)
    lag = -np.angle(path)

    # cn loads N too, so its share of the lag is taken out of the pole.
    pole = np.tan(lag) - 2 * np.pi * FREQ * cn / GNODE
    if not 0 < lag < np.pi / 2 or pole <= 0:
        raise FitError(f"the neutralizer's lag at {FREQ / 1e6:g} MHz is {np.degrees(lag):.1f} deg, "
                       "outside what its pole gives")
    return abs(path) / np.cos(lag) / cn, FREQ / pole, float(np.degrees(lag))


def neutralizer_response(swings, a, fn, cn, isatn, bn, vq, cycles=6, steps=256):
    """Fundamental of N over its small-signal value for a sine of each amplitude at XO, from the
    model's own equation for N, integrated over a few cycles at FREQ."""
    omega = 2 * np.pi * FREQ
    cq = GNODE / (2 * np.pi * fn)
    dt = 1 / (FREQ * steps)
    swings = np.asarray(swings, dtype=float)

    def slope(time, v):
        vo = swings * np.sin(omega * time)
        drive = isatn * np.tanh(a * GNODE * vo * (1 + bn * vo * vo) / isatn)
        return -(GNODE * v + drive) / (cq * (1 + v * v / (vq * vq)) + cn)

    v = np.zeros_like(swings)
    time = 0.0
    fundamental = np.zeros_like(swings, dtype=complex)
    for step in range(cycles * steps):
        k1 = slope(time, v)
        k2 = slope(time + dt / 2, v + dt / 2 * k1)
        k3 = slope(time + dt / 2, v + dt / 2 * k2)
        k4 = slope(time + dt, v + dt * k3)
        v = v + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time += dt
        if step >= (cycles - 2) * steps:
            fundamental += v * np.exp(-1j * omega * time)
    fundamental *= 2 / (2 * steps)
    small = -a * GNODE * swings / (GNODE + 1j * omega * (cq + cn)) / 1j
    return fundamental / small


def fit_neutralizer_large(swings, share, a, fn, cn, vsatn):
    """isatn, bn and vq of the neutralizer, fitted to the complex ratio of its current to the
    small-signal one over the XO staircase: the transistors' gain first rises by up to a quarter and
    then compresses, and it lags by up to some 25 degrees more at large swing."""
    # weighted by the swing, since the loop runs near the top of the staircase
    weight = swings / swings.max()

    def residual(x):
        isatn, bn, vq = np.exp(x[0]), x[1], np.exp(x[2])
        error = (neutralizer_response(swings, a, fn, cn, isatn, bn, vq) - share) * weight
        return np.concatenate([error.real, error.imag])

    start = [np.log(a * GNODE * vsatn), 0.0, np.log(1.0)]
    result = least_squares(residual, start, bounds=([np.log(1e-6), -20.0, np.log(0.02)],
                                                    [np.log(1e-1), 200.0, np.log(100.0)]))
    if not result.success:
        raise FitError(f"the neutralizer's large-signal fit did not converge ({result.message})")
    worst = float(np.max(np.abs(result.fun)))
    return float(np.exp(result.x[0])), float(result.x[1]), float(np.exp(result.x[2])), worst

def fit_neutralizer_saturation(swings, ratio):
    """XO amplitude scale of the neutralizer's tanh, fitted to its compression over the staircase."""
    def residual(logs):
        return tanh_ratio(swings / np.exp(logs[0])) - ratio

    result = least_squares(residual, [np.log(np.median(swings))], bounds=(np.log(1e-2), np.log(1e2)))
    if not result.success:
        raise FitError(f"the neutralizer's saturation did not converge ({result.message})")
    return float(np.exp(result.x[0]))


# DESCRIBING FUNCTION

def staircase(folder, name, vdd, level, title, levels, step, circuit, port, source):
    """Fundamental current through the voltage source per volt at the driven port, at the end of
    each step of a sine staircase at FREQ. The circuit couples node drive into the port."""
    points = ["0", "0"]
    for index, amplitude in enumerate(levels):
        start = index * step
        points += [f"{start + DRIVE_RAMP:.4g}", f"{amplitude:.4g}", f"{start + step:.4g}", f"{amplitude:.4g}"]
    stop = len(levels) * step
    drive = warped(FREQ, AMPLITUDE_STEP)  # the circuit sees FREQ
    deck = f"""{name} {title}
{transistor_preamble(vdd, level)}
BDRIVE drive 0 v = pwl(time, {", ".join(points)}) * sin(2 * pi * {drive:.9g} * time)
{circuit}
.control
set num_threads=1
save v({port}) i({source})
tran 10p {stop} 0 {AMPLITUDE_STEP}
set wr_singlescale
option numdgt=12
wrdata {name}.txt v({port}) i({source})
.endc
.end
"""
    ngspice(folder, name, deck)
    time, voltage, measured = columns(folder / f"{name}.txt", 3)
    check_samples(time, (voltage, measured))
    grid, voltage, measured = resample(time, voltage, measured, step=STEP / 4)

    amplitudes, admittances = [], []
    for index in range(len(levels)):
        end = (index + 1) * step
        last = (grid >= end - DRIVE_CYCLES / drive) & (grid < end)
        phasor = np.exp(-2j * np.pi * drive * grid[last])
        v = 2 * np.mean((voltage[last] - voltage[last].mean()) * phasor)
        i = 2 * np.mean((measured[last] - measured[last].mean()) * phasor)
        amplitudes.append(abs(v))
        admittances.append(i / v)
    return np.array(amplitudes), np.array(admittances)


def drive_staircase(folder, name, vdd, level):
    """Fundamental sink current into XO per volt at XI, with XI driven at each level of the staircase."""
    circuit = f"""CDRIVE drive xi {WIDE}
* XO is held at AC ground by a small capacitor, so its DC level can follow the stage 3 current.
VXM xo xom 0
CXO xom 0 20p
xamp xi xo xi vbp1 vbp2 vbp3 range vdd 0 sculpin_amp"""
    amplitudes, admittances = staircase(folder, name, vdd, level, "large-signal transadmittance",
                                        DRIVE_LEVELS, DRIVE_STEP, circuit, "xi", "vxm")
    return amplitudes, -admittances


def neutralizer_staircase(folder, name, vdd, level):
    """Fundamental current out of XN into an AC-grounded XI per volt at XO, with XO driven at each
    level of the staircase."""
    circuit = f"""CDRIVE drive xo {WIDE}
CXI xi 0 {WIDE}
VXN xn xi 0
xamp xi xo xn vbp1 vbp2 vbp3 range vdd 0 sculpin_amp"""
    return staircase(folder, name, vdd, level, "neutralizer transadmittance", NEUTRALIZER_LEVELS,
                     NEUTRALIZER_STEP, circuit, "xo", "vxn")


def tanh_ratio(x):
    """Fundamental of tanh(x sin t) over x: the describing function of the tanh, 1 at small x."""
    theta = np.linspace(0, 2 * np.pi, 2049)[:-1]
    x = np.atleast_1d(x)
    return np.array([2 * np.mean(np.tanh(value * np.sin(theta)) * np.sin(theta)) / value
                     if value > 1e-6 else 1.0 for value in x])


# RECORDS
# XN is tied to the resonator's port 1 as in the benches. The records have no probe, so that is XI.

def warped(frequency, step):
    """Frequency at which trapezoidal integration at this step rings a resonance at `frequency`."""
    return np.arctan(np.pi * frequency * step) / (np.pi * step)


def unwarped(frequency, step):
    """The circuit's frequency whose response a record at this step shows at `frequency`."""
    return np.tan(np.pi * frequency * step) / (np.pi * step)


def steady_amplitude(path, stop, burst_end, final=True):
    """Mean XI envelope over the last window, the envelope at the end of the burst and the record's
    own frequency. Before the last stop the record counts as settled if the two halves of its last
    window agree and the envelope is flat over it, else None; at the last stop the window before
    must agree with the last, else FitError."""
    time, xi = columns(path, 2)
    check_samples(time, (xi,))
    if time[-1] < stop * (1 - 1e-3):
        raise FitError(f"{path.name} ends at {time[-1] * 1e6:.4f} us")
    grid, xi = resample(time, xi, step=STEP / 2)
    final_span = grid >= grid[-1] - WINDOW
    period = dominant_period(grid[final_span], xi[final_span])
    envelope_time, envelope_value = envelope(grid, xi, period)
    last = envelope_time >= envelope_time[-1] - WINDOW
    later = np.mean(envelope_value[last])
    if final:
        before = (envelope_time >= envelope_time[-1] - 2 * WINDOW) & ~last
        change = (later - np.mean(envelope_value[before])) / later
        if abs(change) > SETTLE:
            raise FitError(f"{path.name}: XI envelope has not settled, the last two {WINDOW * 1e6:g} us "
                           f"windows differ by {change * 100:+.2f}%")
    else:
        values = envelope_value[last]
        second = envelope_time[last] >= envelope_time[-1] - WINDOW / 2
        change = (np.mean(values[second]) - np.mean(values[~second])) / later
        if abs(change) > SETTLE or np.ptp(values) / later > SPREAD:
            return None
    kicked = np.mean(envelope_value[np.abs(envelope_time - burst_end) < 5 * period])
    return float(later), float(kicked), 1.0 / period


def record(folder, name, circuit, rx, kick, extra="", load=SQUARER, step=STEP, stops=(STOPS[-1],)):
    """Kicked record of XI; the steady amplitude, the amplitude at the end of the burst and the
    frequency at which the circuit rings (its own, undone from the step's warp)."""
    burst = warped(FREQ, step)
    text = f"""{name}
{extra}.include {KICK}
{circuit}
xres xi xo 0 saw_resonator_kick rx={rx} kick={kick} kick_freq={burst:.6g} kick_cycles={KICK_CYCLES}
{load}
.control
set num_threads=1
option numdgt=12
set wr_singlescale
.endc
.end
"""
    path = folder / f"{name}.txt"

    def settled(stop, final):
        return steady_amplitude(path, stop, KICK_CYCLES / burst, final)

    amplitude, kicked, frequency = ngspice_halting(folder, name, text, step, stops, settled)
    return amplitude, kicked, float(unwarped(frequency, step))


def model_record(folder, name, vdd, level, rx, kick, values, **options):
    parameters = " ".join(f"{key}_{suffix}={value:.6g}" for suffix, fitted in values.items()
                          for key, value in fitted.items())
    circuit = f"""{transistor_supply(vdd, level)}
.model amp sculpin_amp_model {parameters} gnode={GNODE}
namp xi xo xi range vdd 0 amp"""
    extra = f".control\npre_osdi {folder / 'sculpin_amp.osdi'}\n.endc\n"
    return record(folder, name, circuit, rx, kick, extra, **options)


def transistor_record(folder, name, vdd, level, rx, kick, **options):
    circuit = transistor_preamble(vdd, level) + "xamp xi xo xi vbp1 vbp2 vbp3 range vdd 0 sculpin_amp"
    return record(folder, name, circuit, rx, kick, **options)


# SQUARER LOAD OF THE CALIBRATION RECORDS

def squarer_load(folder, vdd):
    """The squarer's input admittance at FREQ as a conductance and a capacitance on XI. The squarer's
    input is AC coupled, so the conductance sits behind a DC block."""
    deck = f"""squarer input admittance
{transistor_supply(vdd, 0.0)}VXI xi 0 dc {vdd / 2} ac 1
{SQUARER}
.control
set num_threads=1
op
ac lin 1 {FREQ} {FREQ}
let y = -i(vxi)
let g = real(y)
let c = imag(y)/(2*pi*{FREQ})
echo "g = $&g"
echo "c = $&c"
.endc
.end
"""
    output = ngspice(folder, "squarer_load", deck)
    conductance, capacitance = echoed(output, "g"), echoed(output, "c")
    if conductance == 0:
        raise FitError("the squarer's input conductance is zero")
    load = f"RSQ xi xsq {1 / conductance:.6g}\nCSQB xsq 0 {WIDE}\nCSQ xi 0 {capacitance:.6g}"
    return conductance, capacitance, load


def fit_range(folder, vdd, name, level):
    blocks = small_signal(folder, f"small_{name}", vdd, level)
    g0, f1, f2, worst = fit_poles(blocks["freq"], blocks["y21"])
    at = np.argmin(np.abs(blocks["freq"] - FREQ))
    omega = 2 * np.pi * blocks["freq"][at]
    deviation, current = stage3_sweep(folder, f"stage3_{name}", vdd, level, blocks["vxo"], blocks["vg3"])
    gm3, isat_sweep = fit_stage3(deviation, current)
    swing, sink = output_sweep(folder, f"output_{name}", vdd, level, blocks["vxo"], blocks["vg3"],
                               f"stage3_{name}_probe.spice")
    knees, knee_error = fit_output(swing, sink)
    levels, admittances = drive_staircase(folder, f"drive_{name}", vdd, level)
    cn = blocks["ynn"][at].imag / omega
    a, fn, lag = fit_neutralizer(blocks["yn"], cn)
    swings, neutralizer = neutralizer_staircase(folder, f"neutralizer_{name}", vdd, level)
    share = neutralizer / blocks["yn"]
    vsatn = fit_neutralizer_saturation(swings, np.abs(share))
    isatn, bn, vq, share_error = fit_neutralizer_large(swings, share, a, fn, cn, vsatn)
    parameters = {
        "g0": g0, "isat": isat_sweep, "f1": f1, "f2": f2,
        "c1": blocks["y11"][at].imag / omega, "g1": blocks["y11"][at].real,
        "c2": blocks["y22"].imag / (2 * np.pi * FREQ), "g2": blocks["y22"].real,
        "vxi": blocks["vxi"], "vxo": blocks["vxo"],
        "a": a, "isatn": isatn, "fn": fn, "cn": cn, "bn": bn, "vq": vq,
        **knees,
    }
    small = np.interp(FREQ, blocks["freq"], np.abs(blocks["y21"]))
    extra = {"pole_fit_residual_pct": worst * 100, "gm3_ms": gm3 * 1e3, "cutoff_ma": isat_sweep * 1e3,
             "y21_ms": small * 1e3, "lagn_deg": lag, "vsatn_v": vsatn,
             "knee_fit_error_ua": knee_error * 1e6, "neutralizer_fit_error": share_error}
    for swing, compression, tanh in zip(swings, share, tanh_ratio(swings / vsatn)):
        print(f"# {name}: XO {swing * 1e3:6.1f} mV, neutralizer {abs(compression):.3f} of small signal "
              f"(tanh {tanh:.3f}), phase {np.angle(compression, deg=True):+.1f} deg", file=sys.stderr)
    return parameters, extra, levels, np.abs(admittances) / small, np.angle(admittances / small, deg=True)


def fit_model(folder, vdd):
    """Compile the model and fit both ranges. Returns the RANGE levels, the fitted parameters,
    the burst size of each range and the fit's own figures."""
    spiceinit(folder)
    compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "sculpin_amp.osdi")],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        raise FitError(f"OpenVAF failed: {compiled.stdout.strip()}")

    levels = {name: (vdd if setting["high"] else 0.0) for name, setting in RANGES.items()}
    figures = {}
    values = {}
    staircase = {}
    # The two ranges' block runs are apart, so they run side by side, one ngspice each. Running the
    # staircases and the records four at a time as well slowed the whole CI run (failure notes).
    with ThreadPoolExecutor(max_workers=len(RANGES)) as pool:
        fits = {name: pool.submit(fit_range, folder, vdd, name, levels[name]) for name in RANGES}
    for name in RANGES:
        values[name], extra, drive, ratio, phase = fits[name].result()
        staircase[name] = (drive, ratio)
        figures.update({f"{key}_{name}": value for key, value in extra.items()})
        for amplitude, compression, shift in zip(drive, ratio, phase):
            print(f"# {name}: XI {amplitude * 1e3:6.1f} mV, |Y21| {compression:.3f} of small signal, "
                  f"phase {shift:+.1f} deg", file=sys.stderr)

    # SATURATION CURRENT
    # A tanh of the right small-signal gain oscillates where its describing function has fallen to
    # the compression that the linear loop needs, whatever isat is, and its amplitude scales with
    # isat. A calibration record of the model finds that compression, and isat is then set so that
    # the model reaches it at the XI amplitude where the transistor amplifier, driven at XI, reaches
    # it too. The stage 3 sweep alone misses the clipping in stage 2 and the shift of the G3 bias.
    # The calibration records load XI with the squarer's input admittance, which the linear loop
    # sees as it sees the squarer's transistors; each takes about a second where a record with the
    # squarer's transistors takes 10 to 16 s.
    # The neutralizer's own saturation breaks the scaling, because a new amplitude changes how much
    # of Cf it cancels and so the compression that the loop needs. The calibration is therefore
    # repeated from the new isat until the record lands on its target.
    # The drive staircase holds XO at AC ground, so it holds none of the XO swing limit, and the
    # calibration records leave the limit out too. The compared model records carry it.
    conductance, capacitance, lumped = squarer_load(folder, vdd)
    figures["squarer_g_us"] = conductance * 1e6
    figures["squarer_c_ff"] = capacitance * 1e15
    kicks = {}
    for name, setting in RANGES.items():
        fitted = values[name]
        drive, ratio = staircase[name]
        for attempt in range(1, CALIBRATIONS + 1):
            unclipped = {key: dict(fitted, ghi=0.0, glo=0.0) for key, fitted in values.items()}
            amplitude, kicked, frequency = model_record(folder, f"calibration_{name}_{attempt}", vdd,
                                                        levels[name], setting["rx"], FIRST_KICK, unclipped,
                                                        load=lumped, step=AMPLITUDE_STEP, stops=STOPS)
            gain = abs(two_poles(frequency, fitted["g0"], fitted["f1"], fitted["f2"]))
            needed = tanh_ratio(gain * amplitude / fitted["isat"])[0]
            if not ratio.min() < needed < ratio.max():
                raise FitError(f"{name}: the drive staircase reaches {ratio.min():.3f} to {ratio.max():.3f} of "
                               f"the small-signal Y21, not the {needed:.3f} that the loop needs")
            order = np.argsort(ratio)
            target = float(np.interp(needed, ratio[order], drive[order]))
            fitted["isat"] *= target / amplitude
            print(f"# {name}: calibration {attempt} at {amplitude * 1e3:.2f} mV, compression {needed:.3f}, "
                  f"target {target * 1e3:.2f} mV", file=sys.stderr)
            if abs(target / amplitude - 1) < CALIBRATION_MATCH:
                break
        kicks[name] = BURST_SHARE * FIRST_KICK * target / kicked
        figures[f"compression_{name}"] = needed
        figures[f"calibrations_{name}"] = attempt

    scale = {"g0": ("ms", 1e3), "isat": ("ma", 1e3), "f1": ("mhz", 1e-6), "f2": ("mhz", 1e-6),
             "c1": ("ff", 1e15), "g1": ("ms", 1e3), "c2": ("ff", 1e15), "g2": ("ms", 1e3),
             "vxi": ("v", 1.0), "vxo": ("v", 1.0), "a": ("", 1.0), "isatn": ("ua", 1e6),
             "fn": ("mhz", 1e-6), "cn": ("ff", 1e15), "dhi": ("v", 1.0), "dlo": ("v", 1.0),
             "ghi": ("ms", 1e3), "glo": ("ms", 1e3), "wclip": ("v", 1.0), "bn": ("per_v2", 1.0),
             "vq": ("v", 1.0)}
    for name, fitted in values.items():
        for key in PARAMETERS:
            unit, factor = scale[key]
            figures["_".join(filter(None, (key, unit, name)))] = fitted[key] * factor
    return levels, values, kicks, figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels, values, kicks, figures = fit_model(folder, vdd)

    # RECORDS
    worst = 0.0
    with ThreadPoolExecutor(max_workers=len(RANGES)) as pool:
        runs = {}
        for name, setting in RANGES.items():
            point = (vdd, levels[name], setting["rx"], kicks[name])
            runs[name] = (pool.submit(model_record, folder, f"model_{name}", *point, values, step=AMPLITUDE_STEP,
                                      stops=STOPS),
                          pool.submit(transistor_record, folder, f"transistors_{name}", *point,
                                      step=AMPLITUDE_STEP, stops=STOPS))
    for name in RANGES:
        model, transistors = (run.result()[0] for run in runs[name])
        error = abs(model - transistors) / transistors * 100
        worst = max(worst, error)
        figures[f"amp_mv_model_{name}"] = model * 1e3
        figures[f"amp_mv_transistors_{name}"] = transistors * 1e3
        figures[f"error_pct_{name}"] = error
        figures[f"kick_mv_{name}"] = kicks[name] * 1e3
        for kind in ("model", "transistors"):
            figures[f"stop_us_{kind}_{name}"] = columns(folder / f"{kind}_{name}.txt", 2)[0][-1] * 1e6

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    figures["error_pct"] = worst
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, MeasureError, OSError, ValueError, KeyError) as error:
        print(f"model/fit.py: {error}", file=sys.stderr)
        sys.exit(1)
