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
  set below_tin = "$hi"
  set above_tin = 0
  foreach mu_v {{mu_list}}
    let tin_node = $mu_v * $hi
    if tin_node > {{t_high}}
      break
    end
    set tin_v = "$&tin_node"
{{run}}
    {{measure}}
    let railed = ($swing_v ge {{rail_swing}}) and ($tin_v ge {{full_ramp}}) and ($full_v eq 1) and ($last_full eq 1) and (abs($edge_v - $last_edge) le {{settle_share}} * $edge_v) and (abs($swing_v - $last_swing) le {{settle_share}})
    set railed_v = "$&railed"
    echo "@ws point kind=node cout={{cout}} vdd={{vdd}} temp={{temp}} tedge={{tedge}} state=$state mu=$mu_v tin=$tin_v swing=$swing_v crossed=$crossed_v first=$first_v second=$second_v full=$full_v lead_a=$lead_a lead_b=$lead_b trail_a=$trail_a trail_b=$trail_b railed=$railed_v"
    let count = $points + 1
    set points = "$&count"
    set last_full = "$full_v"
    set last_edge = "$edge_v"
    set last_swing = "$swing_v"
    if $full_v = 1
      if $above_tin = 0
        set above_tin = "$tin_v"
        set f_swing = "$swing_v"
        set f_first = "$first_v"
        set f_second = "$second_v"
        set f_lead_a = "$lead_a"
        set f_lead_b = "$lead_b"
        set f_trail_a = "$trail_a"
        set f_trail_b = "$trail_b"
      end
    else
      if $above_tin = 0
        set below_tin = "$tin_v"
      end
    end
    destroy all
    if $railed_v = 1
      break
    end
  end

  * the least T_IN whose output swings fully, bisected between the last node
  * below a full swing (or T_TH) and the first node above it
  if $above_tin > 0
    set flo = "$below_tin"
    set fhi = "$above_tin"
    set fsteps = 0
    while $fsteps < {{full_steps}}
      let mid = sqrt($flo * $fhi)
      set tin_v = "$&mid"
{{run}}
      {{measure}}
      if $full_v = 1
        set fhi = "$tin_v"
        set f_swing = "$swing_v"
        set f_first = "$first_v"
        set f_second = "$second_v"
        set f_lead_a = "$lead_a"
        set f_lead_b = "$lead_b"
        set f_trail_a = "$trail_a"
        set f_trail_b = "$trail_b"
      else
        set flo = "$tin_v"
      end
      destroy all
      let next = $fsteps + 1
      set fsteps = "$&next"
    end
    let mu_full = $fhi / $hi
    set mu_full_v = "$&mu_full"
    echo "@ws point kind=full cout={{cout}} vdd={{vdd}} temp={{temp}} tedge={{tedge}} state=$state mu=$mu_full_v tin=$fhi t_lo=$flo swing=$f_swing crossed=1 first=$f_first second=$f_second full=1 lead_a=$f_lead_a lead_b=$f_lead_b trail_a=$f_trail_a trail_b=$f_trail_b railed=0"
    let count = $points + 1
    set points = "$&count"

    * the edge falls steeply just past T_90, so one more run a little above it
    let tin_knee = {{knee}} * $fhi
    if tin_knee le {{t_high}}
      set tin_v = "$&tin_knee"
{{run}}
      {{measure}}
      let mu_knee = $tin_v / $hi
      set mu_knee_v = "$&mu_knee"
      echo "@ws point kind=knee cout={{cout}} vdd={{vdd}} temp={{temp}} tedge={{tedge}} state=$state mu=$mu_knee_v tin=$tin_v swing=$swing_v crossed=$crossed_v first=$first_v second=$second_v full=$full_v lead_a=$lead_a lead_b=$lead_b trail_a=$trail_a trail_b=$trail_b railed=0"
      let count = $points + 1
      set points = "$&count"
      destroy all
    end
  end
end
