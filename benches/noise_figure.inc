* NOISE FIGURE
* The noise that the circuit adds, referred to the input from source vs, over that of 50 ohm at
* 290 K, with rs as the source resistor. Its own share is taken out, so its temperature does not
* enter: ngspice 45 puts a resistor with an instance temp=T at T + 300.15 K.
.control
* 50 MHz steps, so 1, 2.4 and 2.5 GHz are points 18, 46 and 48
noise v(rfout) vs lin 99 1e8 5e9 1
setplot previous
let added = inoise_spectrum^2*(1 - onoise_rs^2/onoise_spectrum^2)
let nf = 10*log10(1 + added/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata nf.dat nf
let nf_max = vecmax(nf)
let nf_1g = nf[18]
let nf_2g4 = nf[46]
let nf_max_2g5 = vecmax(nf[0,48])
echo "nf_max_db = $&nf_max"
echo "nf_max_2g5_db = $&nf_max_2g5"
echo "nf_1g_db = $&nf_1g"
echo "nf_2g4_db = $&nf_2g4"
.endc
