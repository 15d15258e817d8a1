sleep leakage of the hold latch in both states, the isolation gate and the header
.include ../cells/dout_hold.sp
.include ../cells/iso_and.sp
.include ../cells/header.sp

* each circuit on its own supply, with the periphery's nets at 0 V as they sit after the discharge
vlow low 0 0
vhigh high 0 {vdd}
vhold_low hold_low_vdd 0 {vdd}
vhold_high hold_high_vdd 0 {vdd}
viso iso_vdd 0 {vdd}
vheader header_vdd 0 {vdd}
vrail rail 0 0

* latches closed, one holding DOUT low as in the sleep testbench, one holding it high
xhold_low low low dout_low hold_low_vdd 0 dout_hold
xhold_high low low dout_high hold_high_vdd 0 dout_hold
.nodeset v(dout_low)=0 v(xhold_low.store)={vdd} v(dout_high)={vdd} v(xhold_high.store)=0

* isolation gate with iso high
xiso low high hold_en iso_vdd 0 iso_and

* header off, with the rail discharged
xheader high header_vdd rail 0 header

.op
.control
run
let hold_low_na = -1e9 * i(vhold_low)
let hold_high_na = -1e9 * i(vhold_high)
let iso_na = -1e9 * i(viso)
let header_na = -1e9 * i(vheader)

* the three cells as the macro holds them, with all sixteen outputs low as in the sleep
* testbench, and all high
let total_low_na = header_na + iso_na + 16 * hold_low_na
let total_high_na = header_na + iso_na + 16 * hold_high_na
let top = v(high)
let states_ok = (v(dout_low) lt 0.1 * top) and (v(dout_high) gt 0.9 * top) and (v(hold_en) lt 0.1 * top)
echo "hold_low_na = $&hold_low_na"
echo "hold_high_na = $&hold_high_na"
echo "iso_na = $&iso_na"
echo "header_na = $&header_na"
echo "total_low_na = $&total_low_na"
echo "total_high_na = $&total_high_na"
echo "states_ok = $&states_ok"
.endc
.end
