* TRIM SEARCH
* Every code is simulated at 27 C and 1.2 V, and the code nearest 13 dB at 1 GHz is kept (a tie
* goes to the lower code). The deck is then reset to its own corner at that code.
* The search runs on the circuit as parsed, with ramp = 0, because its AC points take the
* operating point at t = 0, where a ramped deck has every source at zero. A deck must include it
* before it changes any parameter, and a deck that ramps sets ramp = 1 after this file.
* The codes are set by altering the supply and pin sources, with one reset at the end, because
* each reset parses the kit's models again (2 to 3 s on the differential macro with mismatch).
.control
set num_threads=1

* The counters live in the const plot, where each pass returns, so a deck that ran an analysis
* before the search must not leave them in that analysis's plot.
setplot const
set trim_best = 0
set trim_err = 1e9
set trim_low = 1e9
set trim_high = -1e9
let trim_valid = 0
let trim_n = 0
option temp=27
alter @vdd[pwl] = [ 0 1.2 100n 1.2 ]
while trim_n < 8
  set trim_c = "$&trim_n"
  let trim_v2 = 1.2*floor(trim_n/4)
  let trim_v1 = 1.2*(floor(trim_n/2) - 2*floor(trim_n/4))
  let trim_v0 = 1.2*(trim_n - 2*floor(trim_n/2))
  alter @vtrim2[pwl] = [ 0 $&trim_v2 100n $&trim_v2 ]
  alter @vtrim1[pwl] = [ 0 $&trim_v1 100n $&trim_v1 ]
  alter @vtrim0[pwl] = [ 0 $&trim_v0 100n $&trim_v0 ]
  ac lin 1 1e9 1e9
  let trim_g = db(v(rfout)/v(rfin))
  let trim_d = abs(trim_g - 13)
  echo "trim_gain_$trim_c = $&trim_g"
  if trim_d < $trim_err
    set trim_best = $trim_c
    set trim_err = "$&trim_d"
  end
  if trim_g < $trim_low
    set trim_low = "$&trim_g"
  end
  if trim_g > $trim_high
    set trim_high = "$&trim_g"
  end
  set trim_ok = 0
  if trim_g > -100
    if trim_g < 100
      set trim_ok = 1
    end
  end
  setplot const
  let trim_valid = trim_valid + $trim_ok
  let trim_n = trim_n + 1
end

* EQUAL OR MISSING GAINS
* Eight equal gains mean that the pins do not reach the macro at the search's operating point (a
* ramped deck at t = 0 is one case), and the pick would fall to code 0 by default.
let trim_spread = ($trim_high) - ($trim_low)
if trim_spread < 0.1
  echo "error: trim search: the eight codes give one gain ($trim_low to $trim_high dB)"
  quit 1
end
if trim_valid < 8
  echo "error: trim search: only $&trim_valid of 8 code gains are finite"
  quit 1
end

alterparam code = $trim_best
reset
echo "trim_code = $trim_best"
.endc
