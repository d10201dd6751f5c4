* TRIM SEARCH
* Every code is simulated at 27 C and 1.2 V, and the code nearest 13 dB at 1 GHz is kept (a tie
* goes to the lower code). The deck is then reset to its own corner at that code.
.control
set num_threads=1
set trim_best = 0
set trim_err = 1e9
let trim_n = 0
while trim_n < 8
  set trim_c = "$&trim_n"
  alterparam code = $trim_c
  alterparam at27 = 1
  reset
  option temp=27
  ac lin 1 1e9 1e9
  let trim_g = db(v(rfout)/v(rfin))
  let trim_d = abs(trim_g - 13)
  echo "trim_gain_$trim_c = $&trim_g"
  if trim_d < $trim_err
    set trim_best = $trim_c
    set trim_err = "$&trim_d"
  end
  setplot const
  let trim_n = trim_n + 1
end
alterparam code = $trim_best
alterparam at27 = 0
reset
echo "trim_code = $trim_best"
.endc
