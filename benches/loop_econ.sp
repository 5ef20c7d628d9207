sculpin loop gain through resonance, economy range, Tian probe
.include ../spice/sculpin_bias.sp
.include ../spice/sculpin_amp.sp
.include ../spice/sculpin_squarer.sp
.include ../spice/sculpin.sp
.include resonator.sp
.param rx=3k range_level=0
.include rig.inc
.control
set num_threads=1
.include loop_measure.inc
.endc
.end
