set sweep = "lin 1701 595meg 612meg"
.include tian.inc
.include loop_crossings.inc

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain phase_deg

.include loop_figures.inc
