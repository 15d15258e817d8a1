sense amplifier input offset by bisection
.include ../cells/sense_amp.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param dv=0
.param vcm={vdd-0.05}
vsup vsup 0 {vdd}
rsup vsup vddp 1
vbl blsrc 0 {vcm+dv/2}
vblb blbsrc 0 {vcm-dv/2}
rbl blsrc bl 2k
rblb blbsrc blb 2k
cbl bl 0 40f
cblb blb 0 40f
vsae saein 0 pwl(0 0 2n 0 2.1n {vdd})
xsaebuf sae saein vddp 0 sg13g2_buf_4
xsa bl blb sae out outb vddp 0 sense_amp
* output latch load
xlo outl out vddp 0 sg13g2_inv_1
xlob outbl outb vddp 0 sg13g2_inv_1
.tran 5p 3.2n
.control
set lo=-0.064
set hi=0.064
let lo=-0.064
let hi=0.064
let k=0
while k < 7
  let mid=(lo+hi)/2
  alterparam dv=$&mid
  reset
  run
  let d=v(out)[length(v(out))-1]-v(outb)[length(v(outb))-1]
  if d > 0
    let hi=mid
  else
    let lo=mid
  end
  destroy all
  let k=k+1
end
let off=1000*(lo+hi)/2
echo "offset_mv = $&off"
.endc
.end
