.subckt dout_hold d en dout vdd vss
* en sits low through sleep, and a stack of two leaks about a third of one device; en_n falls
* later for it, long before q moves
xen_bar_p en_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xen_bar_n en_n en en_bar_foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xen_bar_n2 en_bar_foot en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* clocked input, because d floats in sleep and en then cuts both stacks
* d sits at 0 V in sleep, so in_pen is the one that leaks; at 0.15 um it leaks about 40 percent
* less for the same pull-up, which sets the later falling edge of DOUT
* in_p stays at 0.6 um, because q is on the periphery rail: at 1 um the read's sag at slow_cold
* and 85 C grew by 0.3 mV
xin_p in_top d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin_pen store en_n in_top vdd sg13_lv_pmos w=0.7u l=0.15u ng=1
xin_nen store en in_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xin_n in_foot d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* pin driver, kit buffer and 10 fF
* out_p is off while DOUT is low and leaks about a fifth as much at 0.24 um; the rising edge,
* which came about 0.35 ns before the falling one at slow_cold, takes the slower pull-up
xout_p dout store vdd vdd sg13_lv_pmos w=0.4u l=0.24u ng=1
xout_n dout store vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* keeper from the pin while en is low
* each side is a stack of two, since it only has to outlast leakage and its off side leaks in sleep
xkeep_p keep_top dout keep_p_middle vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xkeep_p2 keep_p_middle dout vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xkeep_pen store en keep_top vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xkeep_nen store en_n keep_foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkeep_n keep_foot dout keep_n_middle vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkeep_n2 keep_n_middle dout vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends dout_hold
