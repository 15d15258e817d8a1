.subckt bitline_clamp bl blb off vss
* bitlines held at ground in sleep
* a floating bitline would stop near the precharge threshold as the rail collapses and hand its charge back to the rail
* the gate is the header's own gate signal, so the clamps let go as the header turns on
xn_bl bl off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn_blb blb off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends bitline_clamp
