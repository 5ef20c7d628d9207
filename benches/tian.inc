* TIAN PROBE, VOLTAGE THEN CURRENT INJECTION
* The loop gain is taken with positive feedback as the reference, so oscillation needs 0 degrees.
alter vprobe ac=1
alter iprobe ac=0
ac $sweep
set injected = $curplot
let va = v(xi)
let ia = i(vprobe)
alter vprobe ac=0
alter iprobe ac=1
ac $sweep
let vb = v(xi)
let ib = i(vprobe)
let loop = 1/(1 - 1/(2*({$injected}.ia*vb - {$injected}.va*ib) + {$injected}.va + ib))
let phase_deg = 180/pi*ph(loop)
let gain = db(loop)
let freq = real(frequency)
let points = length(freq)
