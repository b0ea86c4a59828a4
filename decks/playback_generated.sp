* playback_generated.sp  direct LET_TH and generated width of {{cell}} at {{vector}}, s_t={{s_t}} s_l={{s_l}}
* ---------------------------------------------------------------------------
* Signoff's header sets the corner (.temp, vdd, cl) and its netlist the cells.

.include {{header}}
.include {{netlist}}

.param let_strike=0 ndrain=0 pdrain=0 rclamp=1e12 clamp_level=0
.param qlet={{charge_per_let}} taur={{tau_rise}} tauf={{tau_fall}}

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
{{inputs}}
xdut {{dut_nodes}} {{cell}} m={{s_t}}
xload load_out y vdd 0 {{load_cell}} m={{s_l}}
cload y 0 {cl}

* y is clamped through rclamp = 1 ohm for the restoring current alone.
rclamp y clamp {rclamp}
vclamp clamp 0 {clamp_level}

* ---------------------------------------------------------------------------
* Bias-dependent strike (Kauppila et al. 2009)
* ---------------------------------------------------------------------------
* The deposited charge, qlet coulombs per unit LET, fills the reservoir res,
* which empties into y through the struck junction.  ndrain = 1 strikes the
* n-drain of a high y, pdrain = 1 the p-drain of a low y, and bdrain takes out
* of res what the node receives.
bdeposit 0 res i = {qlet*let_strike/(tauf-taur)} * (exp(-time/{tauf}) - exp(-time/{taur}))
cres res 0 {{reservoir_cap}}
rres res 0 1e12
bnode_n y 0 i = {ndrain} * v(res) / {{drain_res}} * tanh(v(y) / {{junction_limit}})
bnode_p vdd y i = {pdrain} * v(res) / {{drain_res}} * tanh((v(vdd) - v(y)) / {{junction_limit}})
bdrain res 0 i = v(res) / {{drain_res}} * ({ndrain} * tanh(v(y) / {{junction_limit}}) + {pdrain} * tanh((v(vdd) - v(y)) / {{junction_limit}}))

.control

* ---------------------------------------------------------------------------
* Operating point and struck drain
* ---------------------------------------------------------------------------
op
let level = v(y)
let supply = v(vdd)
let half = supply / 2
set half_v = "$&half"
set supply_v = "$&supply"
if level gt half
  set high = 1
  set collapsed = 0
  let recover = supply * (1 - {{recovery_share}})
else
  set high = 0
  set collapsed = "$supply_v"
  let recover = supply * {{recovery_share}}
end
set recover_v = "$&recover"
echo "@pg op vout=$&level vdd=$supply_v high=$high"
destroy all
if $high = 1
  alterparam ndrain = 1
else
  alterparam pdrain = 1
end

* restoring current, y held at the collapsed rail
alterparam rclamp = 1
alterparam clamp_level = $collapsed
reset
op
let current = abs(v(y) - v(clamp))
set restore_v = "$&current"
echo "@pg restore current=$restore_v"
destroy all
alterparam rclamp = 1e12
alterparam clamp_level = 0

* ---------------------------------------------------------------------------
* LET_TH bisection
* ---------------------------------------------------------------------------
set lower = {{let_low}}
set upper = {{let_high}}
set probe = {{let_high}}
set upsets = 0
set step = 0
while $step < {{steps}}
  alterparam let_strike = $probe
  reset
  tran {{tstep}} {{threshold_stop}}
  let last = time[length(time) - 1]
  echo "@pg tran reached=$&last stop={{threshold_stop}}"
  if $high = 1
    meas tran extreme min v(y)
    let flipped = extreme lt $half_v
  else
    meas tran extreme max v(y)
    let flipped = extreme gt $half_v
  end
  set flip_v = "$&flipped"
  destroy all

  * the first run is the upper end alone
  if $step = 0
    set upsets = "$flip_v"
    if $flip_v = 0
      break
    end
  else
    if $flip_v = 1
      set upper = "$probe"
    else
      set lower = "$probe"
    end
  end
  let middle = sqrt($lower * $upper)
  set probe = "$&middle"
  let next = $step + 1
  set step = "$&next"
end
echo "@pg threshold high=$high upsets_at_top=$upsets lower=$lower upper=$upper"

set found = 0
if $upsets = 1
  if $lower gt {{let_low}}
    set found = 1
  end
end

* ---------------------------------------------------------------------------
* Widths
* ---------------------------------------------------------------------------
* nu = 0 stands for the absolute LET.  A nu point is skipped when LET_TH is a
* mark or when nu * LET_TH lies above the study's top LET.
foreach nu_v {{nu_list}} 0
  set run = 0
  if $nu_v = 0
    set let_v = {{let_absolute}}
    set run = 1
  else
    if $found = 1
      let strike = $nu_v * $upper
      if strike le {{let_high}}
        set let_v = "$&strike"
        set run = 1
      end
      destroy all
    end
  end

  if $run = 1
    alterparam let_strike = $let_v
    let stop = {{stop_base}} + {{stop_margin}} * {{charge_per_let}} * $let_v / $restore_v
    set stop_v = "$&stop"
    destroy all

    * a run whose y is not back near its rail is repeated once, twice as long
    set attempt = 1
    set recovered = 0
    while $attempt < 3
      reset
      tran {{tstep}} $stop_v
      let last = time[length(time) - 1]
      let final = v(y)[length(time) - 1]
      echo "@pg tran reached=$&last stop=$stop_v"
      if $high = 1
        let back = final ge $recover_v
      else
        let back = final le $recover_v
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
      let next = $attempt + 1
      set attempt = "$&next"
    end

    * width between the two vdd/2 crossings, measured only where they exist
    set crossed = 0
    set first_v = 0
    set second_v = 0
    if $recovered = 1
      if $high = 1
        meas tran extreme min v(y)
        let flipped = extreme lt $half_v
      else
        meas tran extreme max v(y)
        let flipped = extreme gt $half_v
      end
      set crossed = "$&flipped"
    end
    if $crossed = 1
      if $high = 1
        meas tran first when v(y)=$half_v fall=1
        meas tran second when v(y)=$half_v rise=1
      else
        meas tran first when v(y)=$half_v rise=1
        meas tran second when v(y)=$half_v fall=1
      end
      set first_v = "$&first"
      set second_v = "$&second"
    end
    echo "@pg width nu=$nu_v let=$let_v stop=$stop_v attempts=$attempt recovered=$recovered crossed=$crossed first=$first_v second=$second_v"
    destroy all
  else
    echo "@pg skip nu=$nu_v"
  end
end
echo "@pg done"
.endc

.end
