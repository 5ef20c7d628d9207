sculpin loop gain through resonance, full range, with the bench reference scaled by the corner
.include ../spice/sculpin_bias.sp
.include ../spice/sculpin_amp.sp
.include ../spice/sculpin_squarer.sp
.include ../spice/sculpin.sp
.include resonator.sp
.param rx=8.95k range_level={vdd}
.include rig.inc
* A later .param wins, so this overrides the rig's 50 uA with the corner's reference_scale.
.param iref_dc={50u*reference_scale}
.control
set num_threads=1
.include loop_measure.inc
.endc
.end
