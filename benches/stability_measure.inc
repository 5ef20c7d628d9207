set sweep = "dec 200 1k 20g"
.include tian.inc

* MARGIN OUTSIDE THE RESONATOR BAND
* Sweep ends count as crossings, and a step that touches 595 to 612 MHz is left to the loop benches.
let margin = -gain[0]
if -gain[points - 1] < margin
  let margin = -gain[points - 1]
end
let k = 0
while k < points - 1
  let p0 = phase_deg[k]
  let p1 = phase_deg[k+1]
  let f0 = freq[k]
  let f1 = freq[k+1]
  if f1 < 595e6 | f0 > 612e6
    if abs(p0) < 90 & abs(p1) < 90 & p0*p1 <= 0
      let x = p0/(p0 - p1)
      let crossing = -(gain[k] + x*(gain[k+1] - gain[k]))
      if crossing < margin
        let margin = crossing
      end
    end
  end
  let k = k + 1
end
echo "margin_db = $&margin"
