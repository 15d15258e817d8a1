.subckt bitcell bl blb wl vdd vss
xleft bl wl qb q vdd vss bitcell_half
xright blb wl q qb vdd vss bitcell_half
.ends bitcell

.subckt bitcell_half bl wl in out vdd vss
* pull-down about 8x the access in w/l, for read margin at fast_hot and 1.08 V
xpd out in vss vss sg13_lv_nmos w=0.45u l=0.18u ng=1
* long access sets the read current near 30 uA
xax bl wl out vss sg13_lv_nmos w=0.15u l=0.5u ng=1
* pull-up just under the access in w/l
xpu out in vdd vdd sg13_lv_pmos w=0.15u l=0.55u ng=1
.ends bitcell_half
