set sweep = "lin 1701 595meg 612meg"
.include tian.inc
.include loop_crossings.inc

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain phase_deg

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
