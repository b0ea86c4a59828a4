* generated_threshold.ctl  LET_TH bisection, one point a row
* ---------------------------------------------------------------------------
set points = 0
foreach cl_v {{cl_list}}
foreach vdd_v {{vdd_list}}
foreach temp_v {{temp_list}}

  * operating point and struck drain
  alterparam vdd = $vdd_v
  alterparam cl = {$cl_v * 1e-15}
  alterparam let = 0
  reset
  option temp = $temp_v
  op
  let vout = v(y)
  let vhalf = $vdd_v / 2
  set vhalf_v = "$&vhalf"
  set vout_v = "$&vout"
  if vout > vhalf
    set state = 1
    set drain = 1
    set stop_field = "stop_below=$vhalf_v"
  else
    set state = 0
    set drain = -1
    set stop_field = "stop_above=$vhalf_v"
  end
  destroy all
  alterparam drain = $drain

  * upper bracket end first; every run may end at its first crossing
  alterparam let = {{let_high}}
  reset
  option temp = $temp_v
  {{stop_when}}
  tran {{step}} {{stop}}
  let tend = time[length(time) - 1]
  let vend = v(y)[length(time) - 1]
  echo "@ws tran tend=$&tend tstop={{stop}} vend=$&vend $stop_field"
  meas tran vlow min v(y)
  meas tran vhigh max v(y)
  let vhalf = $vdd_v / 2
  if $state = 1
    let upset = vlow lt vhalf
  else
    let upset = vhigh gt vhalf
  end
  set set_high = "$&upset"
  destroy all

  set lo = {{let_low}}
  set hi = {{let_high}}
  if $set_high = 1
    set steps = 0
    while $steps < {{steps}}
      let mid = sqrt($lo * $hi)
      set mid_v = "$&mid"
      alterparam let = $mid_v
      reset
      option temp = $temp_v
      {{stop_when_inner}}
      tran {{step}} {{stop}}
      let tend = time[length(time) - 1]
      let vend = v(y)[length(time) - 1]
      echo "@ws tran tend=$&tend tstop={{stop}} vend=$&vend $stop_field"
      meas tran vlow min v(y)
      meas tran vhigh max v(y)
      let vhalf = $vdd_v / 2
      if $state = 1
        let upset = vlow lt vhalf
      else
        let upset = vhigh gt vhalf
      end
      if upset
        set hi = "$mid_v"
      else
        set lo = "$mid_v"
      end
      destroy all
      let next = $steps + 1
      set steps = "$&next"
    end
  end

  echo "@ws point cl=$cl_v vdd=$vdd_v temp=$temp_v state=$state vout=$vout_v drain=$drain set_high=$set_high let_lo=$lo let_hi=$hi"
  let count = $points + 1
  set points = "$&count"
  destroy all
end
end
end
echo "@ws end points=$points"
