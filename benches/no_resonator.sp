sculpin with the resonator removed, XN tied to XI, 0.1 pF on each port, kicked at XI
.include ../spice/sculpin.sp
.param full_range=1

* SUPPLY, REFERENCE AND RANGE
* full_range=0 selects economy, and --at full_range=1,0 runs both ranges at every corner.
VSUP vsup 0 dc {vdd} pwl(0 0 100n {vdd})
RSUP vsup vdd 1
IREF vdd iref dc 50u
RREF vdd iref 10meg
VRANGE range_src 0 dc {vdd*full_range} pwl(0 0 100n {vdd*full_range})
RRANGE range_src range 1k

* PORTS AND KICK
* A 4 fC pulse moves XI by about 20 mV once the biases have settled. A stable macro then rings
* down, which tells it from one that rests only because the ramp left no seed.
CXI xi 0 0.1p
CXO xo 0 0.1p
IKICK 0 xi dc 0 pulse(0 4u 2u 100p 100p 1n)

* MACRO
xmacro xi xo xi clk iref range vdd 0 sculpin
CCLK clk 0 20f

.control
set num_threads=1
save v(xi) v(clk) i(vsup)
* A 100 ps ceiling keeps 50 points in a period at 200 MHz, where the inner loop is expected.
tran 50p 3u 0 100p

* WAVEFORMS FOR THE MEASUREMENT PACKAGE
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wave.txt v(xi) v(clk) i(vsup)
.endc
.end
