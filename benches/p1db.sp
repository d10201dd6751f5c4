Kasplen p1db bench
.include benches/fixture.inc
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd 0 kasplen

* STEPPED TONE
* The source steps up through the levels in one transient, and each step's gain is read over its
* last 8 ns. The gates of M3 and the bleed are biased through 100 kohm, so a large tone pumps them
* with a time constant near 150 ns at tt and 270 ns at slow_cold. Read 8 ns after a cold start, the
* gain at -8 dBm at tt was 0.65 dB high. The steps from -12 to -2 dBm, where the gain moves by 1 dB,
* last 800 ns, which leaves about 0.03 dB of the pumping at slow_cold.
.param first=40n hold=400n long=800n rise=2n
.func emf(dbm) {sqrt(0.4*10^(dbm/10))}
.param t1={first} t2={t1+hold} t3={t2+hold} t4={t3+hold} t5={t4+long} t6={t5+long} t7={t6+long}
.param t8={t7+long} t9={t8+long} t10={t9+long} t11={t10+hold} t12={t11+hold} t13={t12+hold} t14={t13+hold}
venv env 0 pwl(0 {emf(-35)} {t1} {emf(-35)}
+ {t1+rise} {emf(-25)} {t2} {emf(-25)}
+ {t2+rise} {emf(-20)} {t3} {emf(-20)}
+ {t3+rise} {emf(-16)} {t4} {emf(-16)}
+ {t4+rise} {emf(-12)} {t5} {emf(-12)}
+ {t5+rise} {emf(-10)} {t6} {emf(-10)}
+ {t6+rise} {emf(-8)} {t7} {emf(-8)}
+ {t7+rise} {emf(-6)} {t8} {emf(-6)}
+ {t8+rise} {emf(-4)} {t9} {emf(-4)}
+ {t9+rise} {emf(-2)} {t10} {emf(-2)}
+ {t10+rise} {emf(0)} {t11} {emf(0)}
+ {t11+rise} {emf(2)} {t12} {emf(2)}
+ {t12+rise} {emf(4)} {t13} {emf(4)}
+ {t13+rise} {emf(5)} {t14} {emf(5)})
vs src mid dc 0 ac 1
btone mid 0 v = v(env)*sin(2*pi*1e9*time)
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include benches/trim_search.inc
.control
set wr_singlescale
set wr_vecnames
* the stop is t14, and a 50 ps step reads the gain at -8 dBm within 0.01 dB of a 25 ps step at tt
tran 50p 7640n 0 50p
wrdata p1db.dat v(env) v(rfin) v(rfout)
.endc
.end
