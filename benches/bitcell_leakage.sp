bitcell leakage in sleep: one cell holding a 1 with both bitlines at ground, and lone access devices
.include ../cells/bitcell.sp

* the cell as it sits in sleep: wordline low, bitlines held at ground by the bitline clamps
vcell vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 0
vblb blb 0 0
xcell bl blb wl vdd 0 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* lone access devices at the full supply across them and the gate at 0 V: the cell's own
* length and two others, since this kit's devices leak more as they get longer
vdrain drain 0 {vdd}
vs13 s13 0 0
vs50 s50 0 0
vs100 s100 0 0
xl13 drain 0 s13 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xl50 drain 0 s50 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
xl100 drain 0 s100 0 sg13_lv_nmos w=0.15u l=1.0u ng=1

.op
.control
run
let cell = -i(vcell)
let access = i(vbl) + i(vblb)
let cell_na = 1e9 * cell
let access_na = 1e9 * access
let array_ua = 256e6 * cell
let l13_na = 1e9 * i(vs13)
let l50_na = 1e9 * i(vs50)
let l100_na = 1e9 * i(vs100)
echo "cell_na = $&cell_na"
echo "cell_access_na = $&access_na"
echo "array_ua = $&array_ua"
echo "access_l013_na = $&l13_na"
echo "access_l050_na = $&l50_na"
echo "access_l100_na = $&l100_na"
.endc
.end
