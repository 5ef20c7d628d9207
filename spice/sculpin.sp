.subckt sculpin XI XO XN CLK IREF RANGE VDD VSS
xbias IREF RANGE VBP1 VBP2 VBP3 VDD VSS sculpin_bias
xamp  XI XO XN VBP1 VBP2 VBP3 RANGE VDD VSS sculpin_amp
xsq   XI CLK SQ_RAIL VDD VSS sculpin_squarer
.ends sculpin
