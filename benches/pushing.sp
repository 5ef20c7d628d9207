sculpin frequency pushing, full range, start-up records at 1.08 V and 1.32 V
.include ../spice/sculpin.sp
.include resonator.sp
.param rx=8.95k range_level={vdd}
.include rig.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* LOW SUPPLY
* Saves are repeated after each reset.
alterparam vdd=1.08
reset
save v(xi) v(clk) i(vsup)
tran 10p 6u 0 20p
wrdata wave_low.txt v(xi) v(clk) i(vsup)

* HIGH SUPPLY
alterparam vdd=1.32
reset
save v(xi) v(clk) i(vsup)
tran 10p 6u 0 20p
wrdata wave_high.txt v(xi) v(clk) i(vsup)
.endc
.end
