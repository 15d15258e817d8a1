array-side cells: write and restore on a 16-cell bitline, output latch, hold latch and isolation
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/output_latch.sp
.include ../cells/dout_hold.sp
.include ../cells/iso_and.sp

vsupply supply 0 {vdd}
rvdd supply vdd 1
rvddp supply vddp 1

* column: write 1, read, write 0, read
vpre pre_src 0 pwl(0 0 5n 0 5.08n {vdd} 13.5n {vdd} 13.58n 0 20n 0 20.08n {vdd} 22.5n {vdd} 22.58n 0
+ 25n 0 25.08n {vdd} 33.5n {vdd} 33.58n 0 40n 0 40.08n {vdd} 42.5n {vdd} 42.58n 0)
rpre pre_src pre_n 1k
vwr wr_src 0 pwl(0 0 5.2n 0 5.28n {vdd} 13.2n {vdd} 13.28n 0 25.2n 0 25.28n {vdd} 33.2n {vdd} 33.28n 0)
rwr wr_src wr 1k
vd d_src 0 pwl(0 0 4n 0 4.08n {vdd} 24n {vdd} 24.08n 0)
rd d_src d 1k
vdb db_src 0 pwl(0 {vdd} 4n {vdd} 4.08n 0 24n 0 24.08n {vdd})
rdb db_src db 1k
vwl wl_src 0 pwl(0 0 5.5n 0 5.58n {vdd} 13n {vdd} 13.08n 0 20.2n 0 20.28n {vdd} 22n {vdd} 22.08n 0
+ 25.5n 0 25.58n {vdd} 33n {vdd} 33.08n 0 40.2n 0 40.28n {vdd} 42n {vdd} 42.08n 0)
rwl wl_src wl 1k
rwl_off wl_off 0 1k

xprecharge bl blb pre_n vddp precharge
xdriver bl blb wr d db 0 write_driver
xcell0 bl blb wl vdd 0 0 bitcell
xcell1 bl blb wl_off vdd 0 0 bitcell
xcell2 bl blb wl_off vdd 0 0 bitcell
xcell3 bl blb wl_off vdd 0 0 bitcell
xcell4 bl blb wl_off vdd 0 0 bitcell
xcell5 bl blb wl_off vdd 0 0 bitcell
xcell6 bl blb wl_off vdd 0 0 bitcell
xcell7 bl blb wl_off vdd 0 0 bitcell
xcell8 bl blb wl_off vdd 0 0 bitcell
xcell9 bl blb wl_off vdd 0 0 bitcell
xcell10 bl blb wl_off vdd 0 0 bitcell
xcell11 bl blb wl_off vdd 0 0 bitcell
xcell12 bl blb wl_off vdd 0 0 bitcell
xcell13 bl blb wl_off vdd 0 0 bitcell
xcell14 bl blb wl_off vdd 0 0 bitcell
xcell15 bl blb wl_off vdd 0 0 bitcell
cwire_bl bl 0 20f
cwire_blb blb 0 20f

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

* amplifier outputs: a write-like swing with sae low, then a read that rests near mid-rail before resolving
vout out_src 0 pwl(0 {vdd} 6.3n {vdd} 6.5n 0.5 6.9n 0.5 7.0n {vdd} 9.5n {vdd} 11n {vdd} 11.08n 0 13n 0 13.08n {vdd}
+ 15.3n {vdd} 15.5n 0.5 15.9n 0.5 16.0n 0 18.5n 0 18.58n {vdd})
rout out_src out 1k
voutb outb_src 0 pwl(0 {vdd} 2n {vdd} 2.08n 0 4n 0 4.08n {vdd} 6.3n {vdd} 6.5n 0.5 6.9n 0.5 7.0n 0 9.5n 0 9.58n {vdd}
+ 15.3n {vdd} 15.5n 0.5 15.9n 0.5 16.0n {vdd} 24.5n {vdd} 24.58n 0 26.5n 0 26.58n {vdd} 33.5n {vdd} 33.58n 0 35.5n 0 35.58n {vdd})
routb outb_src outb 1k
vsae sae_src 0 pwl(0 0 6n 0 6.08n {vdd} 9n {vdd} 9.08n 0 15n 0 15.08n {vdd} 18n {vdd} 18.08n 0
+ 24n 0 24.08n {vdd} 27n {vdd} 27.08n 0 33n 0 33.08n {vdd} 36n {vdd} 36.08n 0)
rsae sae_src sae 1k
viso iso_src 0 pwl(0 0 20n 0 20.08n {vdd} 30n {vdd} 30.08n 0)
riso iso_src iso 1k

xlatch out outb sae q vddp 0 output_latch
xiso sae iso en vdd 0 iso_and
cwire_en en 0 30f
xhold0 q en dout vdd 0 dout_hold
xhold1 0 en dout1 vdd 0 dout_hold
xhold2 0 en dout2 vdd 0 dout_hold
xhold3 0 en dout3 vdd 0 dout_hold
xhold4 0 en dout4 vdd 0 dout_hold
xhold5 0 en dout5 vdd 0 dout_hold
xhold6 0 en dout6 vdd 0 dout_hold
xhold7 0 en dout7 vdd 0 dout_hold
xhold8 0 en dout8 vdd 0 dout_hold
xhold9 0 en dout9 vdd 0 dout_hold
xhold10 0 en dout10 vdd 0 dout_hold
xhold11 0 en dout11 vdd 0 dout_hold
xhold12 0 en dout12 vdd 0 dout_hold
xhold13 0 en dout13 vdd 0 dout_hold
xhold14 0 en dout14 vdd 0 dout_hold
xhold15 0 en dout15 vdd 0 dout_hold
xpin pin dout vdd 0 sg13g2_buf_1
cpin pin 0 10f
.ic v(xlatch.hold)=0 v(xlatch.hold_n)={vdd} v(xhold0.store)={vdd}

* floating periphery: sae and d parked at mid-rail with iso high, on their own supply
vfloat_supply float_supply 0 {vdd}
rfloat float_supply vdd_float 1
rmid_top supply mid 100k
rmid_bottom mid 0 100k
xfloat_iso mid vdd_float en_float vdd_float 0 iso_and
xfloat_hold mid en_float dout_float vdd_float 0 dout_hold
cfloat_pin dout_float 0 10f

.tran 10p 44n

.control
save v(bl) v(blb) v(wl) v(pre_n) v(vddp) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell2.q) v(xcell15.q)
+ v(out) v(outb) v(sae) v(q) v(en) v(dout) v(iso) v(en_float) i(vfloat_supply)
run
let top = v(vddp)[0]
let half = 0.5 * top

* write a 1
meas tran wl1_t when v(wl)=half rise=1
meas tran flip1_t when v(xcell0.q)=v(xcell0.qb) cross=1 from=5n
meas tran q_w1 find v(xcell0.q) at=19.5n
meas tran qb_w1 find v(xcell0.qb) at=19.5n
let write1_ok = (q_w1 gt 0.9 * top) and (qb_w1 lt 0.1 * top)
let write1_ns = (flip1_t - wl1_t) * 1e9
echo "write1_ok = $&write1_ok"
echo "write1_ns = $&write1_ns"

* restore of the written bitline
let blb_gap = v(vddp) - v(blb)
meas tran restore_t when blb_gap=0.02 fall=1 from=13.5n
meas tran pre_t when v(pre_n)=half fall=1 from=13n
let restore_ns = (restore_t - pre_t) * 1e9
echo "restore_ns = $&restore_ns"

* read of the 1: bitline split after 0.2 ns of wordline and time to 100 mV
meas tran wl2_t when v(wl)=half rise=2
let split = v(bl) - v(blb)
meas tran split1_t when split=0.1 rise=1 from=20n
let read1_at = wl2_t + 0.2e-9
meas tran split1_v find split at=read1_at
let split1_mv = split1_v * 1e3
let read1_ns = (split1_t - wl2_t) * 1e9
echo "split1_mv = $&split1_mv"
echo "read1_100mv_ns = $&read1_ns"

* write a 0
meas tran wl3_t when v(wl)=half rise=3
meas tran flip0_t when v(xcell0.q)=v(xcell0.qb) cross=1 from=25n
meas tran q_w0 find v(xcell0.q) at=39.5n
meas tran qb_w0 find v(xcell0.qb) at=39.5n
let write0_ok = (q_w0 lt 0.1 * top) and (qb_w0 gt 0.9 * top)
let write0_ns = (flip0_t - wl3_t) * 1e9
echo "write0_ok = $&write0_ok"
echo "write0_ns = $&write0_ns"

meas tran wl4_t when v(wl)=half rise=4
let split_zero = v(blb) - v(bl)
meas tran split0_t when split_zero=0.1 rise=1 from=40n
let read0_at = wl4_t + 0.2e-9
meas tran split0_v find split_zero at=read0_at
let split0_mv = split0_v * 1e3
let read0_ns = (split0_t - wl4_t) * 1e9
echo "split0_mv = $&split0_mv"
echo "read0_100mv_ns = $&read0_ns"

* unselected cells keep their data
let others_held = (minimum(v(xcell1.q)) gt 0.9 * top) and (maximum(v(xcell2.q)) lt 0.1 * top) and (minimum(v(xcell15.q)) gt 0.9 * top)
echo "others_held = $&others_held"

* output latch: still while sae is low, and not moved by the mid-rail rest
meas tran q_quiet_max max v(q) from=0 to=6.9n
meas tran q_write_min min v(q) from=9.5n to=15n
let latch_quiet_ok = (q_quiet_max lt 0.1 * top) and (q_write_min gt 0.9 * top)
echo "latch_quiet_ok = $&latch_quiet_ok"
let low = 0.3 * top
meas tran outb_fall when v(outb)=low fall=1 from=6.5n
meas tran q_rise when v(q)=half rise=1
let latch_set_ns = (q_rise - outb_fall) * 1e9
meas tran q_set find v(q) at=8.9n
let latch_set_ok = q_set gt 0.9 * top
echo "latch_set_ok = $&latch_set_ok"
echo "latch_set_ns = $&latch_set_ns"
meas tran q_rest_max max v(q) from=15n to=15.95n
meas tran out_fall when v(out)=low fall=1 from=15.5n
meas tran q_fall when v(q)=half fall=1
meas tran q_reset find v(q) at=19.5n
let latch_reset_ok = (q_reset lt 0.1 * top) and (q_rest_max gt 0.9 * top)
let latch_reset_ns = (q_fall - out_fall) * 1e9
echo "latch_reset_ok = $&latch_reset_ok"
echo "latch_reset_ns = $&latch_reset_ns"

* hold latch: follows q during sae, keeps it while iso is high and after until the next read
meas tran dout_rise when v(dout)=half rise=1
meas tran dout_fall when v(dout)=half fall=1
let hold_set_ns = (dout_rise - outb_fall) * 1e9
let hold_reset_ns = (dout_fall - out_fall) * 1e9
echo "hold_set_ns = $&hold_set_ns"
echo "hold_reset_ns = $&hold_reset_ns"
meas tran q_iso find v(q) at=29n
meas tran en_iso_max max v(en) from=20.5n to=30n
meas tran dout_iso_max max v(dout) from=19n to=33n
meas tran dout_read find v(dout) at=35.9n
let hold_iso_ok = (q_iso gt 0.9 * top) and (en_iso_max lt 0.1 * top) and (dout_iso_max lt 0.1 * top) and (dout_read gt 0.9 * top)
echo "hold_iso_ok = $&hold_iso_ok"

meas tran sae_rise when v(sae)=half rise=1
meas tran en_rise when v(en)=half rise=1
let en_delay_ns = (en_rise - sae_rise) * 1e9
echo "en_delay_ns = $&en_delay_ns"

* floating sae and d draw no crowbar current
meas tran float_i avg i(vfloat_supply) from=5n to=44n
meas tran en_float_max max v(en_float) from=1n to=44n
let float_current_na = -float_i * 1e9
echo "float_current_na = $&float_current_na"
let float_en_max_mv = en_float_max * 1e3
echo "float_en_max_mv = $&float_en_max_mv"
.endc

.end
