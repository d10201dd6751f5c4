* GAIN SWEEP
* The voltage gain v(rfout)/v(rfin), at the code that benches/trim_search.inc chose
.control
ac dec 40 1e7 2e10
let gain = db(v(rfout)/v(rfin))
set wr_singlescale
set wr_vecnames
wrdata gain.dat gain
meas ac gain_grid_min_db min gain from=1e8 to=5e9
meas ac gain_100m_db find gain at=1e8
meas ac gain_1g_db find gain at=1e9
meas ac gain_5g_db find gain at=5e9
meas ac gain_low_grid_min_db min gain from=1e8 to=2.5e9
meas ac gain_2g5_db find gain at=2.5e9
meas ac gain_peak_db max gain from=1e7 to=2e10

* the grid misses 5 GHz, so the band edges are taken in too
let band_min = gain_grid_min_db
if gain_5g_db < band_min
  let band_min = gain_5g_db
end
if gain_100m_db < band_min
  let band_min = gain_100m_db
end
echo "gain_min_db = $&band_min"

* LOW-POWER BAND, 0.1 TO 2.5 GHZ
let low_band_min = gain_low_grid_min_db
if gain_2g5_db < low_band_min
  let low_band_min = gain_2g5_db
end
if gain_100m_db < low_band_min
  let low_band_min = gain_100m_db
end
echo "gain_min_2g5_db = $&low_band_min"
.endc
