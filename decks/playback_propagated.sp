* playback_propagated.sp  direct T_TH and propagated width of {{cell}} pin {{pin}}, side {{side}}, {{polarity}} input
* ---------------------------------------------------------------------------
* Signoff's header sets the corner (.temp, vdd) and its netlist the cells.

.include {{header}}
.include {{netlist}}

.param t_in=5e-9 flip=0
.param pol={{pol}} t_edge_in={{t_edge}} c_out_load={{c_out}} t_start={{start}}

* ---------------------------------------------------------------------------
* Input trapezoid
* ---------------------------------------------------------------------------
* Both edges rise at 0.8 vdd per t_edge_in and t_in lies between the vdd/2
* crossings, so a pulse shorter than 1.25 t_edge_in turns back below the rail.
* The top lasts at least 1 fs to keep the PWL times rising.
.param ramp_slope={0.8*vdd/t_edge_in}
.param pulse_peak={min(vdd, vdd/2 + ramp_slope*t_in/2)}
.param climb={pulse_peak/ramp_slope}
.param top_hold={max(t_in + vdd/ramp_slope - 2*climb, 1e-15)}
.param rest_level={(1-pol)/2*vdd + flip*pol*vdd}

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
{{side_sources}}
vrest pin_rest 0 {rest_level}
vpulse {{pin_node}} pin_rest pwl(0 0 {t_start} 0 {t_start+climb} {pol*pulse_peak} {t_start+climb+top_hold} {pol*pulse_peak} {t_start+2*climb+top_hold} 0)
xdut {{dut_nodes}} {{cell}} m=1
cout y 0 {c_out_load}

.control

* ---------------------------------------------------------------------------
* Operating points at both levels of the pin
* ---------------------------------------------------------------------------
op
let supply = v(vdd)
let level = v(y)
set supply_v = "$&supply"
set rest_v = "$&level"
let half = supply / 2
set half_v = "$&half"
if level gt half
  set high = 1
  let recover = supply * (1 - {{recovery_share}})
else
  set high = 0
  let recover = supply * {{recovery_share}}
end
set recover_v = "$&recover"
let low_mark = supply * {{edge_share}}
let high_mark = supply * (1 - {{edge_share}})
set low_mark_v = "$&low_mark"
set high_mark_v = "$&high_mark"
destroy all

alterparam flip = 1
reset
op
let level = v(y)
set flipped_v = "$&level"
if level gt $half_v
  set flipped_high = 1
else
  set flipped_high = 0
end
destroy all
alterparam flip = 0
echo "@pp op vdd=$supply_v rest=$rest_v flipped=$flipped_v"

set sensitised = 1
if $high = $flipped_high
  set sensitised = 0
  echo "@pp insensitive"
end

if $sensitised = 1

* ---------------------------------------------------------------------------
* T_TH bisection in log T_IN
* ---------------------------------------------------------------------------
  set lower = {{t_low}}
  set upper = {{t_high}}
  set probe = {{t_high}}
  set passes = 0
  set step = 0
  while $step < {{steps}}
    alterparam t_in = $probe
    reset
    let stop = {{start}} + $probe + 1.25 * {{t_edge}} + {{settle}}
    set stop_v = "$&stop"
    tran {{tstep}} $stop_v
    let last = time[length(time) - 1]
    echo "@pp tran reached=$&last stop=$stop_v"
    if $high = 1
      meas tran extreme min v(y)
      let passed = extreme lt $half_v
    else
      meas tran extreme max v(y)
      let passed = extreme gt $half_v
    end
    set passed_v = "$&passed"
    destroy all

    * the first run is the upper end alone
    if $step = 0
      set passes = "$passed_v"
      if $passed_v = 0
        break
      end
    else
      if $passed_v = 1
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
  echo "@pp threshold passes_at_top=$passes lower=$lower upper=$upper"

* ---------------------------------------------------------------------------
* Points
* ---------------------------------------------------------------------------
* The first {{mu_count}} entries are multiples of the direct T_TH, the rest
* absolute widths in seconds.  A multiple is skipped when T_TH is filtered or
* the width would lie above {{t_high}} s.
  set index = 0
  foreach entry_v {{point_list}}
    set run = 0
    if $index < {{mu_count}}
      if $passes = 1
        let width = $entry_v * $upper
        if width le {{t_high}}
          set width_v = "$&width"
          set run = 1
        end
        destroy all
      end
    else
      set width_v = "$entry_v"
      set run = 1
    end

    if $run = 1
      alterparam t_in = $width_v
      let stop = {{start}} + $width_v + 1.25 * {{t_edge}} + {{settle}}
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
        echo "@pp tran reached=$&last stop=$stop_v"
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

      * excursion, vdd/2 crossings and, on a full swing, the 10 % to 90 % edges
      set crossed = 0
      set full = 0
      set first_v = 0
      set second_v = 0
      set lead_start_v = 0
      set lead_end_v = 0
      set trail_start_v = 0
      set trail_end_v = 0
      if $high = 1
        meas tran extreme min v(y)
        let beyond_half = extreme lt $half_v
        let beyond_full = extreme lt $low_mark_v
      else
        meas tran extreme max v(y)
        let beyond_half = extreme gt $half_v
        let beyond_full = extreme gt $high_mark_v
      end
      set extreme_v = "$&extreme"
      if $recovered = 1
        set crossed = "$&beyond_half"
        set full = "$&beyond_full"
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
      if $full = 1
        if $high = 1
          meas tran lead_start when v(y)=$high_mark_v fall=1
          meas tran lead_end when v(y)=$low_mark_v fall=1
          meas tran trail_start when v(y)=$low_mark_v rise=1
          meas tran trail_end when v(y)=$high_mark_v rise=1
        else
          meas tran lead_start when v(y)=$low_mark_v rise=1
          meas tran lead_end when v(y)=$high_mark_v rise=1
          meas tran trail_start when v(y)=$high_mark_v fall=1
          meas tran trail_end when v(y)=$low_mark_v fall=1
        end
        set lead_start_v = "$&lead_start"
        set lead_end_v = "$&lead_end"
        set trail_start_v = "$&trail_start"
        set trail_end_v = "$&trail_end"
      end
      echo "@pp point index=$index t_in=$width_v stop=$stop_v attempts=$attempt recovered=$recovered extreme=$extreme_v crossed=$crossed first=$first_v second=$second_v full=$full lead_start=$lead_start_v lead_end=$lead_end_v trail_start=$trail_start_v trail_end=$trail_end_v"
      destroy all
    else
      echo "@pp skip index=$index"
    end
    let next = $index + 1
    set index = "$&next"
    destroy all
  end
end
echo "@pp done"
.endc

.end
