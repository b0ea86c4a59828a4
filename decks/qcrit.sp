* qcrit.sp  critical charge of {{cell}} at {{vector}}, s_t={{s_t}} s_l={{s_l}}
* ---------------------------------------------------------------------------
* Rendered by wavestrike.measure.qcrit; one session sweeps every point.

.lib cornerMOSlv.lib mos_tt
.include cells.sp

.param vdd=1.2 cl=2e-15 q=1e-15 dir=1
.param taur={{tau_rise}} tauf={{tau_fall}}
.temp 25

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
{{inputs}}
xdut {{dut_nodes}} {{cell}} m={{s_t}}
{{load}}
cload y 0 {cl}

* Positive dir removes charge from y, as collected at an n-type drain.
bstrike y 0 i = {dir*q/(tauf-taur)} * (exp(-time/{tauf}) - exp(-time/{taur}))

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.control
set points = 0
foreach cl_v {{cl_list}}
foreach vdd_v {{vdd_list}}
foreach temp_v {{temp_list}}

  * operating point
  alterparam vdd = $vdd_v
  alterparam cl = {$cl_v * 1e-15}
  alterparam q = 1e-18
  reset
  option temp = $temp_v
  op
  let vout = v(y)
  let vhalf = $vdd_v / 2
  set vhalf_v = "$&vhalf"
  set vout_v = "$&vout"
  if vout > vhalf
    set state = 1
  else
    set state = 0
  end
  destroy all

  * A transient may end at its first crossing of vhalf, because the upset is
  * decided there; the log line names the crossing so the parser can tell that
  * designed stop from an aborted run.  reset drops the stop condition, so it
  * is set again before every tran.
  if $state = 1
    set stop_field = "stop_below=$vhalf_v"
  else
    set stop_field = "stop_above=$vhalf_v"
  end

  * flip 1 strikes toward the other rail, flip -1 toward the node's own rail
  foreach flip 1 -1

    * strike direction from the output state
    if $state = 1
      let polarity = $flip
    else
      let polarity = -1 * $flip
    end
    set sign = "$&polarity"
    alterparam dir = $sign

    * upper bracket end first
    alterparam q = {{q_high}}e-15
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
    set upset_high = "$&upset"
    destroy all

    set lo = {{q_low}}
    set hi = {{q_high}}
    if $upset_high = 1
      set steps = 0
      while $steps < {{steps}}
        let mid = sqrt($lo * $hi)
        set mid_v = "$&mid"
        alterparam q = {$mid_v * 1e-15}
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

    echo "@ws point cl=$cl_v vdd=$vdd_v temp=$temp_v flip=$flip state=$state vout=$vout_v sign=$sign upset_high=$upset_high q_lo=$lo q_hi=$hi"
    let count = $points + 1
    set points = "$&count"
    destroy all
  end
end
end
end
echo "@ws end points=$points"
.endc

.end
