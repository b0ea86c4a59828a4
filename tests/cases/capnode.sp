* capnode.sp  capacitor-only node held at a rail
.subckt ws_capnode Y A VDD VSS
cnode Y VSS {{capacitance}}
rhold Y {{rail}} 1e15
.ends
