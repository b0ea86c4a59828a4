* alterparam_reset.sp  alterparam waits for reset
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells.sp
.param vdd=1.2
.temp 25

vsupply vdd 0 {vdd}
vinput  a   0 0
xdut    y a vdd 0 sg13g2_inv_1

.control
op
echo "@ws op step=deck supply=$&v(vdd) output=$&v(y)"

set vdd_v = 0.9
alterparam vdd = $vdd_v
op
echo "@ws op step=alter supply=$&v(vdd) output=$&v(y)"

reset
op
echo "@ws op step=reset supply=$&v(vdd) output=$&v(y)"
.endc

.end
