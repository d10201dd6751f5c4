* kasplen test case: RC divider driven by a 1 GHz tone, written to divider.dat
* H = 1 / (2 + j w R C), R = 1k, C = 0.1p: |H| = 1/sqrt(4 + (2 pi 1e9 1e-10)^2)
VIN rfin 0 dc 0 sin(0 0.1 1e9)
R1 rfin rfout 1k
R2 rfout 0 1k
C1 rfout 0 0.1p
.control
set wr_singlescale
set wr_vecnames
tran 20p 5n
wrdata divider.dat v(rfin) v(rfout)
.endc
.end
