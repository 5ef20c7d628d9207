sculpin amplitude after a kick, full range, from the operating point
.include ../spice/sculpin.sp
.include kick.inc
* A 0.6 V burst leaves XI near 2.5 times its final amplitude at ss_cold. make kick also runs a
* small burst that leaves it below.
.param rx=8.95k range_level={vdd} kick=0.6
.include rig_kick.inc
.control
set num_threads=1
save v(xi) v(clk) i(vsup)
tran 10p 2.5u 0 25p

* WAVEFORMS FOR THE MEASUREMENT PACKAGE
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wave.txt v(xi) v(clk) i(vsup)
.endc
.end
