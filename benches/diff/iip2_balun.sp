Kasplen differential IIP2 bench behind an imbalanced balun
* SUPPLY, PINS AND REFERENCE
* As benches/diff/fixture.inc, with the imbalanced balun in place of the ideal one
.include benches/fixture.inc
xmout2 ibias nref 0 0 sg13_lv_nmos w=64u l=2u ng=16
.include circuits/kasplen_diff.sp
vmeter vdd vdd_macro dc 0 ac 0
xdut rfinp rfinn rfoutp rfoutn ibias trim2 trim1 trim0 pd vdd_macro 0 kasplen_diff
.include benches/diff/balun_imbalance.inc
.include benches/trim_search.inc

* DRIVE AT THE HALVES
* The balun's imbalance is set into 50 ohm. The halves are not 50 ohm, so the drive that they get
* is read here at the trimmed code, as the ratio of RFINP to -RFINN at both tones and between them.
.control
echo "imbalance_db = $&imbalance_db"
echo "imbalance_deg = $&imbalance_deg"
ac lin 3 2e9 2.1e9
let drive = -v(rfinp)/v(rfinn)
let drive_db = db(drive)
let drive_deg = -180/pi*cph(drive)
let drive_db_2g0 = drive_db[0]
let drive_db_2g05 = drive_db[1]
let drive_db_2g1 = drive_db[2]
let drive_deg_2g0 = drive_deg[0]
let drive_deg_2g05 = drive_deg[1]
let drive_deg_2g1 = drive_deg[2]
echo "drive_db_2g0 = $&drive_db_2g0"
echo "drive_db_2g05 = $&drive_db_2g05"
echo "drive_db_2g1 = $&drive_db_2g1"
echo "drive_deg_2g0 = $&drive_deg_2g0"
echo "drive_deg_2g05 = $&drive_deg_2g05"
echo "drive_deg_2g1 = $&drive_deg_2g1"
save v(rfoutp) v(rfoutn)
.endc

.param tone_dbm=-25
.include benches/two_tone.inc

* EACH HALF ON ITS OWN
* Written from the two-tone's run, so that each half's products are read at the drive it had
.control
wrdata halves.dat v(src) v(rfoutp) v(rfoutn)
.endc
.end
