* TWO TONES
* Two tones at -30 dBm available each, 100 MHz apart, in series into node src. The deck puts its
* own 50-ohm source resistor after src and names the nodes that are written rfin and rfout.
* kasplen.iip2 assumes these tones and this level unless it is told otherwise.
.param tone_dbm=-30 tone1=2e9 tone2=2.1e9
.param tone_peak={sqrt(0.4*10^(tone_dbm/10))}
vs src mid dc 0 ac 1 sin(0 {tone_peak} {tone1})
vs2 mid 0 sin(0 {tone_peak} {tone2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The reader fits the last 10 ns, one period of the spacing, after 10 ns of settling. Against a
* 0.5 ps step read from 20 to 30 ns, this 16 ps step moved the IIP2 at tt on the extraction by
* +0.01 dB (0.1 GHz) and +0.07 dB (4.1 GHz). Steps of 1 to 8 ps, with windows of 10 to 40 ns
* after 10 to 80 ns, moved it by 0.03 dB or less, and settling for only 2 to 5 ns by up to 0.04 dB
* (ngspice by hand on the deck that signoff sim signoff/kasplen.toml iip2 --corner tt writes).
save v(rfin) v(rfout)
tran 16p 20n 0 16p
wrdata iip2.dat v(rfin) v(rfout)
.endc
