* IDEAL BALUN
* The deck drives node src. The one 50-ohm source resistor is the only source noise, through a
* noiseless transformer with k = 1: a 10 uH primary keeps it flat down to 10 MHz, and the
* centre-tapped secondary of two 5 uH windings gives 1:2 in impedance, 100 ohm differential.
rs src pri 50
lpri pri 0 10u
lsecp secp ct 5u
lsecn ct secn 5u
kpri_p lpri lsecp 1
kpri_n lpri lsecn 1
ksec lsecp lsecn 1
* the centre tap at VSS, through a source that drives the common mode
vcm ct 0 dc 0 ac 0
cblkp secp rfinp 1n
cblkn secn rfinn 1n

* MIXER LOAD
cmixp rfoutp 0 250f
rmixp rfoutp 0 2k
cmixn rfoutn 0 250f
rmixn rfoutn 0 2k

* DIFFERENTIAL PROBES
* Noiseless and without load, so that the single-ended benches' reads of v(rfout)/v(rfin) give
* the differential gain.
ein rfin 0 rfinp rfinn 1
eout rfout 0 rfoutp rfoutn 1
