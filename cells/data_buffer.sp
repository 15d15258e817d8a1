.subckt data_buffer din d db vddp vss
* two driver gates a side
xn1 db din vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 db din vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
xn2 d db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2 d db vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
.ends data_buffer
