sculpin RANGE switched while running, full range to economy and back, Rx 8.95 kOhm
.include ../spice/sculpin.sp
.include resonator.sp
.param rx=8.95k t_economy=4u t_back=6u

* SUPPLY AND REFERENCE
VSUP vsup 0 dc {vdd} pwl(0 0 100n {vdd})
RSUP vsup vdd 1
IREF vdd iref dc 50u
RREF vdd iref 10meg

* RANGE
* The rig's source holds RANGE after the ramp, so the deck has its own. The switch times are
* repeated in the post line of the range_switch bench.
VRANGE range_src 0 dc {vdd} pwl(0 0 100n {vdd} {t_economy} {vdd} {t_economy + 1e-10} 0 {t_back} 0 {t_back + 1e-10} {vdd})
RRANGE range_src range 1k

* RESONATOR AND TIAN PROBE
* Both probe sources are zero, as in the start-up benches. XN is tied to port 1, as in the rig.
xres p1 xo 0 saw_resonator rx={rx}
vprobe xi p1 dc 0 ac 0
iprobe 0 xi dc 0 ac 0

* MACRO
xmacro xi xo p1 clk iref range vdd 0 sculpin
CCLK clk 0 20f

.control
set num_threads=1
save v(xi) v(clk) i(vsup)
tran 10p 8u 0 25p

* WAVEFORMS FOR THE MEASUREMENT PACKAGE
set wr_singlescale
set wr_vecnames
* 11 significant digits: with 8, two scratch records wrote two equal times (at the last point
* and near a breakpoint), which the measurement package refuses
option numdgt=10
wrdata wave.txt v(xi) v(clk) i(vsup)
.endc
.end
