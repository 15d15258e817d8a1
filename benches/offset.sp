sense amplifier input offset by bisection on the column
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/output_latch.sp
.include ../cells/column.sp
.include ../cells/replica_column.sp
.include ../cells/sense_timing.sp
.param dv=0
.param vcm={vdd-0.05}

vsup vsup 0 {vdd}
rsup vsup vddp 1
rsupa vsup vdd 1
csup vddp 0 1n
csupa vdd 0 1n

* bitline differential through the source impedance
vbl blsrc 0 {vcm+dv/2}
vblb blbsrc 0 {vcm-dv/2}
rbl blsrc bl 2k
rblb blbsrc blb 2k
cbl bl 0 20f
cblb blb 0 20f

* idle wordlines, precharge and write driver
rwl wl 0 1k
vpre pre_src 0 {vdd}
rpre pre_src pre_n 1k
rwr wr 0 1k
rd d 0 1k
rdb db 0 1k

* sense enable from the sense timing at trim 2 and its replica column, with the other
* columns' load; the replica precharge is released just before sae_go rises. The replica is its
* schematic with estimated wire, not the drawn edge column, because the bitlines are held by
* their sources and only the shape of the SAE edge matters here
vgo go_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rgo go_src sae_go 1k
vreplica_pre replica_pre_src 0 pwl(0 0 0.4n 0 0.5n {vdd})
rreplica_pre replica_pre_src replica_pre_n 1k
rtrim1 vddp trim1 1k
rtrim0 trim0 0 1k
xtiming sae_go sae_go trim0 trim1 rbl rwl_base rwl_trim0 rwl_trim1 rwl_spare sae vddp 0 sense_timing
xreplica rbl rblb rwl_base rwl_base rwl_trim0 rwl_trim1 rwl_trim1 rwl_spare rwl_spare rwl_spare
+ rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare rwl_spare replica_pre_n vdd 0 vddp 0 replica_column
crbl rbl 0 25f
csae sae 0 200f

xcolumn bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wr d db sae q vdd 0 vddp 0 column
.tran 20p 4n

.control
let lo = -0.064
let hi = 0.064
let step = 0
while step < 7
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  run
  let qend = v(q)[length(v(q)) - 1]
  let supply = v(vddp)[length(v(vddp)) - 1]
  if qend > supply / 2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let offset_mv = 1000 * (lo + hi) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
