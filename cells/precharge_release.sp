.subckt precharge_release pre_n pre_n_p vddp vss
* row decoder replica
* same devices and loads as the path from wl_en to a wordline, stage for stage
xn1 en1_n pre_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp1 en1_n pre_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xn2 en1 en1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2 en1 en1_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
xn3 en2_n en1 vss vss sg13_lv_nmos w=0.5u l=0.35u ng=1
xp3 en2_n en1 vddp vddp sg13_lv_pmos w=1u l=0.35u ng=1
xn4 en_late en2_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp4 en_late en2_n vddp vddp sg13_lv_pmos w=4u l=0.13u ng=2

* predecoder, other inputs held on, and the other seven nand inputs on en_late
xnsa sel_n en_late sel_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnsb sel_x vddp sel_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnsc sel_y vddp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpsa sel_n en_late vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpsb sel_n vddp vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpsc sel_n vddp vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xnen vss en_late vss vss sg13_lv_nmos w=10.5u l=0.13u ng=7
xpen vddp en_late vddp vddp sg13_lv_pmos w=5.6u l=0.13u ng=7

* row nor and the three other rows on the same predecoder output
xrpa row_x sel_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xrpb row sel_n row_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xrna row sel_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrnb row sel_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnsel vss sel_n vss vss sg13_lv_nmos w=0.9u l=0.13u ng=3
xpsel vddp sel_n vddp vddp sg13_lv_pmos w=3.6u l=0.13u ng=3

* wordline driver into 32 access gates, the clamp and the wire
xnd1 wl_n row vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpd1 wl_n row vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xnd2 wl wl_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xpd2 wl wl_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2
xnwl vss wl vss vss sg13_lv_nmos w=4.95u l=0.13u ng=1
xwire wl vss cap_cmim w=2.6u l=2.6u

* precharge off with pre_n, back on after the replica wordline has fallen
xnor_a off_n pre_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xnor_b off_n wl vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpor_a off_x pre_n vddp vddp sg13_lv_pmos w=1.6u l=0.13u ng=1
xpor_b off_n wl off_x vddp sg13_lv_pmos w=1.6u l=0.13u ng=1

* line driver for near 0.1 pF
xnout pre_n_p off_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xpout pre_n_p off_n vddp vddp sg13_lv_pmos w=6u l=0.13u ng=4
.ends precharge_release
