sculpin spurious loop modes, 1 kHz to 20 GHz, both ranges, Tian probe
.include ../spice/sculpin.sp
.include resonator.sp
.param rx=8.95k range_level={vdd}
.include rig.inc
.control
set num_threads=1

* FULL RANGE
.include stability_measure.inc

* ECONOMY RANGE
alterparam rx=3k
alterparam range_level=0
reset
.include stability_measure.inc
.endc
.end
