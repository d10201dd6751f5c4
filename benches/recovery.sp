Kasplen overload-recovery bench
.include benches/fixture.inc
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd 0 kasplen

* TONE AND BURST
* A -40 dBm tone at 1 GHz runs from the operating point, and a 0 dBm burst in phase with it is
* added at 100 ns for 500 ns. The burst's EMF peak is written as v(env), from which the reader
* takes the burst's edges. No gain is read during the burst, so it can share the tone's frequency.
.param start=100n burst=500n rise=2n
.func emf(dbm) {sqrt(0.4*10^(dbm/10))}
venv env 0 pwl(0 0 {start} 0 {start+rise} {emf(0)} {start+rise+burst} {emf(0)} {start+2*rise+burst} 0)
vs src mid dc 0 ac 1
btone mid 0 v = ({emf(-40)} + v(env))*sin(2*pi*1e9*time)
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include benches/trim_search.inc
.control
set wr_singlescale
set wr_vecnames
* The stop leaves 2 us after the burst, the least in which the reader can still show a recovery at
* the 1 us limit followed by as long in the band. A 50 ps step, run once by hand at tt outside CI,
* read a recovery of 0.3439 us against 0.3451 us at this 100 ps step, and the gain before 0.005 dB
* higher.
save v(env) v(rfin) v(rfout)
tran 100p 2.61u 0 100p
wrdata recovery.dat v(env) v(rfin) v(rfout)
.endc
.end
