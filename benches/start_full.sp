sculpin start-up from the supply ramp, full range
.include ../spice/sculpin.sp
.include resonator.sp
.param rx=8.95k range_level={vdd}
.include rig.inc
.control
set num_threads=1
save v(xi) v(clk) i(vsup)
tran 10p 3.5u 0 25p

* WAVEFORMS FOR THE MEASUREMENT PACKAGE
set wr_singlescale
set wr_vecnames
* 11 significant digits: with 8, two scratch records wrote two equal times (at the last point
* and near a breakpoint), which the measurement package refuses
option numdgt=10
wrdata wave.txt v(xi) v(clk) i(vsup)
.endc
.end
