* aborted_transient.sp  a transient that stops early still feeds meas
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells.sp
.temp 25

vsupply vdd 0 1.2
vinput  a   0 pulse(0 1.2 300p 20p 20p 300p 1n)
xdut    y a vdd 0 sg13g2_inv_1
cload   y 0 1f

.control
* Newton iterations cannot meet a relative tolerance of 1e-12 once the input
* edge at 300 ps starts to switch the cell. The step shrinks there until the
* transient aborts, which it does at the same time point on every run.
option reltol = 1e-12
tran 1p 1n
let tend = time[length(time) - 1]
let rows = length(time)
echo "@ws tran tend=$&tend tstop=1e-9 rows=$&rows"
meas tran vlow min v(y)
meas tran vhigh max v(y)
echo "@ws meas vlow=$&vlow vhigh=$&vhigh"
.endc

.end
