.subckt write_driver bl blb wr d db vss
* enable next to the bitline, so an idle driver adds one junction
xwrite_bl bl wr pull_bl vss sg13_lv_nmos w=1u l=0.13u ng=1
xdata_bl pull_bl db vss vss sg13_lv_nmos w=1u l=0.13u ng=1

xwrite_blb blb wr pull_blb vss sg13_lv_nmos w=1u l=0.13u ng=1
xdata_blb pull_blb d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends write_driver
