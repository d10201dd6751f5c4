* STEPPED TONE
* The source steps up through the levels in one transient, and each step's gain is read over its
* last 8 ns. The gates of M3 and the bleed are biased through 100 kohm, so a large tone pumps them
* with a time constant near 110 ns at fast_cold, 150 ns at tt, 220 ns at slow_hot and 240 ns at
* slow_cold. Read 8 ns after a cold start, the gain at -8 dBm at tt was 0.65 dB high.
* Each level is held for the slowest corner whose crossing it brackets: -10 and -8 dBm for
* slow_cold, -12 dBm for slow_hot and -6 dBm for fast_cold. The levels below -12 dBm and the
* top one only have to stay under or go past 1 dB, so they are short, and their printed gains read
* up to 0.11 dB (-16 dBm) and 0.29 dB (-4 dBm) high at slow_cold.
* The sweep stops at -4 dBm, where the gain is down 2.3 dB at fast_cold, the highest crossing.
* Levels above it took up to twice the time points a nanosecond, because the truncation error
* control shortens the step there.
.param first=40n low=50n mid=100n rise=2n
.param h12=500n h10=650n h8=650n h6=350n h4=150n
* level_offset raises every level by that many dB, for a deck whose source feeds two halves.
.func emf(dbm) {sqrt(0.4*10^((dbm + level_offset)/10))}
.param t1={first} t2={t1+low} t3={t2+low} t4={t3+mid} t5={t4+h12} t6={t5+h10} t7={t6+h8}
.param t8={t7+h6} t9={t8+h4}
venv env 0 pwl(0 {emf(-35)} {t1} {emf(-35)}
+ {t1+rise} {emf(-25)} {t2} {emf(-25)}
+ {t2+rise} {emf(-20)} {t3} {emf(-20)}
+ {t3+rise} {emf(-16)} {t4} {emf(-16)}
+ {t4+rise} {emf(-12)} {t5} {emf(-12)}
+ {t5+rise} {emf(-10)} {t6} {emf(-10)}
+ {t6+rise} {emf(-8)} {t7} {emf(-8)}
+ {t7+rise} {emf(-6)} {t8} {emf(-6)}
+ {t8+rise} {emf(-4)} {t9} {emf(-4)})
vs src mid dc 0 ac 1
btone mid 0 v = v(env)*sin(2*pi*1e9*time)
