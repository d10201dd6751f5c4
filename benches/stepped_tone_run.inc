.control
set wr_singlescale
set wr_vecnames
* The stop is t9. A 100 ps step reads the gain from -12 to -6 dBm 0.015 to 0.03 dB lower than a
* 50 ps step, and the shorter holds leave more of the pumping, which reads high. Against the 50 ps
* bench with 800 ns holds, the P1dB moved by -0.06 dB at tt, +0.02 dB at slow_hot, 0.00 dB at
* slow_cold and +0.03 dB at fast_cold, in signoff sim runs on the extraction of commit 5aca430.
save v(env) v(rfin) v(rfout)
tran 100p 2540n 0 100p
wrdata p1db.dat v(env) v(rfin) v(rfout)
.endc
