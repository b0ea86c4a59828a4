* row cout={{cout}} vdd={{vdd}} temp={{temp}} tedge={{tedge}}
alterparam vdd = {{vdd}}
alterparam cout = {{cout_farad}}
alterparam tedge = {{tedge_s}}
alterparam pol = {{polarity}}
alterparam tin = {{t_high}}
reset
option temp = {{temp}}
op
let vout = v(y)
let vhalf = {{vdd}} / 2
set vhalf_v = "$&vhalf"
set vout_v = "$&vout"
if vout > vhalf
  set state = 1
  let recover = {{vdd}} * (1 - {{recovery_share}})
else
  set state = 0
  let recover = {{vdd}} * {{recovery_share}}
end
set recover_v = "$&recover"
let low_level = {{vdd}} * {{edge_share}}
let high_level = {{vdd}} * (1 - {{edge_share}})
set low_v = "$&low_level"
set high_v = "$&high_level"
destroy all

* threshold, upper bracket end first
set tin_v = {{t_high}}
{{run}}
set passed_high = "$crossed_v"
destroy all
set lo = {{t_low}}
set hi = {{t_high}}
if $passed_high = 1
  set steps = 0
  while $steps < {{steps}}
    let mid = sqrt($lo * $hi)
    set tin_v = "$&mid"
{{run}}
    if $crossed_v = 1
      set hi = "$tin_v"
    else
      set lo = "$tin_v"
    end
    destroy all
    let next = $steps + 1
    set steps = "$&next"
  end
end
echo "@ws point kind=threshold cout={{cout}} vdd={{vdd}} temp={{temp}} tedge={{tedge}} state=$state vout=$vout_v passed_high=$passed_high t_lo=$lo t_hi=$hi"
let count = $points + 1
set points = "$&count"

* widths at the common mu nodes, up to the first at which both ends reach their
* rails and the swing and edge have settled against the node before
if $passed_high = 1
  set last_full = 0
  set last_edge = 0
  set last_swing = 0
  foreach mu_v {{mu_list}}
    let tin_node = $mu_v * $hi
    if tin_node > {{t_high}}
      break
    end
    set tin_v = "$&tin_node"
{{run}}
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
      let full = $swing_v ge {{full_swing}}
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
    let railed = ($swing_v ge {{rail_swing}}) and ($tin_v ge {{full_ramp}}) and ($full_v eq 1) and ($last_full eq 1) and (abs($edge_v - $last_edge) le {{settle_share}} * $edge_v) and (abs($swing_v - $last_swing) le {{settle_share}})
    set railed_v = "$&railed"
    echo "@ws point kind=node cout={{cout}} vdd={{vdd}} temp={{temp}} tedge={{tedge}} state=$state mu=$mu_v tin=$tin_v swing=$swing_v crossed=$crossed_v first=$first_v second=$second_v full=$full_v lead_a=$lead_a lead_b=$lead_b trail_a=$trail_a trail_b=$trail_b railed=$railed_v"
    let count = $points + 1
    set points = "$&count"
    set last_full = "$full_v"
    set last_edge = "$edge_v"
    set last_swing = "$swing_v"
    destroy all
    if $railed_v = 1
      break
    end
  end
end
