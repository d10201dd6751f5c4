* SUPPLY, PINS AND REFERENCE
* The core's fixture, with a second output device on its mirror, so that the joined IBIAS port
* sinks twice the reference current.
.include benches/fixture.inc
xmout2 ibias nref 0 0 sg13_lv_nmos w=64u l=2u ng=16
.include circuits/kasplen_diff.sp

* MACRO
* vmeter reads the supply current, and carries the ripple of the supply bench.
vmeter vdd vdd_macro dc 0 ac 0
xdut rfinp rfinn rfoutp rfoutn ibias trim2 trim1 trim0 pd vdd_macro 0 kasplen_diff
.include benches/diff/balun.inc

* NODES THAT THE START-UP AND WAKE-UP BENCHES WAIT FOR
.control
set settle_nodes = ( rfinp rfinn rfoutp rfoutn )
.endc
