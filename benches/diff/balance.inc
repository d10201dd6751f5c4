* BALANCE, MODE CONVERSION AND SUPPLY RIPPLE
* Three AC runs of one draw: the balun's differential drive, the common mode from the centre tap,
* and the ripple on the macro's VDD pin. Each band edge is a grid point.
.control
set num_threads=1

* DIFFERENTIAL DRIVE
* 100 MHz steps from 0.1 to 5 GHz
ac lin 50 1e8 5e9
let halves = v(rfoutp)/v(rfoutn)
let balance_gain = abs(db(halves))
let balance_phase = abs(180 - abs(ph(halves))*180/pi)
let a_dd = v(rfout)/v(rfin)
let gain_error = vecmax(balance_gain)
let phase_error = vecmax(balance_phase)
echo "balance_gain_db = $&gain_error"
echo "balance_phase_deg = $&phase_error"
set differential_plot = $curplot

* COMMON-MODE DRIVE
* The gain from the inputs' mean voltage to the differential output, over the differential gain.
* scikit-rf's mixed-mode waves refer the common mode to 25 ohm and read half this ratio.
alter vs acmag = 0
alter vcm acmag = 1
ac lin 50 1e8 5e9
let a_dc = v(rfout)/((v(rfinp) + v(rfinn))/2)
let conversion = db(a_dc/{$differential_plot}.a_dd)
let conversion_max = vecmax(conversion)
echo "conversion_db = $&conversion_max"

* SUPPLY RIPPLE
* 20 points a decade from 1 MHz, and 5 GHz on its own
alter vcm acmag = 0
alter vmeter acmag = 1
ac lin 1 5e9 5e9
let ripple_edge = db(v(rfout)/(v(vdd) - v(vdd_macro)))
set ripple_edge = "$&ripple_edge"
ac dec 20 1e6 5e9
let ripple = db(v(rfout)/(v(vdd) - v(vdd_macro)))
let ripple_max = vecmax(ripple)
if $ripple_edge > ripple_max
  let ripple_max = $ripple_edge
end
echo "supply_db = $&ripple_max"
alter vmeter acmag = 0
alter vs acmag = 1
.endc
