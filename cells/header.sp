.subckt header header_n vdd vddp vss
* a length above minimum leaks about 2.5 times less for the same release
xp vddp header_n vdd vdd sg13_lv_pmos w=24u l=0.18u ng=24

* periphery decoupling
* mim capacitors above the periphery hold the rail through the sae edge; twelve left the
* read's sag at slow_cold and 85 C at 99.98 mV of its 100, thirteen give 97.3 mV
xdecap0 vddp vss cap_cmim w=18u l=18u
xdecap1 vddp vss cap_cmim w=18u l=18u
xdecap2 vddp vss cap_cmim w=18u l=18u
xdecap3 vddp vss cap_cmim w=18u l=18u
xdecap4 vddp vss cap_cmim w=18u l=18u
xdecap5 vddp vss cap_cmim w=18u l=18u
xdecap6 vddp vss cap_cmim w=18u l=18u
xdecap7 vddp vss cap_cmim w=18u l=18u
xdecap8 vddp vss cap_cmim w=18u l=18u
xdecap9 vddp vss cap_cmim w=18u l=18u
xdecap10 vddp vss cap_cmim w=18u l=18u
xdecap11 vddp vss cap_cmim w=18u l=18u
xdecap12 vddp vss cap_cmim w=18u l=18u
.ends header
