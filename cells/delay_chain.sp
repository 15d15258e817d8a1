.subckt delay_chain sae_go trim0 trim1 sae vddp vss
* input stage
xni go_n sae_go vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpi go_n sae_go vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1

* chain, taps two stages apart so that all four have one polarity
xn1 s1 go_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp1 s1 go_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xn2 s2 s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp2 s2 s1 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xn3 tap0 s2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp3 tap0 s2 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xn4 s4 tap0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp4 s4 tap0 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xn5 tap1 s4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp5 tap1 s4 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xn6 s6 tap1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp6 s6 tap1 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xn7 tap2 s6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp7 tap2 s6 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xn8 s8 tap2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp8 s8 tap2 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xn9 tap3 s8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp9 tap3 s8 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
* dummy load on tap3
xn10 s10 tap3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp10 s10 tap3 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1

* trim complements
xnt0 trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt0 trim0_n trim0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xnt1 trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpt1 trim1_n trim1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1

* tap buffers
xnk0 tap0_n tap0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpk0 tap0_n tap0 vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xnk1 tap1_n tap1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpk1 tap1_n tap1 vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xnk2 tap2_n tap2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpk2 tap2_n tap2 vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xnk3 tap3_n tap3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpk3 tap3_n tap3 vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

* tap select, trim0 first
xnm0 tap0_n trim0_n pair01 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpm0 tap0_n trim0 pair01 vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
xnm1 tap1_n trim0 pair01 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpm1 tap1_n trim0_n pair01 vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
xnm2 tap2_n trim0_n pair23 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpm2 tap2_n trim0 pair23 vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
xnm3 tap3_n trim0 pair23 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpm3 tap3_n trim0_n pair23 vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
xnm4 pair01 trim1_n picked_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpm4 pair01 trim1 picked_n vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
xnm5 pair23 trim1 picked_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpm5 pair23 trim1_n picked_n vddp sg13_lv_pmos w=0.5u l=0.13u ng=1

* sae driver, fanout near 3 into about 0.25 pF
xnb1 drive1 picked_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpb1 drive1 picked_n vddp vddp sg13_lv_pmos w=2.4u l=0.13u ng=2
xnb2 drive2 drive1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpb2 drive2 drive1 vddp vddp sg13_lv_pmos w=8u l=0.13u ng=4
xnb3 sae drive2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xpb3 sae drive2 vddp vddp sg13_lv_pmos w=24u l=0.13u ng=12
.ends delay_chain
