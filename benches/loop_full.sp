sculpin loop gain through resonance, full range, Tian probe
.include ../spice/sculpin_bias.sp
.include ../spice/sculpin_amp.sp
.include ../spice/sculpin_squarer.sp
.include ../spice/sculpin.sp
.include resonator.sp
.param rx=8.95k range_level={vdd}
.include rig.inc
.control
set num_threads=1
.include loop_measure.inc
.endc
.end
