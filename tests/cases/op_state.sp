* op_state.sp  operating point of one cell at one static vector

.lib cornerMOSlv.lib mos_tt
.include cells.sp
.include load.sp
.temp 25

.param vdd={{vdd}}
vsupply vdd 0 {vdd}
{{inputs}}
xdut {{dut_nodes}} {{cell}}
xload load_out y vdd 0 ws_load_inv_1
cload y 0 2f

.control
op
let vout = v(y)
echo "@ws point vout=$&vout"
echo "@ws end points=1"
.endc

.end
