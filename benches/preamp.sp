sculpin preamplifier gain and lag, stage 3 transconductance and XO admittance, both ranges
.include ../spice/sculpin.sp
.param range_level={vdd}

* SUPPLY AND REFERENCE
VSUP vsup 0 dc {vdd}
RSUP vsup vdd 1
IREF vdd iref dc 50u
RREF vdd iref 10meg
VRANGE range 0 dc {range_level}

* DRIVE AND LOAD
* XI is driven through a large capacitor so that stage 1 keeps its own bias. XO keeps its own bias
* too: CXO is switched between an open (gains and poles) and an AC short to VXO, which either reads
* the short-circuit current or drives XO for its admittance.
vdrive drive 0 dc 0 ac 1
CDRIVE drive xi 1
CPORT xo 0 0.206p
VXO xos 0 dc 0 ac 0
CXO xos xom 1e-18
VXM xom xo 0
* XN returns to XI through VXN, which reads the neutralizer's current into an AC-grounded XI.
VXN xnm xi 0
xmacro xi xo xnm clk iref range vdd 0 sculpin
CCLK clk 0 20f

.control
set num_threads=1
let omega = 2*pi*603e6
let pass = 0
while pass < 2
  if pass = 0
    set name = full
  else
    set name = econ
    alterparam range_level=0
    reset
  end

* GAINS AND POLES
* A failed measure keeps its old value, so each is preset and checked.
  foreach figure a1_low a1_603 lag1_deg pole1_hz a2_low a2_603 lag2_deg pole2_hz
    let $figure = -1
  end
  alter cxo c=1e-18
  alter vdrive ac=1
  alter vxo ac=0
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
  let pole1_mhz = pole1_hz/1e6
  let pole2_mhz = pole2_hz/1e6
  if a1_low > 0
    echo "a1_low_$name = $&a1_low"
  end
  if a1_603 > 0
    echo "a1_603_$name = $&a1_603"
  end
  if lag1_deg > 0
    echo "lag1_deg_$name = $&lag1_deg"
  end
  if pole1_mhz > 0
    echo "pole1_mhz_$name = $&pole1_mhz"
  end
  if a2_low > 0
    echo "a2_low_$name = $&a2_low"
  end
  if a2_603 > 0
    echo "a2_603_$name = $&a2_603"
  end
  if lag2_deg > 0
    echo "lag2_deg_$name = $&lag2_deg"
  end
  if pole2_mhz > 0
    echo "pole2_mhz_$name = $&pole2_mhz"
  end

* TRANSADMITTANCE INTO A SHORTED XO
  alter cxo c=1
  ac lin 1 603meg 603meg
  let y21 = -i(vxm)/v(xi)
  let gm3 = mag(i(vxm)/v(xmacro.xamp.g3))
  let y21_ms = mag(y21)*1e3
  let y21_deg = 180/pi*ph(y21)
  let gm3_ms = gm3*1e3
  echo "y21_ms_$name = $&y21_ms"
  echo "y21_deg_$name = $&y21_deg"
  echo "gm3_ms_$name = $&gm3_ms"

* XI ADMITTANCE
* The current through VXN is taken out, so the figures are the macro's own at XI without XN's
* capacitor, which the loop analysis adds from k.
  let yxi = (i(vxn) - i(vdrive))/v(xi)
  let gxi_ms = real(yxi)*1e3
  let cxi_ff = imag(yxi)/omega*1e15
  echo "gxi_ms_$name = $&gxi_ms"
  echo "cxi_ff_$name = $&cxi_ff"

* XO ADMITTANCE WITH XI AT AC GROUND
  alter vdrive ac=0
  alter vxo ac=1
  ac lin 1 603meg 603meg
  let y22 = i(vxm)/v(xo)
  let gxo_ms = real(y22)*1e3
  let cxo_ff = imag(y22)/omega*1e15
  let rxo_kohm = 1/real(y22)/1e3
  echo "gxo_ms_$name = $&gxo_ms"
  echo "rxo_kohm_$name = $&rxo_kohm"
  echo "cxo_ff_$name = $&cxo_ff"

* NEUTRALIZER
* k is the neutralizer's current into XN over the current that Cf carries from XO, so k = 1 would
* cancel Cf. The largest k up to 2 GHz, above the ring mode, is read with Cf 20% low as well.
  foreach figure an_603 lagn_deg k_603 k_max
    let $figure = -1
  end
  ac dec 100 1meg 2g
  let an = -v(xmacro.xamp.dn)/v(xo)
  let kn = -i(vxn)/j(2*pi*frequency*24.9f*v(xo))
  let an_mag = mag(an)
  let lagn = -180/pi*ph(kn)
  let kn_mag = mag(kn)
  meas ac an_603 find an_mag at=603meg
  meas ac lagn_deg find lagn at=603meg
  meas ac k_603 find kn_mag at=603meg
  meas ac k_max max kn_mag
  let k_max_cf_low = k_max/0.8
  if an_603 > 0
    echo "an_603_$name = $&an_603"
  end
  if k_603 > 0
    echo "lagn_deg_$name = $&lagn_deg"
    echo "k_603_$name = $&k_603"
  end
  if k_max > 0
    echo "k_max_cf_low_$name = $&k_max_cf_low"
  end
  let pass = pass + 1
end
.endc
.end
