* playback_qcrit.sp  direct critical charge of {{cell}} at {{vector}}, s_t={{s_t}} s_l={{s_l}}
* ---------------------------------------------------------------------------
* Signoff's header sets the corner (.temp, vdd, cl) and its netlist the cells.

.include {{header}}
.include {{netlist}}

.param charge=1e-18 polarity=1

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
{{inputs}}
xdut {{dut_nodes}} {{cell}} m={{s_t}}
xload load_out y vdd 0 {{load_cell}} m={{s_l}}
cload y 0 {cl}

* Charge in coulombs; positive polarity draws it out of y.
bstrike y 0 i = {polarity*charge/({{tau_fall}}-{{tau_rise}})} * (exp(-time/{{tau_fall}}) - exp(-time/{{tau_rise}}))

* ---------------------------------------------------------------------------
* Direct bisection
* ---------------------------------------------------------------------------
.control
op
let level = v(y)
let half = vdd / 2
set half_v = "$&half"
if level gt half
  set high = 1
else
  set high = 0
end
echo "@pb op vout=$&level"
destroy all

* toward 1 pushes y to the other rail
foreach toward 1 -1
  if $high = 1
    set push = $toward
  else
    let inverse = -1 * $toward
    set push = "$&inverse"
  end
  alterparam polarity = $push

  set lower = {{charge_low}}
  set upper = {{charge_high}}
  set probe = {{charge_high}}
  set upsets = 0
  set step = 0
  while $step < {{steps}}
    alterparam charge = $probe
    reset

    * the upset is decided at the first crossing of half, so a run may end
    * there; reset drops the condition, so it is set before every run
    delete all
    if $high = 1
      stop when v(y) < $half_v
    else
      stop when v(y) > $half_v
    end
    tran {{tstep}} {{tstop}}
    let last = time[length(time) - 1]
    let final = v(y)[length(time) - 1]
    echo "@pb tran reached=$&last stop={{tstop}} final=$&final half=$half_v high=$high"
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
  echo "@pb strike toward=$toward high=$high upsets_at_top=$upsets lower=$lower upper=$upper"
end
echo "@pb done"
.endc

.end
