.subckt ctrl_buffer a y vddp vss
* input stage, light load on the controller
xn1 mid a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xp1 mid a vddp vddp sg13_lv_pmos w=1.6u l=0.13u ng=1

* line driver for near 0.1 pF
xn2 y mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp2 y mid vddp vddp sg13_lv_pmos w=6u l=0.13u ng=4
.ends ctrl_buffer
