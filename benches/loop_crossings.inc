* ZERO-PHASE CROSSINGS
* Wraps through 180 degrees are skipped, so only crossings of 0 degrees are read.
let found_fall = 0
let found_rise = 0
let fall_db = 0
let fall_hz = 0
let fall_k = 0
let rise_db = 0
let k = 0
while k < points - 1
  let p0 = phase_deg[k]
  let p1 = phase_deg[k+1]
  if abs(p0) < 90 & abs(p1) < 90
    let x = p0/(p0 - p1)
    if p0 >= 0 & p1 < 0 & found_fall = 0
      let fall_db = gain[k] + x*(gain[k+1] - gain[k])
      let fall_hz = freq[k] + x*(freq[k+1] - freq[k])
      let fall_k = k
      let found_fall = 1
    end
    if p0 < 0 & p1 >= 0 & found_rise = 0
      let rise_db = gain[k] + x*(gain[k+1] - gain[k])
      let found_rise = 1
    end
  end
  let k = k + 1
end
