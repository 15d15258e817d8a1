.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wr d db sae q vdd vssa vddp vss
* sixteen words
xcell0 bl blb wl0 vdd vssa vss bitcell
xcell1 bl blb wl1 vdd vssa vss bitcell
xcell2 bl blb wl2 vdd vssa vss bitcell
xcell3 bl blb wl3 vdd vssa vss bitcell
xcell4 bl blb wl4 vdd vssa vss bitcell
xcell5 bl blb wl5 vdd vssa vss bitcell
xcell6 bl blb wl6 vdd vssa vss bitcell
xcell7 bl blb wl7 vdd vssa vss bitcell
xcell8 bl blb wl8 vdd vssa vss bitcell
xcell9 bl blb wl9 vdd vssa vss bitcell
xcell10 bl blb wl10 vdd vssa vss bitcell
xcell11 bl blb wl11 vdd vssa vss bitcell
xcell12 bl blb wl12 vdd vssa vss bitcell
xcell13 bl blb wl13 vdd vssa vss bitcell
xcell14 bl blb wl14 vdd vssa vss bitcell
xcell15 bl blb wl15 vdd vssa vss bitcell

* periphery of the column
xpre bl blb pre_n vddp precharge
xwrite bl blb wr d db vss write_driver
xsense bl blb sae out outb vddp vss sense_amp
xlatch out outb sae q vddp vss output_latch
.ends
