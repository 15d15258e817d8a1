.subckt sense_amp bl blb sae out outb vddp vss
* isolating pair, short for a fast cut-off on the sae edge
xiso1 out sae bl vddp sg13_lv_pmos w=1u l=0.13u ng=1
xiso4 outb sae blb vddp sg13_lv_pmos w=1u l=0.13u ng=1
* cross-coupled pull-ups, 0.3 um2 each
xpu2 out outb vddp vddp sg13_lv_pmos w=0.6u l=0.5u ng=1
xpu3 outb out vddp vddp sg13_lv_pmos w=0.6u l=0.5u ng=1
* cross-coupled pull-downs, 1.0 um2 each for 3.9 mV sigma
xpd5 out outb tail vss sg13_lv_nmos w=2u l=0.5u ng=1
xpd6 outb out tail vss sg13_lv_nmos w=2u l=0.5u ng=1
* footer, minimum length for fast resolution
xft7 tail sae vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends
