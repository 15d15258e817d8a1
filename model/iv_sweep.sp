sense amplifier device currents for the offset model
* nmos at each candidate length, source and bulk at 0
vgn gn 0 0
vdn dn 0 0.05
vn1 dn d1 0
xn1 d1 gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vn2 dn d2 0
xn2 d2 gn 0 0 sg13_lv_nmos w=1u l=0.2u ng=1
vn3 dn d3 0
xn3 d3 gn 0 0 sg13_lv_nmos w=1u l=0.3u ng=1
vn4 dn d4 0
xn4 d4 gn 0 0 sg13_lv_nmos w=1u l=0.4u ng=1
vn5 dn d5 0
xn5 d5 gn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vn6 dn d6 0
xn6 d6 gn 0 0 sg13_lv_nmos w=1u l=0.7u ng=1
vn7 dn d7 0
xn7 d7 gn 0 0 sg13_lv_nmos w=1u l=1u ng=1

* pmos at the same lengths, source and bulk at the supply
vsup sup 0 {vdd}
vgp gp 0 0
vdp dp 0 0
vp1 e1 dp 0
xp1 e1 gp sup sup sg13_lv_pmos w=1u l=0.13u ng=1
vp2 e2 dp 0
xp2 e2 gp sup sup sg13_lv_pmos w=1u l=0.2u ng=1
vp3 e3 dp 0
xp3 e3 gp sup sup sg13_lv_pmos w=1u l=0.3u ng=1
vp4 e4 dp 0
xp4 e4 gp sup sup sg13_lv_pmos w=1u l=0.4u ng=1
vp5 e5 dp 0
xp5 e5 gp sup sup sg13_lv_pmos w=1u l=0.5u ng=1
vp6 e6 dp 0
xp6 e6 gp sup sup sg13_lv_pmos w=1u l=0.7u ng=1
vp7 e7 dp 0
xp7 e7 gp sup sup sg13_lv_pmos w=1u l=1u ng=1

* gate and junction capacitance near mid-rail
vgc gc 0 0.6
xnc gc gc 0 0 sg13_lv_nmos w=1u l=1u ng=1
vpc pc 0 0.6
xpc pc pc sup sup sg13_lv_pmos w=1u l=1u ng=1

.control
op
let vsupply = v(sup)
echo "supply = $&vsupply"
let cgn = @n.xnc.nsg13_lv_nmos[cgg]
let cjn = @n.xnc.nsg13_lv_nmos[cjd]
let cgp = @n.xpc.nsg13_lv_pmos[cgg]
let cjp = @n.xpc.nsg13_lv_pmos[cjd]
echo "cap = $&cgn $&cjn $&cgp $&cjp"
set vsup = "$&vsupply"
set k = 0
foreach vds 0.025 0.1 0.3 0.6 1.32
  let k = $k + 1
  set k = "$&k"
  alter vdn dc=$vds
  dc vgn 0 1.32 0.02
  wrdata iv_n_$k i(vn1) i(vn2) i(vn3) i(vn4) i(vn5) i(vn6) i(vn7)
  destroy all
end
set k = 0
foreach vsd 0.025 0.1 0.3 0.6 1.32
  let k = $k + 1
  set k = "$&k"
  let vd = $vsup - $vsd
  alter vdp dc=$&vd
  dc vgp 0 1.32 0.02
  wrdata iv_p_$k i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7)
  destroy all
end
.endc
.end
