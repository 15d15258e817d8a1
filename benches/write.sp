write trip of one bitcell, both bitlines swept in turn with the wordline at the supply
.include ../cells/bitcell.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
csupply vdd 0 1n
rwordline vdd wl 1k

* one sweep writes q high, lowers bl to write it low, restores bl and lowers blb to write it
* high again, so that both trips come from the same mismatch draw
vsweep sweep 0 0
bbl bldrive 0 v = {vdd} - max(0, {vdd} - abs(v(sweep) - 2 * {vdd}))
bblb blbdrive 0 v = {vdd} - max(0, {vdd} - abs(v(sweep))) - max(0, {vdd} - abs(v(sweep) - 4 * {vdd}))
rbl bldrive bl 100
rblb blbdrive blb 100

xcell bl blb wl vdd 0 0 bitcell

.dc vsweep 0 {4 * vdd} 1m

.control
save v(sweep) v(bl) v(blb) v(xcell.q) v(xcell.qb)
run

let s = v(sweep)
let n = length(s)
let top = s[n-1] / 4
let state = v(xcell.q) - v(xcell.qb)

* the cell must hold q high before each write and flip exactly once in each
let usable = 1
let trip_zero = -1
let trip_one = -1
let i = 1
while i < n
  if s[i] > top and s[i] <= 2 * top
    if state[i-1] > 0 and state[i] <= 0 and trip_zero < 0
      let trip_zero = v(bl)[i-1]
    end
  end
  if s[i] > 3 * top
    if state[i-1] < 0 and state[i] >= 0 and trip_one < 0
      let trip_one = v(blb)[i-1]
    end
  end
  let i = i + 1
end

let mark = floor(n / 4)
if state[mark] <= 0
  let usable = 0
end
if state[3 * mark] >= 0
  let usable = 0
end
if state[n-1] <= 0
  let usable = 0
end
if trip_zero < 0 or trip_one < 0
  let usable = 0
end

if usable > 0
  let write_zero = 1e3 * trip_zero
  let write_one = 1e3 * trip_one
  let write_trip = write_zero
  if write_one < write_zero
    let write_trip = write_one
  end
  echo "write_zero_mv = $&write_zero"
  echo "write_one_mv = $&write_one"
  echo "write_trip_mv = $&write_trip"
else
  echo "write_error = 1"
end
.endc

.end
