.subckt retention header_n vssa vdd vss
* footer gate, the header gate inverted
xon_p footer_on header_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xon_n footer_on header_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* footer
* 64 um keeps the read's split within 1.1 percent of vssa tied to ground at slow_cold, where
* 12 um lost 5.8 percent; 4 um fingers leak less a micron than narrow ones, and the footer's
* off-current in sleep is one of the paths that hold vssa down
xfooter vssa footer_on vss vss sg13_lv_nmos w=64u l=0.13u ng=16

* retention clamp
* two minimum diodes in series bound vssa near 0.5 V at fast_hot; a single diode held it at
* 0.28 V, where the array drew 0.22 uA
xclamp_top vssa vssa clamp_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xclamp_bottom clamp_mid clamp_mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends retention
