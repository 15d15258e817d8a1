.subckt bitcell bl blb wl vdd vssa vss
xleft bl wl qb q vdd vssa vss bitcell_half
xright blb wl q qb vdd vssa vss bitcell_half
.ends bitcell

.subckt bitcell_half bl wl in out vdd vssa vss
* pull-down at the shortest length, which leaks least in this kit; its width, over five times
* the access, gives the read margin at fast_hot and 1.08 V
xpd out in vssa vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* access at minimum size: a longer access leaks up to ten times more at fast_hot with its
* bitline held at ground in sleep
xax bl wl out vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* pull-up long and narrow, weaker than the access so that a write wins; PMOS leak falls with length
xpu out in vdd vdd sg13_lv_pmos w=0.15u l=0.55u ng=1
.ends bitcell_half
