.subckt replica_column rbl rblb rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11
+ rwl12 rwl13 rwl14 rwl15 pre_n vdd vssa vddp vss
* sixteen replica cells on the column's pitch
xcell0 rbl rblb rwl0 vdd vssa vss replica_cell
xcell1 rbl rblb rwl1 vdd vssa vss replica_cell
xcell2 rbl rblb rwl2 vdd vssa vss replica_cell
xcell3 rbl rblb rwl3 vdd vssa vss replica_cell
xcell4 rbl rblb rwl4 vdd vssa vss replica_cell
xcell5 rbl rblb rwl5 vdd vssa vss replica_cell
xcell6 rbl rblb rwl6 vdd vssa vss replica_cell
xcell7 rbl rblb rwl7 vdd vssa vss replica_cell
xcell8 rbl rblb rwl8 vdd vssa vss replica_cell
xcell9 rbl rblb rwl9 vdd vssa vss replica_cell
xcell10 rbl rblb rwl10 vdd vssa vss replica_cell
xcell11 rbl rblb rwl11 vdd vssa vss replica_cell
xcell12 rbl rblb rwl12 vdd vssa vss replica_cell
xcell13 rbl rblb rwl13 vdd vssa vss replica_cell
xcell14 rbl rblb rwl14 vdd vssa vss replica_cell
xcell15 rbl rblb rwl15 vdd vssa vss replica_cell

* same precharge and equalizer as a read column
xpre rbl rblb pre_n vddp precharge
.ends replica_column

.subckt replica_cell bl blb wl vdd vssa vss
* the bitcell's six devices, with qb tied to vdd so that q holds a 0 and a raised wordline
* discharges bl through the access and pull-down in series, exactly as a read of a 0 does
xpd_q q vdd vssa vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xax_q bl wl q vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpu_q q vdd vdd vdd sg13_lv_pmos w=0.15u l=0.55u ng=1

xpd_qb vdd q vssa vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xax_qb blb wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpu_qb vdd q vdd vdd sg13_lv_pmos w=0.15u l=0.55u ng=1
.ends replica_cell
