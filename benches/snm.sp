static noise margins of the bitcell, butterflies from open-loop halves: read, and hold on the array's retention source
.include ../cells/bitcell.sp
.include ../cells/retention.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
csupply vdd 0 1n
rwordline vdd wl 1k

vsweep sweep 0 0
rsweep sweep in 1k

* both halves see the read bias: wordline high, bitline at the supply
xleft vdd wl in q vdd 0 0 bitcell_half
xright vdd wl in qb vdd 0 0 bitcell_half

* the array asleep on its footer and clamp: half the cells hold a 1 and half a 0, each with its
* high side on the supply, and the bitlines float with nothing but the cells on them; the
* periphery, which pulls them towards ground in the macro, is left out, so the source sits
* higher here than there
xretention vdd array_source vdd 0 retention
xone_left bl 0 one_low vdd vdd array_source 0 bitcell_half m=136
xone_right blb 0 vdd one_low vdd array_source 0 bitcell_half m=136
xzero_left bl 0 vdd zero_low vdd array_source 0 bitcell_half m=136
xzero_right blb 0 zero_low vdd vdd array_source 0 bitcell_half m=136

* both halves of the hold butterfly see the wordline low and the retention source
ehold hold_source 0 array_source 0 1
xhold_left 0 0 in hq vdd hold_source 0 bitcell_half
xhold_right 0 0 in hqb vdd hold_source 0 bitcell_half

.dc vsweep 0 {vdd} 4m

.control
save v(in) v(q) v(qb) v(hq) v(hqb) v(vdd) v(array_source)
run

* retention voltage across the sleeping cells
let retention_mv = 1e3 * (v(vdd)[0] - v(array_source)[0])
echo "retention_mv = $&retention_mv"

* butterfly: curve one is q = f(qb) from the left half, curve two is qb = f(q) from the right half.
* Both are turned by 45 degrees, so that along u the gap in w between the curves is the diagonal
* of the square that fits between them.
let x = v(in)
let butterfly = 0
while butterfly < 2
  if butterfly = 0
    let one = v(q)
    let other = v(qb)
    let bottom = 0
  else
    let one = v(hq)
    let other = v(hqb)
    let bottom = v(array_source)[0]
  end
  let n = length(x)
  let root = sqrt(2)
  let u1 = (x - one) / root
  let w1 = (x + one) / root
  let u2 = (other - x) / root
  let w2 = (other + x) / root

  let top = x[n-1]
  let usable = 1
  if n < 50
    let usable = 0
  end
  * only the low end of the sweep is checked: a half that cannot pull its output below the
  * middle is a cell without a hold, whose gaps give a margin near zero
  if one[0] < 0.5 * (top + bottom)
    let usable = 0
  end
  if other[0] < 0.5 * (top + bottom)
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
    let snm = snm_one
    if snm_zero < snm_one
      let snm = snm_zero
    end
    if butterfly = 0
      echo "snm_one_mv = $&snm_one"
      echo "snm_zero_mv = $&snm_zero"
      echo "rsnm_mv = $&snm"
    else
      echo "hsnm_mv = $&snm"
    end
  else
    echo "snm_error = 1"
  end
  let butterfly = butterfly + 1
end
.endc

.end
