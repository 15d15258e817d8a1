controller d_cosim smoke test

.include ../levels/controller_cosim.sp

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* clock, 50 mhz, rising edges at 10 ns + k 20 ns
vclk clk_drive 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_drive clk 1k

* reset, then write row 5, read row 6, read row 3 on the sleep edge, wake, read row 3
vreset_n reset_n_drive 0 pwl(0 0 24.95n 0 25.05n {vdd})
rreset_n reset_n_drive reset_n 1k
ven en_drive 0 pwl(0 0 61.95n 0 62.05n {vdd})
ren en_drive en 1k
vwe we_drive 0 pwl(0 0 61.95n 0 62.05n {vdd} 101.95n {vdd} 102.05n 0)
rwe we_drive we 1k
vaddr0 addr0_drive 0 pwl(0 0 61.95n 0 62.05n {vdd} 101.95n {vdd} 102.05n 0 121.95n 0 122.05n {vdd})
raddr0 addr0_drive addr0 1k
vaddr1 addr1_drive 0 pwl(0 0 101.95n 0 102.05n {vdd})
raddr1 addr1_drive addr1 1k
vaddr2 addr2_drive 0 pwl(0 0 61.95n 0 62.05n {vdd} 121.95n {vdd} 122.05n 0)
raddr2 addr2_drive addr2 1k
vaddr3 addr3_drive 0 0
raddr3 addr3_drive addr3 1k
vsleep sleep_drive 0 pwl(0 0 121.95n 0 122.05n {vdd} 181.95n {vdd} 182.05n 0)
rsleep sleep_drive sleep 1k

* write data 0xa5c3, dropped to zero after the write
vdata_high data_high 0 pwl(0 {vdd} 101.95n {vdd} 102.05n 0)
vdata_low data_low 0 0
rdin0 data_high din0 1k
rdin1 data_high din1 1k
rdin2 data_low din2 1k
rdin3 data_low din3 1k
rdin4 data_low din4 1k
rdin5 data_low din5 1k
rdin6 data_high din6 1k
rdin7 data_high din7 1k
rdin8 data_high din8 1k
rdin9 data_low din9 1k
rdin10 data_high din10 1k
rdin11 data_low din11 1k
rdin12 data_low din12 1k
rdin13 data_high din13 1k
rdin14 data_low din14 1k
rdin15 data_high din15 1k

* controller
xcontroller clk reset_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8
+ din9 din10 din11 din12 din13 din14 din15 sleep a0 a1 a2 a3 wl_en pre_n wr d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15 sae_go clamp iso header_n ready vdd vss controller_cosim

* next stage load
cload_a0 a0 0 10f
cload_a1 a1 0 10f
cload_a2 a2 0 10f
cload_a3 a3 0 10f
cload_wl_en wl_en 0 10f
cload_pre_n pre_n 0 10f
cload_wr wr 0 10f
cload_d0 d0 0 10f
cload_d1 d1 0 10f
cload_d2 d2 0 10f
cload_d3 d3 0 10f
cload_d4 d4 0 10f
cload_d5 d5 0 10f
cload_d6 d6 0 10f
cload_d7 d7 0 10f
cload_d8 d8 0 10f
cload_d9 d9 0 10f
cload_d10 d10 0 10f
cload_d11 d11 0 10f
cload_d12 d12 0 10f
cload_d13 d13 0 10f
cload_d14 d14 0 10f
cload_d15 d15 0 10f
cload_sae_go sae_go 0 10f
cload_clamp clamp 0 10f
cload_iso iso 0 10f
cload_header_n header_n 0 10f
cload_ready ready 0 10f

.save v(vdd) v(clk) v(wl_en) v(pre_n) v(wr) v(sae_go) v(clamp) v(iso) v(header_n) v(ready) v(a0)
+ v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12)
+ v(d13) v(d14) v(d15)
.tran 20p 230n

.control
shell ln -sf "$ROOT/build/controller_cosim.vvp" controller_cosim.vvp
run

* edges at half supply
let clk_level = v(clk)/v(vdd)
let wl_en_level = v(wl_en)/v(vdd)
let pre_n_level = v(pre_n)/v(vdd)
let wr_level = v(wr)/v(vdd)
let sae_go_level = v(sae_go)/v(vdd)
let clamp_level = v(clamp)/v(vdd)
let iso_level = v(iso)/v(vdd)
let header_n_level = v(header_n)/v(vdd)
let ready_level = v(ready)/v(vdd)

* asleep from reset
meas tran header_n_at_5ns find header_n_level at=5n
meas tran clamp_at_5ns find clamp_level at=5n
meas tran iso_at_5ns find iso_level at=5n
meas tran ready_at_5ns find ready_level at=5n
meas tran pre_n_at_5ns find pre_n_level at=5n

* wake from reset, en refused on the release edge at 70 ns
meas tran header_n_fall_ns when header_n_level=0.5 fall=1
meas tran clamp_fall_ns when clamp_level=0.5 fall=1
meas tran iso_fall_ns when iso_level=0.5 fall=1
meas tran ready_rise_ns when ready_level=0.5 rise=1

* write at 90 ns
meas tran clk_rise_write_ns when clk_level=0.5 rise=5
meas tran wl_en_rise_ns when wl_en_level=0.5 rise=1
meas tran pre_n_rise_ns when pre_n_level=0.5 rise=1
meas tran wr_rise_ns when wr_level=0.5 rise=1
meas tran wl_en_fall_ns when wl_en_level=0.5 fall=1
meas tran pre_n_fall_ns when pre_n_level=0.5 fall=1
meas tran wr_fall_ns when wr_level=0.5 fall=1

* read at 110 ns
meas tran sae_go_rise_ns when sae_go_level=0.5 rise=1
meas tran sae_go_fall_ns when sae_go_level=0.5 fall=1

* read on the sleep edge at 130 ns, then sleep
meas tran sleep_read_rise_ns when sae_go_level=0.5 rise=2
meas tran sleep_read_fall_ns when sae_go_level=0.5 fall=2
meas tran clamp_rise_ns when clamp_level=0.5 rise=1
meas tran ready_fall_ns when ready_level=0.5 fall=1
meas tran header_n_rise_ns when header_n_level=0.5 rise=1

* wake at 190 ns, read at 210 ns
meas tran wake_header_n_fall_ns when header_n_level=0.5 fall=2
meas tran wake_clamp_fall_ns when clamp_level=0.5 fall=2
meas tran wake_ready_rise_ns when ready_level=0.5 rise=2
meas tran wake_wl_en_rise_ns when wl_en_level=0.5 rise=4
meas tran wl_en_high integ wl_en_level from=0 to=230n

* registered row during the write and data during the read
let write_row = 0
let read_row = 0
let data_in_read = 0
let weight = 1
foreach bit 0 1 2 3
  meas tran level find v(a$bit) at=95n
  let write_row = write_row + weight*(level gt 0.5*v(vdd)[0])
  meas tran level find v(a$bit) at=115n
  let read_row = read_row + weight*(level gt 0.5*v(vdd)[0])
  let weight = 2*weight
end
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level find v(d$bit) at=115n
  let data_in_read = data_in_read + weight*(level gt 0.5*v(vdd)[0])
  let weight = 2*weight
end

foreach name header_n_at_5ns clamp_at_5ns iso_at_5ns ready_at_5ns pre_n_at_5ns
  let value = $name
  echo "$name = $&value"
end
foreach name header_n_fall_ns clamp_fall_ns iso_fall_ns ready_rise_ns wl_en_rise_ns pre_n_rise_ns wr_rise_ns wl_en_fall_ns pre_n_fall_ns wr_fall_ns sae_go_rise_ns sae_go_fall_ns sleep_read_rise_ns sleep_read_fall_ns clamp_rise_ns ready_fall_ns header_n_rise_ns wake_header_n_fall_ns wake_clamp_fall_ns wake_ready_rise_ns wake_wl_en_rise_ns
  let value = $name/1n
  echo "$name = $&value"
end
let clk_to_wl_en_ns = (wl_en_rise_ns - clk_rise_write_ns)/1n
let wl_en_pulses = wl_en_high/10n
echo "clk_to_wl_en_ns = $&clk_to_wl_en_ns"
echo "wl_en_pulses = $&wl_en_pulses"
echo "write_row = $&write_row"
echo "read_row = $&read_row"
echo "data_in_read = $&data_in_read"
.endc
.end
