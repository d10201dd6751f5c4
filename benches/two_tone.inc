* TWO TONES
* Two tones of tone_dbm available power each, 100 MHz apart, in series into node src. The deck
* sets tone_dbm, puts its own 50-ohm source resistor after src, names the nodes that are written
* rfin and rfout, and tells kasplen.iip2 the level, which it checks against v(src).
.param tone1=2e9 tone2=2.1e9 tone_rise=5n
.param tone_peak={sqrt(0.4*10^(tone_dbm/10))}
* The tones rise over 5 ns. Switched on at full amplitude, they start a linear transient in the
* DC blocks and the balun, which leaked into the 0.1 GHz fit 78.6 dB under the tones, an IIP2
* floor of +58.5 dBm at -20 dBm on the differential macro without mismatch; with the rise the
* floor is +88.6 dBm (ngspice by hand on the deck of signoff sim of the differential iip2 bench
* at tt on the extraction of commit 7b4ce48).
venv env 0 pwl(0 0 {tone_rise} 1)
vs src mid dc 0 ac 1
btones mid 0 v = v(env)*{tone_peak}*(sin(2*pi*{tone1}*time) + sin(2*pi*{tone2}*time))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The reader fits the last 10 ns, one period of the spacing, once the tones are up. Against a
* 0.5 ps step read from 20 to 30 ns, this 16 ps step moved the half's IIP2 at tt on the extraction
* by +0.01 dB (0.1 GHz) and +0.07 dB (4.1 GHz), and steps of 1 to 8 ps with windows of 10 to 40 ns
* after 10 to 80 ns by 0.03 dB or less. Stopping at 15 ns instead of 20 ns moved the differential
* IIP2 of the worst mismatch samples at tt, slow_hot and fast_cold by 0.06 dB or less (ngspice by
* hand on the decks that signoff sim writes).
save v(src) v(rfin) v(rfout)
tran 16p 15n 0 16p
wrdata iip2.dat v(src) v(rfin) v(rfout)
.endc
