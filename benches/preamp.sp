sculpin preamplifier gain and lag, stages 1 and 2 alone, both ranges
.include ../spice/sculpin.sp
.param range_level={vdd}

* SUPPLY AND REFERENCE
VSUP vsup 0 dc {vdd}
RSUP vsup vdd 1
IREF vdd iref dc 50u
RREF vdd iref 10meg
VRANGE range 0 dc {range_level}

* DRIVE AND LOAD
* XI is driven through a large capacitor so that stage 1 keeps its own bias.
vdrive drive 0 dc 0 ac 1
CDRIVE drive xi 1
CPORT xo 0 0.206p
xmacro xi xo clk iref range vdd 0 sculpin
CCLK clk 0 20f

.control
set num_threads=1
let pass = 0
while pass < 2
  if pass = 1
    alterparam range_level=0
    reset
  end
  ac dec 50 10meg 10g
  let a1 = v(xmacro.xamp.d1)/v(xi)
  let a2 = v(xmacro.xamp.d2)/v(xmacro.xamp.g2)
  let lag1 = -180/pi*ph(-a1)
  let lag2 = -180/pi*ph(-a2)
  let m1 = mag(a1)
  let m2 = mag(a2)
  meas ac a1_low find m1 at=10meg
  meas ac a1_603 find m1 at=603meg
  meas ac lag1_deg find lag1 at=603meg
  meas ac pole1_hz when lag1=45
  meas ac a2_low find m2 at=10meg
  meas ac a2_603 find m2 at=603meg
  meas ac lag2_deg find lag2 at=603meg
  meas ac pole2_hz when lag2=45
  let pass = pass + 1
end
.endc
.end
