sculpin phase noise, Leeson estimate from .noise, full range
.include ../spice/sculpin.sp
.include resonator.sp
.param rx=8.95k range_level={vdd} rsource=1e12
.include rig.inc

* NOISE SOURCE AT XI
* Open in the transient. For .noise it stands in for the resonator loss (Rx) feeding XI.
vsource nsrc 0 dc 0 ac 0
rsource nsrc nsx {rsource}
csource nsx xi 10p

.control
set num_threads=1

* SIGNAL POWER IN RX
save v(xi) v(p1) v(xres.m1)
tran 10p 4.5u 0 25p
set signal = $curplot
let loss = (v(p1) - v(xres.m1))^2/8.95e3
meas tran power_w avg loss from=4u to=4.5u
meas tran power_before avg loss from=3.5u to=4u
meas tran xi_pp pp v(xi) from=4u to=4.5u

* AMPLIFIER NOISE REFERRED TO XI
* The motional arm is opened and XI is fed through 8.95 kOhm, so the input noise holds the
* thermal noise of Rx times the noise factor.
alterparam rx=1e12
alterparam rsource=8.95k
reset
alter vsource ac=1
noise v(xo) vsource lin 3 602meg 604meg
setplot noise1
let input_v2 = inoise_spectrum[1]^2

* LEESON, SSB, FLICKER UPCONVERSION NOT INCLUDED
* L = 2 F k T / Ps (1 + (f0 / 2 Q df)^2) with F k T = input_v2 / (4 Rx), Q of the resonator alone.
let q = 2*pi*603e6*350e-6/8.95e3
let offset = 1e6
let spread = 1 + (603e6/(2*q*offset))^2
let power = {$signal}.power_w
let change = abs({$signal}.power_before/power - 1)
let swing = {$signal}.xi_pp
let pn = 10*log10(input_v2/(2*8.95e3*power)*spread)

* The estimate stands only for a settled oscillation of at least 20 mV on XI, as in start_full.
if swing > 0.04
  if change < 0.04
    echo "pn_1mhz_dbc = $&pn"
  else
    echo "no estimate: the oscillation has not settled"
  end
else
  echo "no estimate: the oscillator has not started"
end
.endc
.end
