sculpin bias block, load currents, power-up and range switching
.include ../spice/sculpin_bias.sp

* SUPPLY
VDD vdd 0 dc {vdd} pwl(0 0 100n {vdd})
RVDD vdd vddr 1
VIDD vddr vddb 0                                  ; reads the block's own supply current

* REFERENCE
* The reference ramps with the supply, as a reference generator on the same rail would.
IREF vddr iref dc 50u pwl(0 0 100n 50u)
RIREF vddr iref 10meg

* RANGE
* Full range from power-up, economy from 1.5 us, full again from 2.5 us.
VRANGE rsrc 0 pwl(0 0 100n {vdd} 1.5u {vdd} 1.5001u 0 2.5u 0 2.5001u {vdd})
RRANGE rsrc range 1k

XDUT iref range vbp1 vbp2 vbp3 vddb 0 sculpin_bias

* AMPLIFIER LOADS
XL1 d1 vbp1 vddr vddr sg13_lv_pmos w=120u l=0.3u ng=30
XL2 d2 vbp2 vddr vddr sg13_lv_pmos w=136u l=0.3u ng=34
XL3 d3 vbp3 vddr vddr sg13_lv_pmos w=168u l=0.3u ng=42
VD1 d1 0 0.6
VD2 d2 0 0.6
VD3 d3 0 0.6
XCD1 vbp1 vddr cap_cmim w=36u l=36u
XCD2 vbp2 vddr cap_cmim w=36u l=36u
XCD3 vbp3 vddr cap_cmim w=36u l=36u

.tran 0.5n 3.5u
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vbp1) v(vbp2) v(vbp3) i(vd1) i(vd2) i(vd3) i(vidd)
run

* A failed measure keeps its preset value of -1, so only measures that succeeded are printed.
foreach name i1 i2 i3_full i3_econ idd_bias final1 final2 final3 settle switched
  let $name = -1
end

* LOAD CURRENTS
meas tran i1 avg i(vd1) from=1.40u to=1.48u
meas tran i2 avg i(vd2) from=1.40u to=1.48u
meas tran i3_full avg i(vd3) from=1.40u to=1.48u
meas tran i3_econ avg i(vd3) from=2.40u to=2.48u
meas tran idd_bias avg i(vidd) from=1.40u to=1.48u

* POWER-UP
meas tran final1 find v(vbp1) at=1.45u
meas tran final2 find v(vbp2) at=1.45u
meas tran final3 find v(vbp3) at=1.45u
if (final1 gt 0) and (final2 gt 0) and (final3 gt 0)
  let error1 = abs(v(vbp1) / final1 - 1)
  let error2 = abs(v(vbp2) / final2 - 1)
  let error3 = abs(v(vbp3) / final3 - 1)
  let worst = error1 * (error1 ge error2) + error2 * (error2 gt error1)
  let worst = worst * (worst ge error3) + error3 * (error3 gt worst)
  meas tran settle when worst=0.01 cross=last from=0 to=1.45u
end

* RANGE SWITCHING
* Counted from the middle of the falling RANGE edge at 1.50005 us.
if i3_econ gt 0
  let error_econ = abs(i(vd3) / i3_econ - 1)
  meas tran switched when error_econ=0.05 cross=last from=1.5u to=2.45u
end

* FIGURES
if i1 gt 0
  let i1_ma = i1 * 1e3
  print i1_ma
end
if i2 gt 0
  let i2_ma = i2 * 1e3
  print i2_ma
end
if i3_full gt 0
  let i3_full_ma = i3_full * 1e3
  print i3_full_ma
end
if i3_econ gt 0
  let i3_econ_ma = i3_econ * 1e3
  print i3_econ_ma
end
if idd_bias gt 0
  let idd_bias_ma = idd_bias * 1e3
  print idd_bias_ma
end
if settle gt 0
  let settle_us = settle * 1e6
  print settle_us
end
if switched gt 1.50005u
  let switch_ns = (switched - 1.50005u) * 1e9
  print switch_ns
end
.endc
.end
