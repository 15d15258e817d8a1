.subckt iso_and a iso y vdd vss
* iso changes only around sleep, so iso_bar_p takes a long length and leaks about a sixth
xiso_bar_p iso_n iso vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xiso_bar_n iso_n iso vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* iso_n opens the stack and holds the gate high, so a floating a draws nothing
xgate_pa gate_n a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xgate_piso gate_n iso_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xgate_na gate_n a stack vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xgate_niso stack iso_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* drives 16 hold latch enables and about 30 fF
* y_p is off in sleep, so it takes 0.18 um and leaks about a third; the enable rises some
* 30 ps later at slow_cold, while q comes about 1 ns after sae
xy_p y gate_n vdd vdd sg13_lv_pmos w=2u l=0.18u ng=2
xy_n y gate_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2
.ends iso_and
