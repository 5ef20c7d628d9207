set sweep = "lin 1701 595meg 612meg"
.include tian.inc

* ZERO-PHASE CROSSINGS
* Wraps through 180 degrees are skipped, so only crossings of 0 degrees are read.
let found_fall = 0
let found_rise = 0
let fall_db = 0
let fall_hz = 0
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
      let found_fall = 1
    end
    if p0 < 0 & p1 >= 0 & found_rise = 0
      let rise_db = gain[k] + x*(gain[k+1] - gain[k])
      let found_rise = 1
    end
  end
  let k = k + 1
end

* FIGURES
* gain_db stands only beside a rising crossing below 0 dB, since otherwise the mode cannot grow.
if found_rise = 1
  echo "rise_db = $&rise_db"
end
if found_fall = 1 & found_rise = 1
  if rise_db < 0
    let freq_mhz = fall_hz/1e6
    echo "gain_db = $&fall_db"
    echo "freq_mhz = $&freq_mhz"
  else
    echo "no growth: the rising crossing is above 0 dB"
  end
else
  echo "no growth: a zero-phase crossing is missing"
end
