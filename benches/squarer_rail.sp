sculpin clock squarer rail loop, broken between the rail filter and the chain
.include ../spice/sculpin_squarer.sp

* SUPPLY
VDD vdd 0 dc {vdd} pwl(0 0 100n {vdd})
RDD vdd vddq 1

* RESONATOR PORT AT REST
VS  src 0 dc 0.55
RS  src xi 3k
CP  xi 0 0.206p

* BLOCK WITH THE RAIL LOOP BROKEN AT VDDS
* The inductor carries the rail's DC into the chain and opens the loop above 10 kHz. The capacitor
* then sets the chain's rail to the test source, so the chain's current flows into the source alone.
xrail  vddq rail 0 sculpin_squarer_rail
xchain xi clk chain vddq 0 sculpin_squarer_chain
LBRK rail chain 1
CBRK chain inject 1
VINJ inject 0 dc 0 ac 0
IINJ 0 rail dc 0 ac 0
CL  clk 0 20f

.control
set num_threads=1

* CHAIN ADMITTANCE, THEN RAIL IMPEDANCE
alter VINJ ac=1
ac dec 200 100k 20g
set driven = $curplot
let chain_y = -i(vinj)
alter VINJ ac=0
alter IINJ ac=1
ac dec 200 100k 20g
let rail_z = v(rail)

* LOOP GAIN
* The node equation is (1/rail_z + chain_y) v = 0, so T = -rail_z chain_y and the loop oscillates
* where T reaches 1 at 0 degrees.
let loop = -rail_z * {$driven}.chain_y
let gain = db(loop)
let phase_deg = 180/pi*ph(loop)
let freq = real(frequency)
let points = length(freq)

* MARGIN AT THE 0 DEGREE CROSSINGS
* With no crossing in the sweep, the margin is taken over the band where the feedback is positive.
let margin = 1000
let found = 0
let k = 0
while k < points - 1
  let p0 = phase_deg[k]
  let p1 = phase_deg[k+1]
  if abs(p0) < 90
    if abs(p1) < 90
      if p0*p1 <= 0
        let x = p0/(p0 - p1)
        let crossing = -(gain[k] + x*(gain[k+1] - gain[k]))
        let found = found + 1
        if crossing < margin
          let margin = crossing
          let cross_mhz = (freq[k] + x*(freq[k+1] - freq[k])) / 1e6
        end
      end
    end
  end
  let k = k + 1
end
if found eq 0
  let k = 0
  while k < points
    if abs(phase_deg[k]) < 90
      if -gain[k] < margin
        let margin = -gain[k]
        let cross_mhz = freq[k] / 1e6
      end
    end
    let k = k + 1
  end
end
let rail_margin_db = margin
print rail_margin_db
print cross_mhz
.endc
.end
