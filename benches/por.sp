* por: power-on reset on a 1 us and a 1 ms supply ramp
.param vdd=1.8
.param tramp=1u

* supply up in tramp, held for two, down in tramp
Vdd vdd 0 PWL(0 0 {tramp} {vdd} {3*tramp} {vdd} {4*tramp} 0)
Xdut vdd 0 por_n por
* controller input
Cpor por_n 0 5f

.save v(vdd) v(por_n) i(vdd)

.control
* 1 us ramp
echo "por: 1 us ramp"
tran 1n 3u 0 1n
let above = v(por_n) - 0.5*v(vdd)
let ratio = v(por_n)/(v(vdd) + 1e-9)
meas tran top_fast find v(vdd) at=2u

* Start each crossing at -1, because a meas that finds nothing keeps the old value.
let t_rise_fast = -1
meas tran t_rise_fast when above=0 rise=last to=2u
let end_fast = top_fast
if t_rise_fast > 0
  meas tran trip_fast find v(vdd) at=$&t_rise_fast
  echo "trip_fast_v = $&trip_fast"
  let end_fast = trip_fast - 0.05
end

* Check the hold from 0.6 V to 50 mV below the release (the whole ramp without one).
let from_fast = 0.6/top_fast*1u
let to_fast = end_fast/top_fast*1u
meas tran low_fast max ratio from=$&from_fast to=$&to_fast
echo "low_max_fast = $&low_fast"

* 1 ms ramp, up and down
echo "por: 1 ms ramp"
alterparam tramp=1m
reset
tran 1u 4m 0 1u
let above = v(por_n) - 0.5*v(vdd)
let ratio = v(por_n)/(v(vdd) + 1e-9)
meas tran top_slow find v(vdd) at=2m

let t_rise_slow = -1
meas tran t_rise_slow when above=0 rise=last to=2m
let end_slow = top_slow
if t_rise_slow > 0
  meas tran trip_slow find v(vdd) at=$&t_rise_slow
  echo "trip_slow_v = $&trip_slow"
  let end_slow = trip_slow - 0.05
end

let from_slow = 0.6/top_slow*1m
let to_slow = end_slow/top_slow*1m
meas tran low_slow max ratio from=$&from_slow to=$&to_slow
echo "low_max_slow = $&low_slow"

* Take the supply current late in the hold, settled.
meas tran iq avg i(vdd) from=2.5m to=3m
let iq_ua = -iq*1e6
echo "iq_ua = $&iq_ua"

* Find the reset again on the way down.
let t_fall = -1
meas tran t_fall when above=0 fall=1 from=3m
if t_fall > 0
  meas tran fall_at find v(vdd) at=$&t_fall
  echo "fall_v = $&fall_at"
  if t_rise_slow > 0
    let hyst = trip_slow - fall_at
    echo "hyst_v = $&hyst"
  end
end
.endc
.end
