Kasplen noise bench
.include benches/fixture.inc
xdut rfin rfout ibias trim2 trim1 trim0 vdd 0 kasplen
* source resistor at 290 K for the noise figure
vs src 0 dc 0 ac 1
rs src blk 50 temp=16.85
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include benches/trim_search.inc
.control
* 50 MHz steps, so 1 GHz and 2.4 GHz are points 18 and 46
noise v(rfout) vs lin 99 1e8 5e9 1
setplot previous
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata nf.dat nf
let nf_max = vecmax(nf)
let nf_1g = nf[18]
let nf_2g4 = nf[46]
echo "nf_max_db = $&nf_max"
echo "nf_1g_db = $&nf_1g"
echo "nf_2g4_db = $&nf_2g4"

* NOISE FACTOR TERMS
* Each term is the device's output noise power over that of the source resistor,
* at 0.1, 2.4 and 5 GHz (points 0, 46 and 98).
let src = onoise_rs^2
let term_m1 = onoise_n.xdut.xm1.nsg13_lv_nmos^2/src
let term_load = (onoise_n.xdut.xml0.nsg13_lv_pmos^2 + onoise_n.xdut.xml1.nsg13_lv_pmos^2 + onoise_n.xdut.xml2.nsg13_lv_pmos^2 + onoise_n.xdut.xml4.nsg13_lv_pmos^2)/src
let term_rf = onoise_n.xdut.xrf.nr1^2/src
let term_m2 = onoise_n.xdut.xm2.nsg13_lv_nmos^2/src
let term_m3 = onoise_n.xdut.xm3.nsg13_lv_nmos^2/src
let term_bleed = (onoise_n.xdut.xmb0.nsg13_lv_pmos^2 + onoise_n.xdut.xmb1.nsg13_lv_pmos^2 + onoise_n.xdut.xmb2.nsg13_lv_pmos^2 + onoise_n.xdut.xmb4.nsg13_lv_pmos^2 + onoise_n.xdut.xrvb.nr1^2)/src
let term_ref = (onoise_n.xdut.xmpref.nsg13_lv_pmos^2 + onoise_n.xmout.nsg13_lv_nmos^2)/src
foreach term m1 load rf m2 m3 bleed ref
  let term_now = term_$term
  let t0 = term_now[0]
  let t1 = term_now[46]
  let t2 = term_now[98]
  echo "term_0g1_$term = $&t0"
  echo "term_2g4_$term = $&t1"
  echo "term_5g_$term = $&t2"
end
.endc
.end
