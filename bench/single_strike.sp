* single_strike.sp  one analysis of {{cell}} at {{vector}} per run
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells.sp

* Charge and load are written as the session deck's alterparam expressions,
* so both decks compute the same values.
.param vdd={{vdd}} cl={ {{cl}} * 1e-15 } q={ {{q}} * 1e-15 } dir={{dir}}
.param taur={{tau_rise}} tauf={{tau_fall}}
.temp {{temp}}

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
* Analysis
* ---------------------------------------------------------------------------
.control
if {{transient}} = 0

  * operating point
  op
  let vout = v(y)
  let vhalf = {{vdd}} / 2
  set vout_v = "$&vout"
  if vout > vhalf
    set state = 1
  else
    set state = 0
  end
  echo "@ws point vout=$vout_v state=$state"

else

  * one strike
  tran {{step}} {{stop}}
  let tend = time[length(time) - 1]
  echo "@ws tran tend=$&tend tstop={{stop}}"
  meas tran vlow min v(y)
  meas tran vhigh max v(y)
  let vhalf = {{vdd}} / 2
  if {{state}} = 1
    let upset = vlow lt vhalf
  else
    let upset = vhigh gt vhalf
  end
  echo "@ws point upset=$&upset"

end
echo "@ws end points=1"
.endc

.end
