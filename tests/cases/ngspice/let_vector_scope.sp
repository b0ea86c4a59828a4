* let_vector_scope.sp  let vectors stay in their plot, set variables persist
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells.sp
.temp 25

vsupply vdd 0 1.2
vinput  a   0 pulse(0 1.2 100p 20p 20p 300p 1n)
xdut    y a vdd 0 sg13g2_inv_1

.control
tran 1p 200p
let peak = maximum(v(y))
set kept = "$&peak"
echo "@ws scope step=first plot=$curplot peak=$&peak kept=$kept"

* The bare name fails to resolve in tran2 and ngspice prints an error for it.
tran 1p 200p
echo "@ws scope step=second plot=$curplot peak=$&peak kept=$kept older=$&tran1.peak"
.endc

.end
