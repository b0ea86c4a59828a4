* instance_multiplier.sp  m on a cell instance scales its devices
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells.sp
.temp 25

* separate supplies, so each cell's crowbar current is read alone
vsingle vsingle 0 1.2
vdouble vdouble 0 1.2
vinput  a       0 0.6
xsingle ysingle a vsingle 0 sg13g2_inv_1
xdouble ydouble a vdouble 0 sg13g2_inv_1 m=2

.control
op
echo "@ws op single=$&vsingle#branch double=$&vdouble#branch out_single=$&v(ysingle) out_double=$&v(ydouble)"
.endc

.end
