* reset_temperature.sp  reset returns to the deck temperature
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells.sp
.temp 25

vsupply vdd 0 1.2
vinput  a   0 0.6
xdut    y a vdd 0 sg13g2_inv_1

.control
op
echo "@ws op step=deck temp=$temp current=$&vsupply#branch"

option temp = 125
op
echo "@ws op step=option temp=$temp current=$&vsupply#branch"

reset
op
echo "@ws op step=reset temp=$temp current=$&vsupply#branch"

option temp = 125
op
echo "@ws op step=again temp=$temp current=$&vsupply#branch"
.endc

.end
