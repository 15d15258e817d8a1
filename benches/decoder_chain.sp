row decoder, sense timing and control buffers from the controller edge
.include ../cells/row_decoder.sp
.include ../cells/replica_column.sp
.include ../cells/sense_timing.sp
.include ../cells/precharge.sp
.include ../cells/ctrl_buffer.sp
.include ../cells/precharge_release.sp
.include ../cells/data_buffer.sp
.include ../cells/wordline_clamp.sp

* supplies
* both periphery rails ramp up with wl_en low, as after a header release
vsup supply 0 {vdd}
rsup supply vdd 1
vperi periphery 0 pwl(0 0 1n 0 5n {vdd})
rperi periphery vddp 1
rclamped periphery vddp_clamped 1

* controller outputs, through kit buffers on vdd
* edges at 12, 20 and 28 ns, row 0 then 5, 6 and 9
va0 a0_src 0 pwl(0 0 12n 0 12.1n {vdd} 20n {vdd} 20.1n 0 28n 0 28.1n {vdd})
va1 a1_src 0 pwl(0 0 20n 0 20.1n {vdd} 28n {vdd} 28.1n 0)
va2 a2_src 0 pwl(0 0 12n 0 12.1n {vdd} 28n {vdd} 28.1n 0)
va3 a3_src 0 pwl(0 0 28n 0 28.1n {vdd})
ven go_src 0 pulse(0 {vdd} 12n 100p 100p 4.9n 8n 3)
vdin din_src 0 pwl(0 0 12n 0 12.1n {vdd} 20n {vdd} 20.1n 0 28n 0 28.1n {vdd})
xba0 a0 a0_src vdd 0 sg13g2_buf_2
xba1 a1 a1_src vdd 0 sg13g2_buf_2
xba2 a2 a2_src vdd 0 sg13g2_buf_2
xba3 a3 a3_src vdd 0 sg13g2_buf_2
xbwl wl_en go_src vdd 0 sg13g2_buf_2
xbs0 go0 go_src vdd 0 sg13g2_buf_2
xbs1 go1 go_src vdd 0 sg13g2_buf_2
xbs2 go2 go_src vdd 0 sg13g2_buf_2
xbs3 go3 go_src vdd 0 sg13g2_buf_2
xbpre pre_in go_src vdd 0 sg13g2_buf_2
xbwr wr_in go_src vdd 0 sg13g2_buf_2
xbdin din din_src vdd 0 sg13g2_buf_2
xbclamp clamp clamp_src vdd 0 sg13g2_buf_2
vclamp clamp_src 0 0

* decoder, clamps released
xdec a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder
xclamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 clamp clamp_vss wordline_clamp
vclampss clamp_vss 0 0

* second decoder on row 0 with its clamps held on
xdecc 0 0 0 0 0 wlc0 wlc1 wlc2 wlc3 wlc4 wlc5 wlc6 wlc7 wlc8 wlc9 wlc10 wlc11 wlc12 wlc13 wlc14 wlc15 vddp_clamped 0 row_decoder
xclampc wlc0 wlc1 wlc2 wlc3 wlc4 wlc5 wlc6 wlc7 wlc8 wlc9 wlc10 wlc11 wlc12 wlc13 wlc14 wlc15 vdd 0 wordline_clamp

* wordline loads, 32 access gates and 10 fF wire a row
vbl bl 0 {vdd}
.subckt wordline_load wl bl
xlow 0 wl 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xhigh bl wl bl 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
cwire wl 0 10f
.ends
xl0 wl0 bl wordline_load
xl1 wl1 bl wordline_load
xl2 wl2 bl wordline_load
xl3 wl3 bl wordline_load
xl4 wl4 bl wordline_load
xl5 wl5 bl wordline_load
xl6 wl6 bl wordline_load
xl7 wl7 bl wordline_load
xl8 wl8 bl wordline_load
xl9 wl9 bl wordline_load
xl10 wl10 bl wordline_load
xl11 wl11 bl wordline_load
xl12 wl12 bl wordline_load
xl13 wl13 bl wordline_load
xl14 wl14 bl wordline_load
xl15 wl15 bl wordline_load
xlc0 wlc0 bl wordline_load
xlc1 wlc1 bl wordline_load
xlc2 wlc2 bl wordline_load
xlc3 wlc3 bl wordline_load
xlc4 wlc4 bl wordline_load
xlc5 wlc5 bl wordline_load
xlc6 wlc6 bl wordline_load
xlc7 wlc7 bl wordline_load
xlc8 wlc8 bl wordline_load
xlc9 wlc9 bl wordline_load
xlc10 wlc10 bl wordline_load
xlc11 wlc11 bl wordline_load
xlc12 wlc12 bl wordline_load
xlc13 wlc13 bl wordline_load
xlc14 wlc14 bl wordline_load
xlc15 wlc15 bl wordline_load

* sense timing at trim 0 to 3, each with its replica column and the bitline's wire
.subckt replica_load sae_go trim0 trim1 sae pre_n vdd vddp
xtiming sae_go sae_go trim0 trim1 rbl rwl_base rwl_trim0 rwl_trim1 rwl_spare sae vddp 0 sense_timing
xreplica rbl rblb rwl_base rwl_base rwl_trim0 rwl_trim1 rwl_trim1 rwl_spare rwl_spare rwl_spare
+ rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare pre_n vdd 0 vddp 0 replica_column
cwire rbl 0 25f
.ends
xtiming0 go0 0 0 sae0 pre_n vdd vddp replica_load
xtiming1 go1 vdd 0 sae1 pre_n vdd vddp replica_load
xtiming2 go2 0 vdd sae2 pre_n vdd vddp replica_load
xtiming3 go3 vdd vdd sae3 pre_n vdd vddp replica_load

* sae load, about 0.25 pF
* footers, isolating pairs, output latches, isolation gate and wire
.subckt sae_load sae vddp vdd
xfoot 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=16
xiso vddp sae vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 m=32
xlatchn 0 sae 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=64
xlatchp vddp sae vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 m=64
xgaten 0 sae 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xgatep vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cwire sae 0 40f
.ends
xsl0 sae0 vddp vdd sae_load
xsl1 sae1 vddp vdd sae_load
xsl2 sae2 vddp vdd sae_load
xsl3 sae3 vddp vdd sae_load

* control line buffers
* pre_n into 48 precharge gates, wr into 32 write driver gates
xpre pre_in pre_n vddp 0 precharge_release
xpreload vddp pre_n vddp vddp sg13_lv_pmos w=0.75u l=0.13u ng=1 m=48
cprewire pre_n 0 40f
xwr wr_in wr vddp 0 ctrl_buffer
xwrload 0 wr 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=32
cwrwire wr 0 40f

* data buffer into one write driver
xdata din d db vddp 0 data_buffer
xdload 0 d 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=2
xdbload 0 db 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=2
cdwire d 0 3f
cdbwire db 0 3f

.save v(vdd) v(vddp) v(wl_en) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(wlc0) v(wlc1) v(wlc2) v(wlc3) v(wlc4) v(wlc5) v(wlc6) v(wlc7)
.save v(wlc8) v(wlc9) v(wlc10) v(wlc11) v(wlc12) v(wlc13) v(wlc14) v(wlc15)
.save v(xdec.en_late) v(xdec.a0_t) v(xdec.a0_n) v(xdec.a1_t) v(xdec.a1_n)
.save v(xdec.a2_t) v(xdec.a2_n) v(xdec.a3_t) v(xdec.a3_n)
.save v(go0) v(go1) v(go2) v(go3) v(sae0) v(sae1) v(sae2) v(sae3)
.save v(pre_in) v(pre_n) v(wr_in) v(wr) v(din) v(d) v(db) i(vclampss)
.tran 5p 34n 0 20p

.control
run
meas tran vd find v(vdd) at=11n
meas tran vp find v(vddp) at=11n
let half = vd/2
let halfp = vp/2
let lo10 = 0.1*vp
let hi90 = 0.9*vp

* rail ramps with wl_en low, decoder alone and clamped
let ramp_peak = 0
let clamped_peak = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran pk max v(wl$r) from=0 to=11.9n
  if pk > ramp_peak
    let ramp_peak = pk
  end
  unlet pk
  meas tran pk max v(wlc$r) from=0 to=11.9n
  if pk > clamped_peak
    let clamped_peak = pk
  end
  unlet pk
end
let ramp_mv = 1000*ramp_peak
echo "ramp_wl_peak_mv = $&ramp_mv"
let clamped_mv = 1000*clamped_peak
echo "ramp_wl_peak_clamped_mv = $&clamped_mv"

* wordline delay, rows 5, 6 and 9
meas tran wr5 when v(wl_en)=$&half rise=1
meas tran ww5 when v(wl5)=$&halfp rise=1 from=11n
meas tran wr6 when v(wl_en)=$&half rise=2
meas tran ww6 when v(wl6)=$&halfp rise=1 from=11n
meas tran wr9 when v(wl_en)=$&half rise=3
meas tran ww9 when v(wl9)=$&halfp rise=1 from=11n
let d6 = 1e9*(ww6 - wr6)
let d9 = 1e9*(ww9 - wr9)
let wl_delay = 1e9*(ww5 - wr5)
if d6 > wl_delay
  let wl_delay = d6
end
if d9 > wl_delay
  let wl_delay = d9
end
echo "wl_delay_ns = $&wl_delay"
meas tran wf5 when v(wl_en)=$&half fall=1
meas tran wwf5 when v(wl5)=$&halfp fall=1 from=11n
let wl_fall = 1e9*(wwf5 - wf5)
echo "wl_fall_ns = $&wl_fall"

* address lines against the late enable, on each edge the lines that switch
meas tran ten1 when v(xdec.en_late)=$&halfp rise=1 from=11n
meas tran ten2 when v(xdec.en_late)=$&halfp rise=2 from=11n
meas tran ten3 when v(xdec.en_late)=$&halfp rise=3 from=11n
let margin = 1
foreach a a0_t a0_n a2_t a2_n
  meas tran ta when v(xdec.$a)=$&halfp cross=1 from=11.9n to=14n
  if ten1 - ta < margin
    let margin = ten1 - ta
  end
  unlet ta
end
foreach a a0_t a0_n a1_t a1_n
  meas tran ta when v(xdec.$a)=$&halfp cross=1 from=19.9n to=22n
  if ten2 - ta < margin
    let margin = ten2 - ta
  end
  unlet ta
end
foreach a a0_t a0_n a1_t a1_n a2_t a2_n a3_t a3_n
  meas tran ta when v(xdec.$a)=$&halfp cross=1 from=27.9n to=30n
  if ten3 - ta < margin
    let margin = ten3 - ta
  end
  unlet ta
end
let margin_ps = 1e12*margin
echo "addr_margin_ps = $&margin_ps"

* wrong rows, 5 to 6 and 6 to 9
meas tran g5 max v(wl5) from=19n to=25.5n
let glitch5 = 1000*g5
echo "wl5_glitch_mv = $&glitch5"
let wrong = 0
foreach r 0 1 2 3 4 5 7 8 9 10 11 12 13 14 15
  meas tran pk max v(wl$r) from=19.5n to=25.5n
  if pk > wrong
    let wrong = pk
  end
  unlet pk
end
foreach r 0 1 2 3 4 5 6 7 8 10 11 12 13 14 15
  meas tran pk max v(wl$r) from=27.5n to=33.5n
  if pk > wrong
    let wrong = pk
  end
  unlet pk
end
let wrong_mv = 1000*wrong
echo "wrong_row_peak_mv = $&wrong_mv"

* sae at each trim
foreach t 0 1 2 3
  meas tran tg when v(go$t)=$&half rise=1
  meas tran ts when v(sae$t)=$&halfp rise=1 from=12n
  let sd = 1e9*(ts - tg)
  echo "sae_delay_ns_trim$t = $&sd"
  unlet tg ts sd
end
meas tran r10 when v(sae2)=$&lo10 rise=1 from=12n
meas tran r90 when v(sae2)=$&hi90 rise=1 from=12n
let sae_rise = 1e12*(r90 - r10)
echo "sae_rise_ps = $&sae_rise"
meas tran f10 when v(sae2)=$&hi90 fall=1 from=12n
meas tran f90 when v(sae2)=$&lo10 fall=1 from=12n
let sae_fall = 1e12*(f90 - f10)
echo "sae_fall_ps = $&sae_fall"
meas tran gf when v(go2)=$&half fall=1
meas tran sf when v(sae2)=$&halfp fall=1 from=12n
let sae_off = 1e9*(sf - gf)
echo "sae_fall_delay_ns_trim2 = $&sae_off"
meas tran sr2 when v(sae2)=$&halfp rise=1 from=12n
let lead = 1e9*(sr2 - ww5)
echo "sae_after_wl_ns_trim2 = $&lead"

* control and data buffers
meas tran pa when v(pre_in)=$&half rise=1
meas tran pb when v(pre_n)=$&halfp rise=1 from=11n
meas tran pc when v(pre_in)=$&half fall=1
meas tran pd when v(pre_n)=$&halfp fall=1 from=11n
let pre_rise = 1e12*(pb - pa)
let pre_fall = 1e12*(pd - pc)
echo "pre_delay_ps_rise = $&pre_rise"
echo "pre_delay_ps_fall = $&pre_fall"

* precharge against the selected wordline, row 5
let pre_before_wl = 1e9*(ww5 - pb)
echo "pre_off_before_wl_ns = $&pre_before_wl"
let pre_after_wl = 1e9*(pd - wwf5)
echo "pre_on_after_wl_ns = $&pre_after_wl"
meas tran qa when v(wr_in)=$&half rise=1
meas tran qb when v(wr)=$&halfp rise=1 from=11n
meas tran qc when v(wr_in)=$&half fall=1
meas tran qd when v(wr)=$&halfp fall=1 from=11n
let wr_rise = 1e12*(qb - qa)
let wr_fall = 1e12*(qd - qc)
echo "wr_delay_ps_rise = $&wr_rise"
echo "wr_delay_ps_fall = $&wr_fall"
meas tran dina when v(din)=$&half rise=1 from=11n
meas tran dtrue when v(d)=$&halfp rise=1 from=11n
meas tran dcomp when v(db)=$&halfp fall=1 from=11n
let d_delay = 1e12*(dtrue - dina)
let db_delay = 1e12*(dcomp - dina)
echo "d_delay_ps = $&d_delay"
echo "db_delay_ps = $&db_delay"

* clamp leakage with row 5 high
meas tran il find i(vclampss) at=16.5n
let leak = 1e9*il
echo "clamp_leak_na = $&leak"
.endc
.end
