* generated_trace.ctl  single strikes, waveforms written to files
* ---------------------------------------------------------------------------
set points = 0
foreach let_v {{lets}}

  * operating point and struck drain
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
  set vout_v = "$&vout"
  if vout > vhalf
    set state = 1
    set drain = 1
  else
    set state = 0
    set drain = -1
  end
  destroy all
  alterparam drain = $drain

  alterparam let = $let_v
  reset
  option temp = {{temp}}
  tran {{step}} {{stop}}
  let tend = time[length(time) - 1]
  echo "@ws tran tend=$&tend tstop={{stop}}"
  let delivered = @bnode_n[i] + @bnode_p[i]
  wrdata trace-$points v(y) v(res) delivered
  echo "@ws point let=$let_v state=$state vout=$vout_v drain=$drain file=trace-$points"
  let count = $points + 1
  set points = "$&count"
  destroy all
end
echo "@ws end points=$points"
