column: write and read of each value, split at sense enable
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/output_latch.sp
.include ../cells/column.sp
.include ../cells/edge_column.sp
.include ../cells/row_decoder.sp
.include ../cells/wordline_clamp.sp
.include ../cells/replica_column.sp
.include ../cells/sense_timing.sp
.include ../cells/ctrl_buffer.sp
.include ../cells/precharge_release.sp
.include ../cells/data_buffer.sp

* supplies through 1 ohm, with the bench's supply capacitors
vsupply supply 0 {vdd}
rsupply supply vdd 1
rperiphery supply vddp 1
csupply vdd 0 1n
cperiphery vddp 0 1n

* controller outputs through kit buffers; row 5 is written with 1, read, written with 0 and read
* access edges at 10, 30, 50 and 70 ns, each access ends 10 ns later
va0 a0_src 0 pwl(0 0 2n 0 2.1n {vdd})
va2 a2_src 0 pwl(0 0 2n 0 2.1n {vdd})
ven en_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 4)
vwrite write_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)
vread read_src 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
vdin din_src 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0)
xba0 a0 a0_src vdd 0 sg13g2_buf_2
xba1 a1 0 vdd 0 sg13g2_buf_2
xba2 a2 a2_src vdd 0 sg13g2_buf_2
xba3 a3 0 vdd 0 sg13g2_buf_2
xbwl wl_en en_src vdd 0 sg13g2_buf_2
xbpre pre_in en_src vdd 0 sg13g2_buf_2
xbwr wr_in write_src vdd 0 sg13g2_buf_2
xbgo sae_go read_src vdd 0 sg13g2_buf_2
xbdin din din_src vdd 0 sg13g2_buf_2
rclamp clamp 0 1k

* periphery of the array
xdecoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder
xclamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 clamp 0 wordline_clamp

* sense timing at the trim code
.param trim=2
vtrim1 trim1_src 0 {vdd * floor(trim / 2)}
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 {vdd * (trim - 2 * floor(trim / 2))}
rtrim0 trim0_src trim0 1k
xtiming sae_go wl_en trim0 trim1 rbl rwl_base rwl_trim0 rwl_trim1 rwl_spare sae vddp 0 sense_timing
xrelease pre_in pre_n vddp 0 precharge_release
xwrite wr_in wr vddp 0 ctrl_buffer
xdata din d db vddp 0 data_buffer

* the column under test, the array's last with the replica column beside it; the array's source
* is at ground, as the footer holds it while the macro is awake
xcolumn bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wr d db sae q vdd 0 vddp 0 rbl rblb rwl_base rwl_base rwl_trim0 rwl_trim1 rwl_trim1 rwl_spare
+ rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare
+ edge_column

* the other fifteen columns: their gates, and their wire as this column's extraction gives it
.subckt wordline_load wl vdd
xlow 0 wl 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15
xhigh vdd wl vdd 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15
cwire wl 0 30f
.ends
xload0 wl0 vdd wordline_load
xload1 wl1 vdd wordline_load
xload2 wl2 vdd wordline_load
xload3 wl3 vdd wordline_load
xload4 wl4 vdd wordline_load
xload5 wl5 vdd wordline_load
xload6 wl6 vdd wordline_load
xload7 wl7 vdd wordline_load
xload8 wl8 vdd wordline_load
xload9 wl9 vdd wordline_load
xload10 wl10 vdd wordline_load
xload11 wl11 vdd wordline_load
xload12 wl12 vdd wordline_load
xload13 wl13 vdd wordline_load
xload14 wl14 vdd wordline_load
xload15 wl15 vdd wordline_load
* footers, isolating pairs and latch gates
xsae_foot 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=30
xsae_iso vddp sae vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 m=30
xsae_latch 0 sae 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=30
csae_wire sae 0 170f
* precharge, equalizer and write driver gates
xpre_load vddp pre_n vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 m=30
xequalize_load vddp pre_n vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 m=15
cpre_wire pre_n 0 15f
xwr_load 0 wr 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=30
cwr_wire wr 0 17f

.save v(vdd) v(vddp) v(bl) v(blb) v(wl5) v(sae) v(q) v(pre_n) v(wr) v(d) v(db) v(sae_go)
.tran 10p 90n 0 50p

.control
run
meas tran supply find v(vddp) at=9n
let half = supply / 2

* wrong bits, q sampled before the next edge
meas tran q1 find v(q) at=49.5n
meas tran q0 find v(q) at=89.5n
let errors = 0
if q1 < half
  let errors = errors + 1
end
if q0 > half
  let errors = errors + 1
end
echo "errors = $&errors"

* split at the rise of sae, the smaller of the two reads
meas tran sae1 when v(sae)=$&half rise=1 from=30n
meas tran sae0 when v(sae)=$&half rise=1 from=70n
meas tran bl1 find v(bl) at=$&sae1
meas tran blb1 find v(blb) at=$&sae1
meas tran bl0 find v(bl) at=$&sae0
meas tran blb0 find v(blb) at=$&sae0
let split1 = 1000 * (bl1 - blb1)
let split0 = 1000 * (blb0 - bl0)
let split_mv = split1
if split0 < split_mv
  let split_mv = split0
end
echo "split_mv = $&split_mv"

* sense enable to q on the second read, where q falls
meas tran q_fall when v(q)=$&half fall=1 from=70n
let q_delay_ns = 1e9 * (q_fall - sae0)
echo "q_delay_ns = $&q_delay_ns"
.endc
.end
