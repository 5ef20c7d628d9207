sculpin clock squarer with XI at rest and at 1 mV, CLK edges from the supply ramp
.include ../spice/sculpin_squarer.sp
.param xi_amp=0
.option method=gear reltol=1e-4

* SUPPLY
VDD vdd 0 dc {vdd} pwl(0 0 100n {vdd})
RDD vdd vddq 1

* RESONATOR PORT
* The port source ramps with the supply, as XI does in the macro, so the ramp kicks the chain.
* Scale the tone as in squarer_block, 0.37 of it reaches XI at 603 MHz.
VS   src 0 dc 0.55 pwl(0 0 100n 0.55)
VTON tone src dc 0 sin(0 {xi_amp * 2.7} 603meg)
RS   tone xi 3k
CP   xi 0 0.206p

* BLOCK AND LOAD
xsq xi clk sq_rail vddq 0 sculpin_squarer
CL  clk 0 20f

.control
set num_threads=1
save v(xi) v(clk) v(vddq)

* AT REST
tran 10p 4u 0 10p

* The threshold follows the block's own supply, so CLK riding up with the ramp is no edge.
let above = v(clk) gt v(vddq) / 2
let late = time gt 1n
let points = length(above)
let steps = above[1,points - 1] - above[0,points - 2]
let counted = late[1,points - 1] * abs(steps)
let rest_edges = mean(counted) * length(counted)
print rest_edges

* 1 MV ON XI
alterparam xi_amp=1m
reset
tran 10p 2u 0 10p
let above = v(clk) gt v(vddq) / 2
let late = time gt 1n
let points = length(above)
let steps = above[1,points - 1] - above[0,points - 2]
let counted = late[1,points - 1] * abs(steps)
let small_edges = mean(counted) * length(counted)
print small_edges
let xi_pp = -1
meas tran xi_pp pp v(xi) from=1.9u to=2u
if xi_pp > 0
  let small_xi_mv = xi_pp * 500
  print small_xi_mv
end
.endc
.end
