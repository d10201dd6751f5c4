Kasplen p1db bench
.include benches/fixture.inc
xdut rfin rfout ibias trim2 trim1 trim0 vdd 0 kasplen
.param vpeak=1m
vs src 0 dc 0 ac 1 sin(0 {vpeak} 1e9)
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include benches/trim_search.inc
.control
set wr_singlescale
set wr_vecnames
* available input power below 0 dBm, and the file of each level
setplot const
compose level_loss values 35 30 27 25 23 22 21 20 19 18 16 14 12 10
let level_index = 0
foreach tonefile tone_m35.dat tone_m30.dat tone_m27.dat tone_m25.dat tone_m23.dat tone_m22.dat tone_m21.dat tone_m20.dat tone_m19.dat tone_m18.dat tone_m16.dat tone_m14.dat tone_m12.dat tone_m10.dat
  let vpeak_now = sqrt(0.4*10^(-level_loss[level_index]/10))
  alterparam vpeak = $&vpeak_now
  reset
  tran 2p 8n 0 2p
  wrdata $tonefile v(rfin) v(rfout)
  setplot const
  let level_index = level_index + 1
end
.endc
.end
