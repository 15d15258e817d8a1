header release, inrush, off-current and drop under read current
.include ../cells/header.sp

* always-on supply, header current through its own meter
vsup supply 0 {vdd}
rsup supply vdd 1
vmeter vdd header_vdd 0

* header gate from a kit buffer on vdd, released at 110 ns
vgate gate_src 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
xdrive header_n gate_src vdd 0 sg13g2_buf_2
xheader header_n header_vdd vddp 0 header

* periphery load, 2 pF estimated
cperi vddp 0 2p

* rail discharged to 0 V, the discharge device off 100 ns before release
vdis dis_gate 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xdis vddp dis_gate 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* read current near 150 uA (0.3 pC in 2 ns), held until the rail settles
iread vddp 0 pwl(0 0 140n 0 140.1n 150u 150n 150u 150.1n 0)

.save v(vdd) v(vddp) v(header_n) i(vmeter)
.tran 10p 155n 0 50p

.control
run
meas tran vd find v(vdd) at=109n
let half = vd/2
let settled = vd - 0.06

meas tran ioff avg i(vmeter) from=100n to=109n
let off_na = 1e9*ioff
echo "off_current_na = $&off_na"
meas tran vstart find v(vddp) at=110n
let start_mv = 1000*vstart
echo "rail_at_release_mv = $&start_mv"

meas tran tgate when v(header_n)=$&half fall=1 from=105n
meas tran trail when v(vddp)=$&settled rise=1 from=105n
let release = 1e9*(trail - tgate)
echo "release_ns = $&release"
meas tran ipeak max i(vmeter) from=109n to=139n
let inrush = 1000*ipeak
echo "inrush_ma = $&inrush"

meas tran vidle find v(vddp) at=139.9n
meas tran vload find v(vddp) at=149.9n
meas tran iload avg i(vmeter) from=149n to=149.9n
let drop = 1000*(vd - vload)
let ron = (vd - vload)/iload
echo "ir_drop_mv = $&drop"
echo "ron_ohm = $&ron"
.endc
.end
