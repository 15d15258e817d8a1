controller current asleep with clk running, beside a lone lgcp_1 and a lone new clock gate

* supplies, one measured branch for each circuit
vsupply supply 0 {vdd}
rsupply supply rail 1
vcontroller rail vdd_controller 0
vlgcp rail vdd_lgcp 0
vgate rail vdd_gate 0
vground vss 0 0

* periphery rail held off
rvddp vddp 0 100

* clock, 50 mhz, rising edges at 10 ns + k 20 ns
vclk clk_drive 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk_controller clk_drive clk 1k
rclk_lgcp clk_drive clk_lgcp 1k
rclk_gate clk_drive clk_gate 1k

* controls: reset released at 25 ns, sleep high throughout for the controller
vlow low 0 0
vhigh high 0 {vdd}
vreset_n reset_drive 0 pwl(0 0 24.95n 0 25.05n {vdd})
rreset_n reset_drive reset_n 1k
rsleep high sleep 1k
ren low en 1k
rwe low we 1k
raddr0 low addr0 1k
raddr1 low addr1 1k
raddr2 low addr2 1k
raddr3 low addr3 1k
rdin0 low din0 1k
rdin1 low din1 1k
rdin2 low din2 1k
rdin3 low din3 1k
rdin4 low din4 1k
rdin5 low din5 1k
rdin6 low din6 1k
rdin7 low din7 1k
rdin8 low din8 1k
rdin9 low din9 1k
rdin10 low din10 1k
rdin11 low din11 1k
rdin12 low din12 1k
rdin13 low din13 1k
rdin14 low din14 1k
rdin15 low din15 1k

xcontroller clk reset_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8
+ din9 din10 din11 din12 din13 din14 din15 sleep a0 a1 a2 a3 wl_en pre_n wr d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15 sae_go clamp iso header_n ready vdd_controller vddp vss controller

* lone lgcp_1, closed
rgate_lgcp low gate_lgcp 1k
xlgcp gclk_lgcp clk_lgcp gate_lgcp vdd_lgcp vss sg13g2_lgcp_1
cload_lgcp gclk_lgcp 0 10f

* lone new gate, closed by sleep just after the rising edge at 30 ns
vsleep_gate sleep_gate_drive 0 pwl(0 0 30.45n 0 30.55n {vdd})
rsleep_gate sleep_gate_drive sleep_gate 1k
rreset_gate high reset_gate 1k
xreopen reopen_gate sleep_gate reset_gate clk_gate vdd_gate vss sg13g2_a21o_1
xinvert falling_gate gclk_gate vdd_gate vss sg13g2_inv_1
xstate closed_gate open_gate falling_gate sleep_gate reopen_gate vdd_gate vss sg13g2_dfrbp_1
xand gclk_gate clk_gate open_gate vdd_gate vss sg13g2_and2_1
cload_gate gclk_gate 0 10f

.save i(vcontroller) i(vlgcp) i(vgate) v(xcontroller.gated_clk) v(gclk_lgcp) v(gclk_gate)
+ v(clamp) v(header_n) v(ready)
.tran 20p 180n

.control
run
meas tran controller_avg avg i(vcontroller) from=140n to=180n
meas tran lgcp_avg avg i(vlgcp) from=140n to=180n
meas tran gate_avg avg i(vgate) from=140n to=180n
meas tran controller_gclk max v(xcontroller.gated_clk) from=140n to=180n
meas tran lgcp_gclk max v(gclk_lgcp) from=140n to=180n
meas tran gate_gclk max v(gclk_gate) from=140n to=180n
meas tran clamp_v find v(clamp) at=180n
meas tran header_n_v find v(header_n) at=180n
meas tran ready_v find v(ready) at=180n
let controller_ua = 1e6 * controller_avg
let lgcp_ua = 1e6 * lgcp_avg
let gate_ua = 1e6 * gate_avg
echo "controller_sleep_ua = $&controller_ua"
echo "lgcp_closed_ua = $&lgcp_ua"
echo "gate_closed_ua = $&gate_ua"
echo "controller_gated_clk_max_v = $&controller_gclk"
echo "lgcp_gclk_max_v = $&lgcp_gclk"
echo "gate_gclk_max_v = $&gate_gclk"
echo "clamp_v = $&clamp_v"
echo "header_n_v = $&header_n_v"
echo "ready_v = $&ready_v"
.endc

* the flow's netlist with a sense source for each cell on vdd, and their averages in a
* control section that runs after this one
.include ../build/flow/controller_cells.sp
.end
