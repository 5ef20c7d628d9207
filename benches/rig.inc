* SUPPLY, REFERENCE AND RANGE
VSUP vsup 0 dc {vdd} pwl(0 0 100n {vdd})
RSUP vsup vdd 1
.param iref_dc=50u
IREF vdd iref dc {iref_dc}
RREF vdd iref 10meg
VRANGE range_src 0 dc {range_level} pwl(0 0 100n {range_level})
RRANGE range_src range 1k

* RESONATOR AND TIAN PROBE
* The probe sits between port 1 and XI. Both sources are zero in the transient benches.
xres p1 xo 0 saw_resonator rx={rx}
vprobe xi p1 dc 0 ac 0
iprobe 0 xi dc 0 ac 0

* MACRO
xmacro xi xo p1 clk iref range vdd 0 sculpin
CCLK clk 0 20f
