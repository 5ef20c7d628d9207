sculpin phase noise, Leeson estimate from .noise with the loaded Q, full range
.include ../spice/sculpin.sp
.include kick.inc
.param rx=8.95k range_level={vdd} rsource=1e12 kick=0.1
.include rig_kick.inc

* NOISE SOURCE AT XI
* Open in the transient. For .noise it stands in for the resonator loss (Rx) feeding XI.
vsource nsrc 0 dc 0 ac 0
rsource nsrc nsx {rsource}
csource nsx xi 10p

.control
set num_threads=1

* LOADED Q
* Q = (w0/2) |d phase / d w| of the Tian loop gain at its falling crossing, from the two sweep
* points around it.
set sweep = "lin 1701 595meg 612meg"
.include tian.inc
.include loop_crossings.inc
let q_loaded = 0
if found_fall = 1
  let slope = (phase_deg[fall_k+1] - phase_deg[fall_k])*pi/180/(freq[fall_k+1] - freq[fall_k])
  let q_loaded = fall_hz/2*abs(slope)
end
set loop = $curplot

* SIGNAL POWER IN RX
* The record starts at the operating point and the kick brings the resonator near its steady
* amplitude. At ss_cold the amplitude then rings with a period near 0.6 us as the stage biases
* follow the swing, so each power window spans about one period of that ringing. The record takes a
* 50 ps step: the power is a figure of amplitude, which trapezoidal integration keeps at a coarse
* step (model testbench notes), and signoff sim at tt and ss_cold on 2026-12-25 read -128.5 and
* -125.7 dBc/Hz at 50 ps as at 25 ps.
save v(xi) v(p1) v(xres.m1)
tran 10p 2u 0 50p
set signal = $curplot
let loss = (v(p1) - v(xres.m1))^2/8.95e3
meas tran power_w avg loss from=1.4u to=2u
meas tran power_before avg loss from=0.8u to=1.4u
meas tran xi_pp pp v(xi) from=1.4u to=2u

* AMPLIFIER NOISE REFERRED TO XI
* The motional arm is opened and XI is fed through 8.95 kOhm, so the input noise holds the
* thermal noise of Rx times the noise factor.
alterparam rx=1e12
alterparam rsource=8.95k
alterparam kick=0
reset
alter vsource ac=1
noise v(xo) vsource lin 3 602meg 604meg
* The spectrum is the plot before the integrated noise, whatever their numbers.
setplot previous
let input_v2 = inoise_spectrum[1]^2

* LEESON, SSB, FLICKER UPCONVERSION NOT INCLUDED
* L = 2 F k T / Ps (1 + (f0 / 2 Q df)^2) with F k T = input_v2 / (4 Rx). pn_1mhz_dbc takes the
* loaded Q, pn_resonator_q_dbc the resonator's own Q for comparison.
let q_loaded = {$loop}.q_loaded
let q_resonator = 2*pi*603e6*350e-6/8.95e3
let offset = 1e6
let power = {$signal}.power_w
let change = abs({$signal}.power_before/power - 1)
let swing = {$signal}.xi_pp
let white = input_v2/(2*8.95e3*power)
let pn = 10*log10(white*(1 + (603e6/(2*q_loaded*offset))^2))
let pn_resonator = 10*log10(white*(1 + (603e6/(2*q_resonator*offset))^2))

* The estimate stands only for a settled oscillation of at least 20 mV on XI, as in start_full.
if q_loaded = 0
  echo "no estimate: the loop gain has no falling crossing"
else
  if swing > 0.04
    if change < 0.04
      echo "q_loaded = $&q_loaded"
      echo "pn_1mhz_dbc = $&pn"
      echo "pn_resonator_q_dbc = $&pn_resonator"
    else
      echo "no estimate: the oscillation has not settled"
    end
  else
    echo "no estimate: the oscillator has not started"
  end
end
.endc
.end
