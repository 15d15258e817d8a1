new clock gate alone: close, wake with sleep just after a rising edge, reopen by reset in a high phase

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* clock, 50 mhz, rising edges at 10 ns + k 20 ns
vclk clk_drive 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_drive clk 1k

* sleep rises and falls 0.5 ns after rising edges; reset_n falls in a high phase and rises in a low one
vsleep sleep_drive 0 pwl(0 0 30.45n 0 30.55n {vdd} 110.45n {vdd} 110.55n 0 150.45n 0 150.55n {vdd})
rsleep sleep_drive sleep 1k
vreset_n reset_drive 0 pwl(0 {vdd} 174.95n {vdd} 175.05n 0 214.95n 0 215.05n {vdd})
rreset_n reset_drive reset_n 1k

* gate, closed by sleep on the gated clock's falling edge
xreopen reopen_n sleep reset_n clk vdd vss sg13g2_a21o_1
xinvert falling gclk vdd vss sg13g2_inv_1
xstate closed open falling sleep reopen_n vdd vss sg13g2_dfrbp_1
xand gclk clk open vdd vss sg13g2_and2_1

* clock tree root
xroot gclk_tree gclk vdd vss sg13g2_buf_4
cload gclk_tree 0 20f

.save v(gclk) v(clk) v(supply)
.tran 10p 260n

.control
run
let half = v(supply)[0] / 2
meas tran first_rise when v(gclk)=half rise=1
meas tran wake_rise when v(gclk)=half rise=3
meas tran reset_rise when v(gclk)=half rise=5
meas tran last_rise when v(gclk)=half rise=6
meas tran width1 trig v(gclk) val=half rise=1 targ v(gclk) val=half fall=1
meas tran width2 trig v(gclk) val=half rise=2 targ v(gclk) val=half fall=2
meas tran width3 trig v(gclk) val=half rise=3 targ v(gclk) val=half fall=3
meas tran width4 trig v(gclk) val=half rise=4 targ v(gclk) val=half fall=4
meas tran width5 trig v(gclk) val=half rise=5 targ v(gclk) val=half fall=5
meas tran width6 trig v(gclk) val=half rise=6 targ v(gclk) val=half fall=6
meas tran asleep_max max v(gclk) from=41n to=129n
meas tran reset_wait_max max v(gclk) from=161n to=189n
meas tran closed_max max v(gclk) from=221n to=260n
compose widths values $&width1 $&width2 $&width3 $&width4 $&width5 $&width6
compose closed values $&asleep_max $&reset_wait_max $&closed_max
let widest = vecmax(widths)
let narrowest = vecmin(widths)
let closed_v = vecmax(closed)
let first_ns = 1e9 * first_rise
let wake_ns = 1e9 * wake_rise
let reset_ns = 1e9 * reset_rise
let last_ns = 1e9 * last_rise
let widest_ns = 1e9 * widest
let narrowest_ns = 1e9 * narrowest
echo "gate_first_rise_ns = $&first_ns"
echo "gate_wake_rise_ns = $&wake_ns"
echo "gate_reset_rise_ns = $&reset_ns"
echo "gate_last_rise_ns = $&last_ns"
echo "gate_widest_ns = $&widest_ns"
echo "gate_narrowest_ns = $&narrowest_ns"
echo "gate_closed_max_v = $&closed_v"
.endc
.end
