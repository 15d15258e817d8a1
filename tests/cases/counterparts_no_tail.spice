* extracted column with known counterpart capacitances
C0 out vss 40f
.subckt column bl blb sae q vdd vddp vss
Cw1 out outb 1f
Cw4 out sae 0.8f
Cw5 outb sae 8e-16
Cw6 out vddp 2f
Cw7 outb vddp 2f
Cw8 out bl 0.4f
Cw9 outb blb 0.4f
Cw10 bl vss 10f
Cw11 blb vss 10f
Cw12 q vss 1f
Cw13 out vss
+ 1f
Cw14 outb vss 0.75f
Cw15 q out 0.001f
.ends column
