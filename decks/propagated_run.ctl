    alterparam tin = $tin_v
    let inputend = {{start}} + $tin_v + 1.25 * {{tedge_s}}
    set inputend_v = "$&inputend"
    let stop = inputend + {{settle}}
    set stop_v = "$&stop"

    * A run ends once the input is over and y is back within the recovery
    * share of its rail; one not back by its stop time runs once more at
    * twice the stop time, then the deck fails.
    set attempt = 1
    set recovered = 0
    while $recovered = 0
      reset
      option temp = {{temp}}
      delete all
      if $state = 1
        stop when v(y) > $recover_v when time > $inputend_v
      else
        stop when v(y) < $recover_v when time > $inputend_v
      end
      tran {{step}} $stop_v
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
      echo "@ws unrecovered cout={{cout}} vdd={{vdd}} temp={{temp}} tedge={{tedge}} tin=$tin_v tstop=$stop_v"
    end

    * excursion from the resting rail, and whether it passed vdd/2
    meas tran vlow min v(y)
    meas tran vhigh max v(y)
    if $state = 1
      let swing = ({{vdd}} - vlow) / {{vdd}}
    else
      let swing = vhigh / {{vdd}}
    end
    set swing_v = "$&swing"
    let crossed = swing gt 0.5
    set crossed_v = "$&crossed"
