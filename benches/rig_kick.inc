* SUPPLY, REFERENCE AND RANGE
* DC from the first point: the record starts at the operating point and the resonator is kicked.
VSUP vsup 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
RSUP vsup vdd 1
.param iref_dc=50u
IREF vdd iref dc {iref_dc}
RREF vdd iref 10meg
VRANGE range_src 0 dc {range_level} pwl(0 {range_level} 1 {range_level})
RRANGE range_src range 1k

* KICKED RESONATOR AND TIAN PROBE
xres p1 xo 0 saw_resonator_kick rx={rx} kick={kick}
vprobe xi p1 dc 0 ac 0
iprobe 0 xi dc 0 ac 0

* MACRO
xmacro xi xo p1 clk iref range vdd 0 sculpin
CCLK clk 0 20f
