read static noise margin of one bitcell, butterfly from two open-loop halves
.include ../cells/bitcell.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
csupply vdd 0 1n
rwordline vdd wl 1k

vsweep sweep 0 0
rsweep sweep in 1k

* both halves see the read bias: wordline high, bitline at the supply
xleft vdd wl in q vdd 0 bitcell_half
xright vdd wl in qb vdd 0 bitcell_half

.dc vsweep 0 {vdd} 4m

.control
save v(in) v(q) v(qb)
run

* butterfly: curve one is q = f(qb) from the left half, curve two is qb = f(q) from the right half.
* Both are turned by 45 degrees, so that along u the gap in w between the curves is the diagonal
* of the square that fits between them.
let x = v(in)
let n = length(x)
let root = sqrt(2)
let u1 = (x - v(q)) / root
let w1 = (x + v(q)) / root
let u2 = (v(qb) - x) / root
let w2 = (v(qb) + x) / root

let top = x[n-1]
let usable = 1
if n < 50
  let usable = 0
end
if v(q)[0] < 0.5 * top
  let usable = 0
end
if v(q)[n-1] > 0.5 * top
  let usable = 0
end
if v(qb)[0] < 0.5 * top
  let usable = 0
end
if v(qb)[n-1] > 0.5 * top
  let usable = 0
end

* u1 rises and u2 falls along the sweep, so one pointer walks curve two backwards
let gap_one = -1e3
let gap_zero = -1e3
let j = n - 1
let i = 0
while i < n
  let walk = 1
  while walk > 0
    let walk = 0
    if j > 0
      if u2[j-1] < u1[i]
        let j = j - 1
        let walk = 1
      end
    end
  end
  if j > 0
    if u2[j] <= u1[i]
      let t = 0
      let span = u2[j-1] - u2[j]
      if span > 0
        let t = (u1[i] - u2[j]) / span
      end
      let gap = w1[i] - w2[j] - t * (w2[j-1] - w2[j])
      if gap > gap_one
        let gap_one = gap
      end
      if -gap > gap_zero
        let gap_zero = -gap
      end
    end
  end
  let i = i + 1
end

if gap_one < -1e2 or gap_zero < -1e2
  let usable = 0
end

if usable > 0
  let snm_one = 1e3 * gap_one / root
  let snm_zero = 1e3 * gap_zero / root
  let rsnm = snm_one
  if snm_zero < snm_one
    let rsnm = snm_zero
  end
  echo "snm_one_mv = $&snm_one"
  echo "snm_zero_mv = $&snm_zero"
  echo "rsnm_mv = $&rsnm"
else
  echo "snm_error = 1"
end
.endc

.end
