* Crossings of the last run: T_OUT's two vdd/2 times and, on a full swing,
* the four 10 % and 90 % times with their mean edge.
set first_v = 0
set second_v = 0
set lead_a = 0
set lead_b = 0
set trail_a = 0
set trail_b = 0
set full_v = 0
set edge_v = 0
if $crossed_v = 1
  if $state = 1
    meas tran first when v(y)=$vhalf_v fall=1
    meas tran second when v(y)=$vhalf_v rise=1
  else
    meas tran first when v(y)=$vhalf_v rise=1
    meas tran second when v(y)=$vhalf_v fall=1
  end
  set first_v = "$&first"
  set second_v = "$&second"
  let full = swing ge {{full_swing}}
  set full_v = "$&full"
end
if $full_v = 1
  if $state = 1
    meas tran leada when v(y)=$high_v fall=1
    meas tran leadb when v(y)=$low_v fall=1
    meas tran traila when v(y)=$low_v rise=1
    meas tran trailb when v(y)=$high_v rise=1
  else
    meas tran leada when v(y)=$low_v rise=1
    meas tran leadb when v(y)=$high_v rise=1
    meas tran traila when v(y)=$high_v fall=1
    meas tran trailb when v(y)=$low_v fall=1
  end
  set lead_a = "$&leada"
  set lead_b = "$&leadb"
  set trail_a = "$&traila"
  set trail_b = "$&trailb"
  let edge_now = ((leadb - leada) + (trailb - traila)) / 2
  set edge_v = "$&edge_now"
end
