.subckt dout_hold d en dout vdd vss
xen_bar_p en_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xen_bar_n en_n en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* clocked input, because d floats in sleep and en then cuts both stacks
xin_p in_top d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin_pen store en_n in_top vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin_nen store en in_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xin_n in_foot d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* pin driver, kit buffer and 10 fF
xout_p dout store vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xout_n dout store vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* keeper from the pin while en is low
xkeep_p keep_top dout vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xkeep_pen store en keep_top vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xkeep_nen store en_n keep_foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkeep_n keep_foot dout vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends dout_hold
