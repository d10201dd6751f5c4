* IMBALANCED BALUN
* The balun of balun.inc with an amplitude imbalance of imbalance_db (RFINP larger) and a phase
* imbalance of imbalance_deg at 2.05 GHz (RFINP lagging). Both are zero unless the deck or an `at`
* sets them, and then the circuit is that of balun.inc. It stays reciprocal and noiseless.
.param imbalance_db=0 imbalance_deg=0
.csparam imbalance_db={imbalance_db}
.csparam imbalance_deg={imbalance_deg}

* AMPLITUDE
* The windings are scaled by (1 +- e/2)^2, so their voltages stand in the ratio 10^(A/20), with
* e = 2 (r - 1) / (r + 1), and their series sum stays 20 uH, the 1:2 of balun.inc.
.param balun_ratio={10^(imbalance_db/20)}
.param balun_e={2*(balun_ratio - 1)/(balun_ratio + 1)}
rs src pri 50
lpri pri 0 10u
lsecp secp ct {5u*(1 + balun_e/2)^2}
lsecn ct secn {5u*(1 - balun_e/2)^2}
kpri_p lpri lsecp 1
kpri_n lpri lsecn 1
ksec lsecp lsecn 1
vcm ct 0 dc 0 ac 0

* PHASE
* One low-pass pi section on the lagging side, matched to 50 ohm at 2.05 GHz with an electrical
* length of |imbalance_deg|, and one of zero length (0 H, 0 F) on the other. Into 50 ohm the
* section lags by 0.976 and 1.025 times its length at 2.0 and 2.1 GHz, as a short line would.
.param balun_w={2*3.141592653589793*2.05e9}
.param lag_p={max(imbalance_deg, 0)*3.141592653589793/180}
.param lag_n={max(-imbalance_deg, 0)*3.141592653589793/180}
cphp1 secp 0 {tan(lag_p/2)/(balun_w*50)}
lphp secp phsp {50*sin(lag_p)/balun_w}
cphp2 phsp 0 {tan(lag_p/2)/(balun_w*50)}
cphn1 secn 0 {tan(lag_n/2)/(balun_w*50)}
lphn secn phsn {50*sin(lag_n)/balun_w}
cphn2 phsn 0 {tan(lag_n/2)/(balun_w*50)}
cblkp phsp rfinp 1n
cblkn phsn rfinn 1n

* MIXER LOAD
cmixp rfoutp 0 250f
rmixp rfoutp 0 2k
cmixn rfoutn 0 250f
rmixn rfoutn 0 2k

* DIFFERENTIAL PROBES
ein rfin 0 rfinp rfinn 1
eout rfout 0 rfoutp rfoutn 1
