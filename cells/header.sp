.subckt header header_n vdd vddp
* The width sets release near 4 ns into 2 pF at slow_cold. A length above
* minimum cuts the off-current by near 2.5 for the same release, because the
* leakage falls faster with length than the drive does.
xp vddp header_n vdd vdd sg13_lv_pmos w=8u l=0.18u ng=8
.ends header
