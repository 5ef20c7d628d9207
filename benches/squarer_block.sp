sculpin clock squarer, duty cycle, supply current and XI load
.include ../spice/sculpin_squarer.sp
.param xi_amp=30m
* Scale the source because 3 kOhm into the port capacitance and the block passes only 0.37 of it at 603 MHz.
.param src_amp={xi_amp * 2.7}
.option method=gear reltol=1e-4

* SUPPLY
VDD vdd 0 dc {vdd} pwl(0 0 100n {vdd})
RDD vdd vddq 1

* RESONATOR PORT
VS  src 0 dc 0.55 ac 1 sin(0.55 {src_amp} 603meg)
RS  src xi 3k
CP  xi 0 0.206p
VXI xi xi_pin 0                                 ; XI current meter for the load figure

* BLOCK AND LOAD
xsq xi_pin clk sq_rail vddq 0 sculpin_squarer
CL  clk 0 20f

.control
set num_threads=1
tran 5p 1u 0 5p

* CROSSINGS AT VDD/2
let vh = v(vddq)[length(v(vddq)) - 1] / 2
let tcycle = 1 / 603e6
let maxcycles = 700
let rises = vector(maxcycles)
let falls = vector(maxcycles)
let edges = 0
let tfrom = 0
* Stop two cycles before the end, so that every measure below finds its edge.
let tlast = 1u - 2 * tcycle
while edges < maxcycles
  if tfrom > tlast
    break
  end
  let rk = -1
  let fk = -1
  meas tran rk when v(clk)=$&vh rise=1 td=$&tfrom
  if rk < 0
    break
  end
  meas tran fk when v(clk)=$&vh fall=1 td=$&rk
  if fk < 0
    break
  end
  let rises[edges] = rk
  let falls[edges] = fk
  let tfrom = fk
  let edges = edges + 1
end

* DUTY CYCLE OVER THE LAST 20 CYCLES
* A cycle runs from one rising crossing to the next, so the last rise only closes a cycle.
let cycles = edges - 1
if cycles >= 40
  let high = 0
  let span = 0
  let i = cycles - 20
  while i < cycles
    let high = high + falls[i] - rises[i]
    let span = span + rises[i + 1] - rises[i]
    let i = i + 1
  end
  let duty_pct = 100 * high / span
  let clk_mhz = 20 / span / 1e6
  print duty_pct
  print clk_mhz

* SETTLING
  let settle_us = rises[0] * 1e6
  let i = cycles - 1
  while i >= 0
    let duty_cycle = 100 * (falls[i] - rises[i]) / (rises[i + 1] - rises[i])
    if abs(duty_cycle - duty_pct) > 1
      let settle_us = rises[i + 1] * 1e6
      break
    end
    let i = i - 1
  end
  print settle_us

* EDGES
  let tr = rises[cycles] - tcycle / 4
  let tf = falls[cycles - 1] - tcycle / 4
  let v10 = 0.2 * vh
  let v90 = 1.8 * vh
  let rise_s = -1
  let fall_s = -1
  meas tran rise_s trig v(clk) val=$&v10 rise=1 td=$&tr targ v(clk) val=$&v90 rise=1 td=$&tr
  meas tran fall_s trig v(clk) val=$&v90 fall=1 td=$&tf targ v(clk) val=$&v10 fall=1 td=$&tf
  if rise_s > 0
    let rise_ps = rise_s * 1e12
    print rise_ps
  end
  if fall_s > 0
    let fall_ps = fall_s * 1e12
    print fall_ps
  end
else
  echo CLK does not toggle
end

* XI AMPLITUDE
let xi_pp = -1
meas tran xi_pp pp v(xi) from=0.9u to=1u
if xi_pp > 0
  let xi_mv = xi_pp * 500
  print xi_mv
end

* SUPPLY CURRENT
let idd = 0
meas tran idd avg i(VDD) from=0.8u to=1u
if idd < 0
  let idd_ma = -idd * 1e3
  print idd_ma
end

* XI LOAD AT 603 MHZ
* Take the load from the fundamental of the port current over the last 60 cycles.
* A small-signal AC run would bias every stage of the chain at its trip point.
let omega = 2 * pi * 603e6
let tload = 1u - 60 / 603e6
let vcos = v(xi) * cos(omega * time)
let vsin = v(xi) * sin(omega * time)
let icos = i(vxi) * cos(omega * time)
let isin = i(vxi) * sin(omega * time)
let vre = 0
let vim = 0
let ire = 0
let iim = 0
meas tran vre integ vcos from=$&tload to=1u
meas tran vim integ vsin from=$&tload to=1u
meas tran ire integ icos from=$&tload to=1u
meas tran iim integ isin from=$&tload to=1u
let vmag2 = vre * vre + vim * vim
if vmag2 > 0
  let xi_load_ff = (ire * vim - iim * vre) / vmag2 / omega * 1e15
  print xi_load_ff
end
.endc
.end
