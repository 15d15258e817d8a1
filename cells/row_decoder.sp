.subckt row_decoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss
* address buffers
* complement in one stage, true in two, so the true path is the late one
xnc0 a0_n a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpc0 a0_n a0 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
xnb0 a0_b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb0 a0_b a0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xnt0 a0_t a0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpt0 a0_t a0_b vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1

xnc1 a1_n a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpc1 a1_n a1 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
xnb1 a1_b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb1 a1_b a1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xnt1 a1_t a1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpt1 a1_t a1_b vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1

xnc2 a2_n a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpc2 a2_n a2 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
xnb2 a2_b a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb2 a2_b a2 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xnt2 a2_t a2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpt2 a2_t a2_b vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1

xnc3 a3_n a3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpc3 a3_n a3 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
xnb3 a3_b a3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb3 a3_b a3 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xnt3 a3_t a3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpt3 a3_t a3_b vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1

* enable delay
* The first two stages copy the true address path and the last two hold
* wl_en back further, so a row changing on the same edge never pulses.
xne1 en1_n wl_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpe1 en1_n wl_en vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
xne2 en1 en1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpe2 en1 en1_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
* Long channel on the third stage sets the margin near 100 ps at fast_hot,
* and its gate loads the replica like two nand inputs.
xne3 en2_n en1 vss vss sg13_lv_nmos w=0.5u l=0.35u ng=1
xpe3 en2_n en1 vddp vddp sg13_lv_pmos w=1u l=0.35u ng=1
* drives eight nand inputs
xne4 en_late en2_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xpe4 en_late en2_n vddp vddp sg13_lv_pmos w=4u l=0.13u ng=2

* low predecoder, a1 a0
* enable sits next to the output because it always arrives last
xnl0a sel_lo0_n en_late lo0_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnl0b lo0_x a1_n lo0_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnl0c lo0_y a0_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpl0a sel_lo0_n en_late vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpl0b sel_lo0_n a1_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpl0c sel_lo0_n a0_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

xnl1a sel_lo1_n en_late lo1_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnl1b lo1_x a1_n lo1_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnl1c lo1_y a0_t vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpl1a sel_lo1_n en_late vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpl1b sel_lo1_n a1_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpl1c sel_lo1_n a0_t vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

xnl2a sel_lo2_n en_late lo2_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnl2b lo2_x a1_t lo2_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnl2c lo2_y a0_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpl2a sel_lo2_n en_late vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpl2b sel_lo2_n a1_t vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpl2c sel_lo2_n a0_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

xnl3a sel_lo3_n en_late lo3_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnl3b lo3_x a1_t lo3_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnl3c lo3_y a0_t vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpl3a sel_lo3_n en_late vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpl3b sel_lo3_n a1_t vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xpl3c sel_lo3_n a0_t vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

* high predecoder, a3 a2
xnh0a sel_hi0_n en_late hi0_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnh0b hi0_x a3_n hi0_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnh0c hi0_y a2_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xph0a sel_hi0_n en_late vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xph0b sel_hi0_n a3_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xph0c sel_hi0_n a2_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

xnh1a sel_hi1_n en_late hi1_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnh1b hi1_x a3_n hi1_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnh1c hi1_y a2_t vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xph1a sel_hi1_n en_late vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xph1b sel_hi1_n a3_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xph1c sel_hi1_n a2_t vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

xnh2a sel_hi2_n en_late hi2_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnh2b hi2_x a3_t hi2_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnh2c hi2_y a2_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xph2a sel_hi2_n en_late vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xph2b sel_hi2_n a3_t vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xph2c sel_hi2_n a2_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

xnh3a sel_hi3_n en_late hi3_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnh3b hi3_x a3_t hi3_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnh3c hi3_y a2_t vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xph3a sel_hi3_n en_late vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xph3b sel_hi3_n a3_t vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1
xph3c sel_hi3_n a2_t vddp vddp sg13_lv_pmos w=0.8u l=0.13u ng=1

* row nor2 and wordline driver, fanout near 3 per driver stage
xsp0a row0_x sel_hi0_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp0b row0 sel_lo0_n row0_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn0a row0 sel_hi0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn0b row0 sel_lo0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn0a wl0_n row0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp0a wl0_n row0 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn0b wl0 wl0_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp0b wl0 wl0_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp1a row1_x sel_hi0_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp1b row1 sel_lo1_n row1_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn1a row1 sel_hi0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn1b row1 sel_lo1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn1a wl1_n row1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp1a wl1_n row1 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn1b wl1 wl1_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp1b wl1 wl1_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp2a row2_x sel_hi0_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp2b row2 sel_lo2_n row2_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn2a row2 sel_hi0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn2b row2 sel_lo2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn2a wl2_n row2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp2a wl2_n row2 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn2b wl2 wl2_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp2b wl2 wl2_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp3a row3_x sel_hi0_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp3b row3 sel_lo3_n row3_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn3a row3 sel_hi0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn3b row3 sel_lo3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn3a wl3_n row3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp3a wl3_n row3 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn3b wl3 wl3_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp3b wl3 wl3_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp4a row4_x sel_hi1_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp4b row4 sel_lo0_n row4_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn4a row4 sel_hi1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn4b row4 sel_lo0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn4a wl4_n row4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp4a wl4_n row4 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn4b wl4 wl4_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp4b wl4 wl4_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp5a row5_x sel_hi1_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp5b row5 sel_lo1_n row5_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn5a row5 sel_hi1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn5b row5 sel_lo1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn5a wl5_n row5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp5a wl5_n row5 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn5b wl5 wl5_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp5b wl5 wl5_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp6a row6_x sel_hi1_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp6b row6 sel_lo2_n row6_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn6a row6 sel_hi1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn6b row6 sel_lo2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn6a wl6_n row6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp6a wl6_n row6 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn6b wl6 wl6_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp6b wl6 wl6_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp7a row7_x sel_hi1_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp7b row7 sel_lo3_n row7_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn7a row7 sel_hi1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn7b row7 sel_lo3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn7a wl7_n row7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp7a wl7_n row7 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn7b wl7 wl7_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp7b wl7 wl7_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp8a row8_x sel_hi2_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp8b row8 sel_lo0_n row8_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn8a row8 sel_hi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn8b row8 sel_lo0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn8a wl8_n row8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp8a wl8_n row8 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn8b wl8 wl8_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp8b wl8 wl8_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp9a row9_x sel_hi2_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp9b row9 sel_lo1_n row9_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn9a row9 sel_hi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn9b row9 sel_lo1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn9a wl9_n row9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp9a wl9_n row9 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn9b wl9 wl9_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp9b wl9 wl9_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp10a row10_x sel_hi2_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp10b row10 sel_lo2_n row10_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn10a row10 sel_hi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn10b row10 sel_lo2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn10a wl10_n row10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp10a wl10_n row10 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn10b wl10 wl10_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp10b wl10 wl10_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp11a row11_x sel_hi2_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp11b row11 sel_lo3_n row11_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn11a row11 sel_hi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn11b row11 sel_lo3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn11a wl11_n row11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp11a wl11_n row11 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn11b wl11 wl11_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp11b wl11 wl11_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp12a row12_x sel_hi3_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp12b row12 sel_lo0_n row12_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn12a row12 sel_hi3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn12b row12 sel_lo0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn12a wl12_n row12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp12a wl12_n row12 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn12b wl12 wl12_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp12b wl12 wl12_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp13a row13_x sel_hi3_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp13b row13 sel_lo1_n row13_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn13a row13 sel_hi3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn13b row13 sel_lo1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn13a wl13_n row13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp13a wl13_n row13 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn13b wl13 wl13_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp13b wl13 wl13_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp14a row14_x sel_hi3_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp14b row14 sel_lo2_n row14_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn14a row14 sel_hi3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn14b row14 sel_lo2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn14a wl14_n row14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp14a wl14_n row14 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn14b wl14 wl14_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp14b wl14 wl14_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2

xsp15a row15_x sel_hi3_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsp15b row15 sel_lo3_n row15_x vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xsn15a row15 sel_hi3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn15b row15 sel_lo3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn15a wl15_n row15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdp15a wl15_n row15 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn15b wl15 wl15_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xdp15b wl15 wl15_n vddp vddp sg13_lv_pmos w=3.2u l=0.13u ng=2
.ends row_decoder
