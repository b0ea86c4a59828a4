* row cl={{cl}} vdd={{vdd}} temp={{temp}}
alterparam vdd = {{vdd}}
alterparam cl = {{cl_farad}}
alterparam let = 0
alterparam rclamp = 1e12
alterparam clampv = 0
reset
option temp = {{temp}}
op
let vout = v(y)
let vhalf = {{vdd}} / 2
set vhalf_v = "$&vhalf"
set vout_v = "$&vout"
if vout > vhalf
  set state = 1
  set drain = 1
  set clamp_level = 0
  let recover = {{vdd}} * (1 - {{recovery_share}})
else
  set state = 0
  set drain = -1
  set clamp_level = {{vdd}}
  let recover = {{vdd}} * {{recovery_share}}
end
set recover_v = "$&recover"
destroy all
alterparam drain = $drain

* restoring current, y held at the struck drain's rail through 1 ohm
alterparam rclamp = 1
alterparam clampv = $clamp_level
reset
option temp = {{temp}}
op
let irest = abs(v(y) - v(clamp))
set irest_v = "$&irest"
destroy all
alterparam rclamp = 1e12
alterparam clampv = 0

foreach let_v {{lets}}
  alterparam let = $let_v
  let stop = {{stop_base}} + {{stop_margin}} * $let_v * {{charge_per_let_c}} / $irest_v
  set stop_v = "$&stop"
  let empty = {{empty_share}} * $let_v * {{charge_per_let_c}} / {{reservoir_cap}}
  set empty_v = "$&empty"

  * A run ends once y is back within the recovery share of its rail and the
  * reservoir is empty; one that is not back by its stop time is run once
  * more at twice the stop time, then the deck fails.
  set attempt = 1
  set recovered = 0
  while $recovered = 0
    if $stop_v > {{long_run}}
      set step_v = {{long_step}}
      set method_v = {{long_method}}
    else
      set step_v = {{step}}
      set method_v = trap
    end
    reset
    option temp = {{temp}}
    option method = $method_v
    delete all
    if $state = 1
      stop when v(y) > $recover_v when v(res) < $empty_v when time > {{settle}}
    else
      stop when v(y) < $recover_v when v(res) < $empty_v when time > {{settle}}
    end
    tran $step_v $stop_v
    let tend = time[length(time) - 1]
    let vend = v(y)[length(time) - 1]
    if $state = 1
      echo "@ws tran tend=$&tend tstop=$stop_v vend=$&vend stop_above=$recover_v"
      let back = vend ge $recover_v
    else
      echo "@ws tran tend=$&tend tstop=$stop_v vend=$&vend stop_below=$recover_v"
      let back = vend le $recover_v
    end
    set recovered = "$&back"
    if $recovered = 1
      break
    end
    if $attempt = 2
      break
    end
    destroy all
    let longer = 2 * $stop_v
    set stop_v = "$&longer"
    set attempt = 2
  end

  if $recovered = 0
    echo "@ws unrecovered cl={{cl}} vdd={{vdd}} temp={{temp}} let=$let_v tstop=$stop_v"
  else

    * width between the two vdd/2 crossings; none is no SET
    meas tran vlow min v(y)
    meas tran vhigh max v(y)
    if $state = 1
      let crossed = vlow lt $vhalf_v
    else
      let crossed = vhigh gt $vhalf_v
    end
    set crossed_v = "$&crossed"
    set first_v = 0
    set second_v = 0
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
    end
    echo "@ws point cl={{cl}} vdd={{vdd}} temp={{temp}} state=$state vout=$vout_v drain=$drain let=$let_v irest=$irest_v stop=$stop_v attempts=$attempt crossed=$crossed_v first=$first_v second=$second_v"
  end
  let count = $points + 1
  set points = "$&count"
  destroy all
end
