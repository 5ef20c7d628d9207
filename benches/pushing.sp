sculpin frequency pushing, full range, one record from 1.08 V stepped to 1.32 V
.include ../spice/sculpin.sp
.include kick.inc
.param rx=8.95k range_level={vdd} kick=0.2
.include rig_kick.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 11 significant digits: with 8, two scratch records wrote two equal times (at the last point
* and near a breakpoint), which the measurement package refuses
option numdgt=10

* SUPPLY STEP
* The record starts at the operating point at 1.08 V and the kick brings the resonator near its
* steady amplitude. At 1 us a 50 ns step takes VDD and RANGE to 1.32 V; the measurement skips
* 0.5 us after it.
alter @vsup[dc] = 1.08
alter @vrange[dc] = 1.08
alter @vsup[pwl] = [ 0 1.08 1u 1.08 1.05u 1.32 ]
alter @vrange[pwl] = [ 0 1.08 1u 1.08 1.05u 1.32 ]
save v(xi) v(clk) i(vsup)
tran 10p 2u 0 25p
wrdata wave.txt v(xi) v(clk) i(vsup)
.endc
.end
