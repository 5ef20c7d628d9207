* FIGURES
* gain_db stands beside a rising crossing below 0 dB, or beside none in the sweep, since a mode whose
* rising crossing is at 0 dB or above cannot grow.
if found_rise = 1
  echo "rise_db = $&rise_db"
else
  echo "rise_db absent: no rising crossing in 595 to 612 MHz"
end
if found_fall = 1
  if found_rise = 0 | rise_db < 0
    let freq_mhz = fall_hz/1e6
    echo "gain_db = $&fall_db"
    echo "freq_mhz = $&freq_mhz"
  else
    echo "no growth: the rising crossing is above 0 dB"
  end
else
  echo "no growth: the falling crossing is missing"
end
