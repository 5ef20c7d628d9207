sculpin frequency pushing, full range, one record from 1.08 V stepped to 1.32 V
.include ../spice/sculpin.sp
.include resonator.sp
.param rx=8.95k range_level={vdd}
.include rig.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* SUPPLY STEP
* The 100 ns ramp to 1.08 V starts the oscillator as in start_full (settled by about 2.6 us at tt).
* At 3.5 us a 50 ns step takes VDD and RANGE to 1.32 V; the measurement skips 0.5 us after it.
* One record instead of two start-ups keeps the run near the length of one start-up transient.
alter @vsup[pwl] = [ 0 0 100n 1.08 3.5u 1.08 3.55u 1.32 ]
alter @vrange[pwl] = [ 0 0 100n 1.08 3.5u 1.08 3.55u 1.32 ]
save v(xi) v(clk) i(vsup)
tran 10p 4.5u 0 25p
wrdata wave.txt v(xi) v(clk) i(vsup)
.endc
.end
