.subckt column_load wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wr sae vddp vss columns=1
* what a number of columns put on the lines that the array's columns share: the gates on each
* line, biased as in a read, and the line's wire as the column's extraction gives it (2.06 fF a
* wordline, 1.04 fF on pre_n, 1.11 fF on wr, 12.19 fF on sae). The bitline currents and the
* amplifiers' current on the rail are left out
* a word's two access devices, one beside the low node and one beside the high
xwl0_low vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl0_high vddp wl0 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl0 wl0 vss {columns * 2.06f}
xwl1_low vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl1_high vddp wl1 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl1 wl1 vss {columns * 2.06f}
xwl2_low vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl2_high vddp wl2 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl2 wl2 vss {columns * 2.06f}
xwl3_low vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl3_high vddp wl3 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl3 wl3 vss {columns * 2.06f}
xwl4_low vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl4_high vddp wl4 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl4 wl4 vss {columns * 2.06f}
xwl5_low vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl5_high vddp wl5 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl5 wl5 vss {columns * 2.06f}
xwl6_low vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl6_high vddp wl6 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl6 wl6 vss {columns * 2.06f}
xwl7_low vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl7_high vddp wl7 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl7 wl7 vss {columns * 2.06f}
xwl8_low vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl8_high vddp wl8 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl8 wl8 vss {columns * 2.06f}
xwl9_low vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl9_high vddp wl9 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl9 wl9 vss {columns * 2.06f}
xwl10_low vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl10_high vddp wl10 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl10 wl10 vss {columns * 2.06f}
xwl11_low vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl11_high vddp wl11 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl11 wl11 vss {columns * 2.06f}
xwl12_low vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl12_high vddp wl12 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl12 wl12 vss {columns * 2.06f}
xwl13_low vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl13_high vddp wl13 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl13 wl13 vss {columns * 2.06f}
xwl14_low vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl14_high vddp wl14 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl14 wl14 vss {columns * 2.06f}
xwl15_low vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
xwl15_high vddp wl15 vddp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={columns}
cwl15 wl15 vss {columns * 2.06f}

* precharge and equalizer
xpre_pair vddp pre_n vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 m={2 * columns}
xequalize vddp pre_n vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 m={columns}
cpre pre_n vss {columns * 1.04f}

* write enables
xwrite vss wr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={2 * columns}
cwr wr vss {columns * 1.11f}

* amplifier's isolating pair and footer, and the output latch's sae devices
xiso vddp sae vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 m={2 * columns}
xfooter vss sae vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m={columns}
xlatch vss sae vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={2 * columns}
csae sae vss {columns * 12.19f}
.ends column_load

.subckt column_data_load d db q vss
* a column's write data gates and their wire (about 0.5 fF each), and its output held low, so
* that the hold latch it feeds has a defined input
xdata_bl vss db vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdata_blb vss d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cd d vss 0.5f
cdb db vss 0.5f
rq q vss 10k
.ends column_data_load
