* propagated.sp  trapezoidal input pulse through {{title}}
* ---------------------------------------------------------------------------
* Rendered by wavestrike.measure.propagated; one session sweeps every row.

.lib cornerMOSlv.lib mos_tt
.include cells.sp

.param vdd=1.2 cout=3e-15 tin=1e-10 tedge=4e-11 pol=1
.param tstart={{start}}
.temp 25

* ---------------------------------------------------------------------------
* Input pulse
* ---------------------------------------------------------------------------
* Both edges have the slope 0.8 vdd / tedge, and tin lies between the two
* vdd/2 crossings.  A pulse shorter than the full ramp turns back below the
* rail.  flat keeps the PWL times rising where the pulse has no top.
.param slope={0.8*vdd/tedge}
.param peak={min(vdd, vdd/2 + slope*tin/2)}
.param ramp={peak/slope}
.param flat={max(tin + vdd/slope - 2*ramp, 1e-16)}
.param rest={(1-pol)/2*vdd}
.param top={rest + pol*peak}

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
{{fixture}}
cout y 0 {cout}

.save v(y) v({{pin_node}})

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
.control
set points = 0
{{sweep}}
echo "@ws end points=$points"
.endc

.end
