.subckt wordline_clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 clamp vss
* minimum size, since both the gate current in sleep and the off-current grow with length
xn0 wl0 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn1 wl1 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn2 wl2 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn3 wl3 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn4 wl4 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn5 wl5 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn6 wl6 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn7 wl7 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn8 wl8 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn9 wl9 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn10 wl10 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn11 wl11 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn12 wl12 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn13 wl13 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn14 wl14 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn15 wl15 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends wordline_clamp
