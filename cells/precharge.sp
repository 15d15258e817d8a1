.subckt precharge bl blb pre_n vddp
* restores a written bitline in under 1 ns at slow_cold
xpre_bl bl pre_n vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
xpre_blb blb pre_n vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1

xequalize bl pre_n blb vddp sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends precharge
