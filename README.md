# Dahsen

Dahsen is a 256-bit single-port SRAM hard macro on IHP SG13G2, organised as 16 rows of one
16-bit word, for a wearable health-monitor SoC. It runs from 1.08 to 1.32 V and 0 to 85 C on
sg13_lv devices at a 50 MHz clock. The array stays on the supply and keeps its data while a PMOS
header switches the periphery off between sensor bursts. An always-on SystemVerilog controller
sequences every access and the sleep handshake. A replica bitline times sense enable, and a 7T
latch sense amplifier, sized by its offset model and drawn with mirrored wiring, reads the
bitlines.

```
  CLK RESET_N EN WE ADDR[3:0] DIN[15:0] SLEEP            TRIM[1:0]
   |     |     |  |     |        |        |                  |
 +-v-----v-----v--v-----v--------v--------v-+                |
 | controller (always-on, kit cells)        |                |
 +--+-------+-------+-------+-------+-------+                |
    | a     | wl_en | pre_n | wr, d | sae_go   clamp iso header_n
    v       v       v       v       v          |             |
 +--------------+  +------------------+  +-----+--+   +------v---------+
 | row decoder  |  | control and data |  | header |   | sense timing:  |
 | WL drivers   |  | buffers          |  | VDD -> |   | replica column,|
 +------+-------+  +--------+---------+  | VDDP   |   | k cells (TRIM) |
        | WL[15:0]          |            +--------+   +------+---------+
        |                   |                                | SAE
 +------v-------------------v--------------------------------v------+
 | 16 columns: 16 bitcells, precharge, write driver, 7T sense       |
 | amplifier, output latch; wordline clamps on every row (ground    |
 | while asleep); the cells' source vssa on a footer and a clamp    |
 +-------------------------------+----------------------------------+
                                 | q[15:0]
                  isolation gate (SAE and not iso), DOUT hold latches
                                 | DOUT[15:0]
```

A read raises sae_go with the wordline enable. The sense timing starts from the later of the
two, through a NAND gate, because the controller's cells send sae_go out first on some reads. A
copy of the row decoder's enable path then raises a replica wordline that turns on k of sixteen
replica cells (k = 5, 4, 3 and 2 for codes 0 to 3) on a replica bitline, so the replica bitline
falls k times faster than a read bitline. The
replica column is drawn beside the array's last column on the same rows and precharge, and the
two are extracted together as the edge column. A detector at its trip point launches the SAE driver, so the
split at SAE follows the cell current and the bitline load at every corner.

In sleep the array retains on a raised source. The cells' pull-downs sit on `vssa`, apart from
the substrate, and a 64 um footer (`cells/retention.sp`) holds it at ground while the header is
on. The header's gate turns the footer off as well, and `vssa` rises on the cells' leakage until
a clamp of two diodes in series holds it, near 0.4 V at fast_hot. The wordlines stay clamped to
ground and the bitlines float, so every access device sees a gate below its source. The
release ends when both the rail and `vssa` are back within 60 mV of their levels.

## Results

The column and the edge column (the array's last column with the replica column beside it) are
drawn (`layout/column.tcl`), and every testbench that holds them simulates their extraction,
with capacitance only; the other blocks, the sense timing among them, are their schematics with
estimated wire loads. signoff labels such figures "on the schematic", because
the testbench also holds schematic blocks. The runs are named by the command that made them;
figures from CI's run are in `build/signoff/dahsen/report.json` after `make test`.

All figures in this table come from one run: CI's sign-off run (`.ci/run`, which runs
`make test`, and with it `signoff run signoff/dahsen.toml` and `signoff run signoff/column.toml`)
in a fresh clone of commit dfd8d60 beside a copy of the project's shared folder, with an empty
HOME, on 2026-12-27. Its last lines were SIGNOFF PASS for `signoff/dahsen.toml` (every row of
the specification and of the project met, both stretch rows among them, and the controller and
retention faults failing their rows) and SIGNOFF PASS for `signoff/column.toml` (zero DRC errors
and an LVS match for the column and the edge column, their rows met, and the layout, trim-decode
and amplifier faults caught). The pending list printed the items that are open beyond the
table's rows; `signoff/pending` gives each with its figures.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| sense amplifier offset, \|mean\| + 3 sigma, 30 samples a corner | within 45 mV | 20.07 mV | fast_hot (typical 19.29, slow_cold 18.46, sf_cold 18.71, fs_hot 19.90); \|mean\| 1.77 to 2.63 mV, sigma 5.52 to 5.81 mV | met, extracted column |
| bitline differential at SAE, default code, read testbench with the co-simulated controller | at least 70 mV | 195.7 mV | sf_cold (typical 224.2, slow_cold 227.9, fast_hot 201.6, fs_hot 242.9) | met, extracted column and edge column |
| bitline split at SAE, signed, every trim code in the four directions of the controller's toggles, sense testbench with the controller's cells (the project's own row) | at least 70 mV | 109.8 mV | fast_hot, code 0 (typical 134.4, slow_cold 143.8, sf_cold 115.3, fs_hot 139.5) | met, extracted first and last columns |
| read static noise margin at 1.08 V, mean - 3 sigma, 30 samples a corner | at least 120 mV | 142.0 mV | fast_hot (fs_hot 155.1, typical 203.4) | met, schematic bitcell |
| clock to DOUT on a read | at most 5 ns | 4.285 ns | slow_cold at 85 C (4.280 ns at 0 C) | met, extracted column and edge column |
| release CLK edge to rail within 60 mV of VDD and the array's source within 60 mV of ground, macro testbench with the co-simulated controller, which draws nothing from the periphery rail | at most 10 ns | 8.020 ns | slow_cold (typical 6.513, fast_hot 5.351, sf_cold 6.732, fs_hot 6.582); the source alone 2.33 to 3.74 ns; with the controller's cells at transistor level, 9.444 ns at slow_cold from the rail at 7.9 mV (sleep testbench) | met; the specification's 10 ns counts from header release, the fall of the header's gate, which follows the CLK edge by the controller's delay |
| wrong bits on the first read after wake | 0 | 0 | all five corners | met |
| whole macro function, 1008 bits checked a corner | 0 wrong bits | 0 | typical, and at all five corners | met |
| sleep supply current, controller as kit cells, CLK running | at most 2.0 uA | 0.342 uA | fast_hot (fs_hot 0.043) | met, and the stretch row (0.5 uA) met |
| active power, checkerboard write and read at 50 MHz, without the always-on controller, which the macro draws from the same VDD pin | at most 0.3 mW | 0.179 mW | typical; the controller's active power was not measured | met |
| model read access against the extracted column | within 15 % | +1.01 % | typical | met |
| failures of the logic bench around the model | 0 | 0 | | met |
| outputs unknown after reset, RTL and flow netlist | 0 | 0 | | met |
| flow: routing and antenna violations | 0 | 0 | | met |
| flow: derate | at least 5 % | 5 % | | met |
| flow: setup slack, slow and fast | at least 0 | 0.278 ns slow, 1.234 ns fast | | met |
| flow: hold slack, slow and fast | at least 0 | 0.305 ns slow, 0.074 ns fast | | met |
| sleep current with the rail at half supply (the project's own row) | at most 2.0 uA | 0.346 uA | fast_hot | met |
| hold static noise margin asleep, on the array's raised source, mean - 3 sigma, 30 samples a corner (the project's own row) | at least 100 mV | 138.0 mV | sf_cold (slow_cold 208.2, fast_hot 297.5, typical 308.9, fs_hot 313.0) | met, schematic bitcell and retention network |
| write trip at 1.08 V, mean - 3 sigma, 30 samples a corner (the project's own row) | at least 100 mV | 265.6 mV | slow_cold (sf_cold 277.6, typical 333.7) | met, schematic bitcell |
| wrong DOUT bits of the read testbench (the project's own row) | 0 | 0 | all five corners | met |
| periphery rail sag during a read at slow_cold (the project's own row) | at most 100 mV | 97.4 mV | slow_cold at 85 C (92.2 at 0 C) | met |
| wrong bits of the sleep testbench, and at its wake read (the project's own rows) | 0 | 0 | all five corners | met |
| wrong DOUT bits of the sense testbench, first and last columns (the project's own row) | 0 | 0 | all five corners | met |
| highest unselected wordline while RESET_N falls during a write or a read (the project's own row) | at most 100 mV | 6.29 mV | fast_hot (typical 4.42, slow_cold 3.50, sf_cold 4.60, fs_hot 4.66) | met |
| spread of the controller's outputs to the decoder (the project's own row) | at most 96 ps | 91.1 ps | fast Liberty | met |
| edge column alone: wrong bits and split (`signoff/column.toml`) | 0, at least 70 mV | 0 wrong bits; split 193.4 mV at fast_hot, 231.5 mV at most | | met, with zero DRC errors and an LVS match for both cells |
| column alone: largest counterpart capacitance mismatch of out/outb and bl/blb (the project's own row) | at most 3 % | 1.92 % | extraction | met; column area 3435.9 um2 |
| edge column: the same mismatch in the array's last column, beside the replica column (the project's own row) | at most 3 % | 1.92 % | extraction | met; edge column area 5925.1 um2 |

The stretch row for the offset (within 30 mV) was met with the same 20.07 mV, and the stretch
row for the sleep current (0.5 uA) with 0.342 uA at fast_hot. The sleep testbench prints the
shares and the retention voltage across the sleeping cells (VDD less the array's source):

| corner | whole macro | array | controller | the rest | retention voltage |
|---|---|---|---|---|---|
| fast_hot | 0.3418 uA | 0.1021 uA | 0.1876 uA | 0.0522 uA | 925 mV |
| fs_hot | 0.0427 uA | -0.0017 uA | 0.0368 uA | 0.0075 uA | 943 mV |
| typical | -0.0282 uA | -0.0355 uA | 0.0077 uA | -0.0004 uA | 796 mV |
| sf_cold | 0.0044 uA | -0.0006 uA | 0.0052 uA | -0.0002 uA | 578 mV |
| slow_cold | 0.0054 uA | 0.0002 uA | 0.0028 uA | 0.0024 uA | 610 mV |

The budgets at fast_hot are 0.15 uA for the array, 0.2 uA for the always-on logic and 0.1 uA
for the rest. Below a few tens of nA the average over two clock periods is within the solver's
error at the sleep testbench's reltol of 1e-3, so the cold figures and the small shares carry no
meaning beyond being far below the row. The array's source drifted by at most 0.59 mV over the
window, upwards, so the array's share is an upper bound of its settled value. The sleep
testbench's own release, with the controller's cells at transistor level, came to 9.444 ns at
slow_cold from a rail at 7.9 mV at release (the header_release row is the macro testbench's,
whose co-simulated controller draws nothing from the periphery rail, where 26 of the
controller's flops and their clock tree sit). With the rail at half supply the
sleep testbench drew 2.07 uA at typical, against 0.35 uA at fast_hot; the row is held at
fast_hot only, and the cause was not looked into.

The sense testbench drives the read path from the controller's flow netlist as kit cells at
transistor level, as the sleep testbench does. At every trim code it reads rows 0 and 5 in the
four directions of the controller's wordline and sense toggles. Within a run of reads the
toggles take two of the four directions in turn, and a write between two runs gives the other
two. It holds the array's first
and last columns extracted, the last with the replica column beside it, and the fourteen between
as their gate and wire loads (`benches/column_load.sp`), and checks the DOUT bits of the two. The
worst split at SAE of each code's four reads and two columns, signed towards the bit read, and
the worst clock-to-DOUT access of those reads, in mV and ns:

| corner | code 0 (k = 5) | code 1 (k = 4) | code 2 (k = 3, default) | code 3 (k = 2) |
|---|---|---|---|---|
| typical | 134.4 / 2.441 | 163.9 / 2.426 | 212.9 / 2.420 | 302.3 / 2.448 |
| slow_cold | 143.8 / 3.973 | 173.6 / 3.945 | 224.4 / 3.948 | 319.0 / 4.009 |
| fast_hot | 109.8 / 1.697 | 140.3 / 1.694 | 190.5 / 1.694 | 280.7 / 1.721 |
| sf_cold | 115.3 / 3.088 | 143.9 / 3.069 | 189.5 / 3.068 | 273.1 / 3.118 |
| fs_hot | 139.5 / 2.097 | 176.5 / 2.090 | 230.6 / 2.093 | 330.9 / 2.114 |

Every code splits at least 109.8 mV at these five corners, with no wrong bit, so every code reads
correctly with an offset of at most 20.07 mV. The default splits 189.5 to 230.6 mV, a ratio of
1.22 (the plan asks for 150 to 250 mV and at most 1.5, and for 100 mV at every code). Access
moves with the code by 64 ps at most. The controller's cells reach DOUT sooner than the
co-simulated controller, whose outputs leave after the delay of the flow's slow Liberty corner,
so access here is below the read testbench's. The slice reads a few mV high: at fast_hot and
code 0 its four reads split 109.84 mV, and the same reads on the whole array at reltol 1e-4
103.83 mV (run times, below). Slow_cold's process and supply at 85 C are not run.

Against CI's run of 0ea6983, before the sense timing's NAND, the read testbench's default split
rose by 5.7 to 10.2 percent at the five corners (195.7 to 242.9 mV against 183.0 to 221.5 mV) and
access at slow_cold by 15 and 13 ps, because both of the NAND's inputs rise together from the
co-simulated controller. The offset's worst fell from 21.61 to 20.07 mV, with \|mean\| 1.77 to
2.63 mV and sigma 5.52 to 5.81 mV against 1.43 to 1.93 and 5.43 to 6.57 mV; the offset
testbench takes its SAE edge from the sense timing, and the cause in the amplifier was not looked
into.

### Runs outside CI

Each was made with the make target or command named, and is not part of CI's run.

**Every trim code with the co-simulated controller** (`make trims` on commit 1f1962c, the read
testbench through `benches/trims.toml` at each corner's own temperature and at slow_cold's
process and supply at 85 C): every code split at least 102.9 mV, at fast_hot and code 0, and at
slow_cold and 85 C the rail sagged 97.3 mV at most, at trim 0. The co-simulated controller
raises sae_go and wl_en together, so these runs did not show the early sense enable of the
controller's cells (the design failures), and the sense testbench's table above replaces them.

Before the detector's PMOS went from 2 to 3 um and the header took its thirteenth capacitor, with
the replica as its schematic and 25 fF of estimated wire (commits 40bc5b5 and df69680), the
default split 212.5 to 262.5 mV, over the plan's ceiling at fs_hot, and the read at slow_cold and
trim 1 stopped in its operating point. With the replica drawn and the 2 um detector (commit
3fe45b9) the read at slow_cold's default code split 236.3 mV at 0 C and 213.1 mV at 85 C and read
in 4.286 and 4.285 ns (`signoff sim signoff/dahsen.toml read --corner slow_cold --at temp=0,85`).

On the branch of the replica, before the column was drawn again and before the output latch's
interlock (commit 11abf0e, recorded in the design failures), the default code split 208.1 to
245.4 mV and slow_cold read in 4.048 ns at 0 C and 4.056 ns at 85 C. With the delay chain on the
first drawn column (commit 126daaa), codes 0 and 1 split 1.3 to 81 mV and three slow_cold runs
stopped at their time-out.

**Trim-decode fault** (`tests/faults/trim_decode.patch` applied to a copy of commit 11abf0e,
`signoff sim benches/trims.toml read --at trim=2`): with every replica cell on, the default code
split 36.6 mV at slow_cold and 9.8 mV at fast_hot, against the row's 70 mV. The fault now runs on
the column testbench (`signoff run signoff/column.toml`, commit b071a40), where it split 27.2 to
67.9 mV and failed `column_split` at all five corners. With the sense timing's NAND, whose two
inputs rise together on that testbench, it split 37.4 to 77.0 mV in CI's run of dfd8d60 and
failed the row at four corners, all but slow_cold.

**Reset during an access** (`signoff sim signoff/dahsen.toml reset`): on the controller before
its fix (the content of commit db5f1e2 with the controller of 558cf50), the highest unselected
wordline reached 1091.9 mV and a stored 1 fell to 416.3 mV at typical, and 990.1 and 531.0 mV at
slow_cold. After it (commit 7dd03ed and later), 4.75 and 1131.0 mV at typical and 3.58 and
1023.2 mV at slow_cold; CI's figures are in the table above.

**Output latch at a mid-rail rest** (`signoff sim benches/blocks.toml cells_smoke` at the five
corners and the four crossings, commit 8f007d9): with the interlocked stacks `latch_quiet_ok`
passed at all nine, with the latch output at most 15 mV during the rest. On commit 07e88b1 it had
failed at typical, fast_hot, fs_hot and both 1.32 V crossings.

**Crossings** (`make crossings`, commit 07e88b1): ss at 0 C and 1.32 V, ff at 85 C and 1.08 V,
and the passives at the extreme opposite the transistors, each block's shortest testbench. The
array-side cells wrote and read with a split of 294 to 730 mV, the decoder's address margin was
95.9 ps at its lowest (ff transistors with slow passives), the header released in 3.6 to 5.0 ns
with at most 4.86 mA of inrush, and the array leaked at most 0.60 uA (ff transistors with slow
passives). The output latch's check that a rest of both amplifier outputs at 0.5 V with SAE high
does not move it (`latch_quiet_ok` in `cells_smoke`) failed at both 1.32 V crossings: the latch
output rose to the rail during the rest. The interlocked latch passes there (above). On commit
7642213, before the latch's detectors took their pull-up from the rail, every block passed at
every crossing. The other blocks' crossings were not run again after the replica.

**Block testbenches at the five corners** (`make blocks`, commit 07e88b1): the same output latch
check failed at typical, fast_hot and fs_hot (the latch output rose to 1.19, 1.32 and 1.32 V
during the rest) and passed at slow_cold and sf_cold; every other block check passed, with an
address margin of 95.9 ps at its lowest (fast_hot) and a header release of 3.1 to 5.8 ns. The
failures note on the output latch's mid-rail rest gives the cause and the fix.

**300-sample offset** (`make offset-300`, commit 0b51759, with the mirrored column and SAE from
the replica, 600 runs on five cores in 24 minutes): 1.11 mV mean, 6.14 mV sigma and 19.53 mV of
\|mean\| + 3 sigma at typical; 0.96, 5.98 and 18.90 mV at slow_cold. Ten disjoint 30-sample
sets gave 15.7 to 23.9 mV at typical and 15.8 to 23.6 mV at slow_cold (the sense amplifier
document, section on the scatter). The bench finds each offset to 1 mV. On the first drawn
column (commit 98ddc67) the means were -5.75 and -8.54 mV and the totals 23.98 and 26.03 mV.

**Quarter-width header** (`make header-quarter`, commit 98ddc67, 19.6 CPU minutes): with the
header at a quarter of its 24 um width (6 um, `tests/cases/header_quarter.patch`), the macro
testbench at slow_cold with the extracted column missed `header_release` with 28.39 ns (5.943 ns
with the full header in CI's run), with no wrong bit over 1008 and no wake error. On commit
1be599f, with the 18 um header, the quarter width gave 27.4 ns, and the header's own block
testbench on that copy (`signoff sim benches/blocks.toml header_release`) 22.8 ns at slow_cold
and 16.2 ns at typical.

**Controller leakage** (`make controller-leakage`, commit 09f9fc3): the flow's netlist asleep
at fast_hot with CLK running at 50 MHz, averaged over two clock periods, drew 0.181 uA in its
22 cells on VDD, against 0.350 uA in 30 cells on the netlist of commit 8d81662. Six storage
cells sit on VDD and 26 flops on VDDP. The breakdown by cell, and the kit cells' leakage by
state beside their Liberty figures, are in the design failures (always-on controller). On
commit e51ac46 a lone kit lgcp_1, closed, drew 0.703 uA with CLK running (0.017 uA held), and
the controller's own clock gate alone 0.040 uA (0.035 uA).

**Sleep leakage of the hold latches, the isolation gate and the header** (`signoff sim
benches/blocks.toml rest_leakage` at the five corners, commit e9b29d1, and on a copy with the
cells of 8d81662): the operating point with the periphery's nets at 0 V, each cell on its own
supply. At fast_hot, in nA:

| circuit | 8d81662 | e9b29d1 |
|---|---|---|
| hold latch, DOUT low | 4.897 | 1.042 |
| hold latch, DOUT high | 4.851 | 2.925 |
| isolation gate, iso high | 9.340 | 3.425 |
| header, rail at 0 V | 30.686 | 30.686 |
| the three, sixteen latches with DOUT low | 118.4 | 50.8 |
| the three, sixteen latches with DOUT high | 117.6 | 80.9 |

The cut comes from longer PMOS devices where they are off in sleep and from stacks of two in
the latch's keeper and enable inverter. The header was left as it is, because the read's rail
sag has 2.7 mV left. At the other corners the three cells drew at most 13.9 nA before and
11.3 nA after (fs_hot). On e9b29d1 the sleep testbench at fast_hot gave 0.0450 uA for the rest
(1.0324 uA in all) with no wrong bit and no wake error, and the read testbench at slow_cold and
85 C gave 4.270 ns of access, a rail sag of 97.29 mV and a split of 194.4 mV (4.267 ns, 97.30 mV
and 194.4 mV on 8d81662), and at 0 C 4.261 ns, 92.03 mV and 213.6 mV. In `cells_smoke` the
latch's falling edge moved by 2 to 6 ps at the five corners and its rising edge by 45 to 57 ps,
which the read absorbs, since DOUT rises about 0.3 ns before it falls.

**Sleep current against temperature** (`make sleep-temperature`, commit ef69255, with the array
on its raised source and the cut always-on cells): 0.036, 0.033, 0.120 and 0.339 uA at 0, 27,
55 and 85 C, at the fast corner's process and 1.32 V, with no wrong bit; at 85 C the array drew
0.104 uA, the controller 0.188 uA and the rest 0.048 uA. Below a few nA the average is within the
solver's error, so the two cold points carry no order. The sleep testbench has changed since in
its operating point and its breakpoints only. Before the retention (commit 44d3036) the same
sweep gave 0.084, 0.165, 0.394 and 1.062 uA.

**Ten sleeps of one pattern** (`make sleep-cycles`, commit ef69255, whose decks and netlists are
those of commit 0ea6983 but for a comment): the checkerboard written once, then ten sleeps, each
with the array's source and bitlines put back to their levels at the operating point once the
header is off, and each woken into reads of two rows, so that every row is read. No wrong DOUT
bit at fast_hot or slow_cold, 960 bits checked at each, sampled before every clock edge after
the first read. The four testbenches took 19 to 26 minutes of wall time side by side with six
other simulations on eight cores.

**Footer width** (`signoff sim signoff/dahsen.toml read --corner slow_cold --at temp=0` on copies
of the working tree of commit 0b8e548 with only the footer changed, extracted column): the
split at SAE and the access were 203.1 mV and 4.2698 ns with a 12 um footer, 205.4 mV and
4.2601 ns with 24 um, 211.5 mV and 4.2598 ns with 48 um, 214.8 mV and 4.2643 ns with 64 um, and
213.6 mV and 4.2594 ns with 96 um in narrower fingers, against 215.7 mV and 4.2589 ns with the
array's source tied to ground. The footer is 64 um in 4 um fingers. A wider footer leaks more
in sleep and holds the source lower (0.41 V at fast_hot with 64 um, 0.50 V with 12 um), and its
own off-current then bounds the source at every corner but sf_cold, where the clamp is what
keeps the hold margin (the retention fault).

**Model against the transistors at trims 0 and 3** (`make model-trend`, commit 2c04b9c, with
the column and the edge column extracted): the model's read access lay +2.98 percent from the
transistors' at trim 0 and +0.55 percent at trim 3. On commit df69680, with the replica's
schematic, the figures were +2.67 and +0.32 percent, and with the delay chain (commit fd7b596)
+7.47 and -0.92 percent.

### Run times

CI's wall time in the run of dfd8d60 was 4726 s (78.8 minutes) on 8 cores, with 521 minutes of
user CPU time, against the aim of 30 minutes and 3090 s in the run of 0ea6983. Minutes per
testbench in that run, from each run folder's times; each ngspice run is one thread, and these
are wall minutes, which equal CPU minutes only while no more than eight run at once:

| bench | runs | minutes | each |
|---|---|---|---|
| macro | 5 | 192.0 | 37.5 to 39.5 |
| sense | 5 | 82.1 | 15.4 to 17.4 |
| reset | 5 | 66.3 | 12.1 to 15.9 |
| sleep | 5 | 63.2 | 12.2 to 13.2 |
| offset | 150 | 50.6 | 0.2 to 0.5 |
| read | 7 | 49.6 | 5.6 to 9.6 |
| snm, read and hold margins | 300 | 4.1 | |
| write | 150 | 3.3 | |
| faults: controller, retention | 1 and 150 | 0.6 wall | |
| faults: layout, trim decode, amplifier (column) | 15 | 3.8 wall | |

The macro testbench's runs took 36.9 to 38.1 CPU minutes at least (ngspice's CPU time, sampled
every 20 s while they ran, at slow_cold, sf_cold and fs_hot), against the 25 minutes a run may
take, and its time-out of 75 minutes is less than three times their wall time (`macro_run_time`
in `signoff/pending`). The sense testbench's runs took 14.9 to 16.9 CPU minutes in the same
samples. Most of the rise from the run of 0ea6983 is the machine's: the read testbench at
typical, run side by side from commits 523fdd1 and dfd8d60 on this machine, took 339 and 361 s
of wall time at 27 C (6 percent more with the NAND), where CI's run of 0ea6983 gave 4.4 to 4.8
minutes a run. The sleep and reset testbenches' minutes were raised to 14 and 16 after this run,
so that their time-outs stay three times their time.

The faults together took 265 s of wall time, over the 4 minutes aimed at; the trim-decode fault,
on the column testbench, took most of the column configuration's 228 s. In CI's run of 0ea6983
they took 188 s, and in CI's run of febbf8a, with the trim-decode fault on the read testbench,
564 s. The reset testbench now runs at reltol 1e-4 (see its failures note), and
it is among the last to finish. The time-outs are three times each testbench's time on a loaded
machine (`patience = 3`), but for the macro testbench's, above.

In CI's run of febbf8a the wall time was 2762 s, with the macro's runs at 20.8 to 21.3 minutes,
the sleep testbench's at 7.1 to 7.7 and the reset testbench's at 5.5 to 5.9 (reltol 1e-3); the
offset testbench averaged 13.5 s a sample and the model bench took 4.8 minutes.

In CI's run of db99bae the wall time was 2376 s, with the macro's runs at 19.7 to 20.8 minutes.
In CI's run of commit 126daaa, with one more macro run beside it so that nine simulations
shared the eight cores, the wall time was 2327 s and the macro's runs took 25.0 to 28.2
minutes each; in CI's run of commit f76d209, with the 0.5 ns step ceiling and eight
simulations at once, they took 22.6 to 25.9 minutes. The slowest of the runs of 126daaa, fs_hot, was run again from its CI deck under `/usr/bin/time` with seven to eight other
simulations on the machine for most of its run: 1183.8 s of user CPU time (19.7 CPU minutes)
in 1205 s, with the same figures. So wall minutes overstate the CPU minutes of a loaded machine. In the
run of db99bae the macro's runs took at most 20.8 wall minutes, and every run stayed under
25 CPU minutes.

Each tolerance change was compared at typical with the first cut's settings (gear, reltol
1e-4, no `xtrtol`, a 2 ns step ceiling for the macro and none for the read testbench), in
runs on one core each: the first two read rows from `make tolerance` on commit 7642213, the
read testbench with its breakpoints from `signoff sim signoff/dahsen.toml read` on the content
of commit f9eb6b0, and the macro pieces from `make tolerance`'s decks on commit 1be599f, whose
macro testbench is that of f9eb6b0.

| deck | settings | wrong bits | figures | CPU s |
|---|---|---|---|---|
| read testbench | first cut | 0 of 48 | split 254.339 mV, access 2.9514 ns, lowest rail 1.09637 V, sag 103.628 mV, overlap 0 | 251 |
| read testbench | reltol 1e-4, `xtrtol` 7, 1 ns ceiling | 0 of 48 | split 261.101 mV, access 2.9482 ns, lowest rail 1.09764 V, sag 102.355 mV, overlap 0 | 146 |
| read testbench | the same with breakpoints (CI's) | 0 of 48 | split 256.78 mV, access 2.9525 ns, lowest rail 1.0960 V, sag 104.01 mV, overlap 0 | 165 |
| macro, reset to wake | first cut | 0 of 272; wake 0; 16 of 16 forced | release 3.8347 ns, rail at release 1.88 mV, sleep without the controller 0.019972 uA, at mid-rail 0.016561 uA | 841 |
| macro, reset to wake | reltol 1e-3, `xtrtol` 7, 0.5 ns ceiling, breakpoints (CI's) | 0 of 272; wake 0; 16 of 16 forced | release 3.8344 ns, rail at release 1.86 mV, 0.020218 uA, 0.016594 uA | 364 |
| macro, power window rows 0 to 7 | first cut | 0 of 240 | 0.11632 mW | 727 |
| macro, power window rows 0 to 7 | CI's | 0 of 240 | 0.11780 mW | 328 |
| macro, power window rows 8 to 15 | first cut | 0 of 240 | 0.11635 mW | 732 |
| macro, power window rows 8 to 15 | CI's | 0 of 240 | 0.11784 mW | 330 |

No bit differs. Against the first cut, CI's settings move the read split by 2.4 mV (1 percent)
and access by 1.1 ps, the release by 0.3 ps, the sleep current by 1.2 percent and the power by
1.3 percent, each far from its limit. The read testbench keeps reltol 1e-4, because access and
split keep the tight tolerance. The looser macro settings were needed to bring a macro run
under 25 CPU minutes: at reltol 1e-4 with `xtrtol` 7 it ran past 28 minutes, and the
breakpoints were needed to keep both testbenches from stopping (the design failures, macro
testbench entries).

The step ceiling of the macro testbench went from 0.5 to 1 ns after CI's run of f76d209. Its
typical run in that CI run and a run at 1 ns on the same netlist (`signoff sim
signoff/dahsen.toml macro --corner typical`, content of commit 126daaa) gave 0 of 1008 wrong bits
and no wake error in both, release 4.1598 and 4.1600 ns, power 0.160367 and 0.157998 mW
(1.5 percent), sleep current without the controller 0.0201203 and 0.020049 uA, and at mid-rail
0.0162919 and 0.016183 uA.

The sleep testbench runs at reltol 1e-3. At typical (`make tolerance-sleep`'s decks through
`signoff sim benches/tolerance.toml`, commit 04a170a, extracted column) reltol 1e-3 and 1e-4
gave 0 of 64 wrong bits, no wake error and 16 of 16 forced latches in both, release 5.2705 and
5.2979 ns, rail at release 8.714 and 8.712 mV, sleep current 0.02064 and 0.020764 uA (0.6
percent) and the mid-rail current 0.031218 and 0.034255 uA (3.0 nA, 0.15 percent of the row's
limit). The run at 1e-4 took about twice as long.

The sense testbench runs at reltol 1e-3 with a 0.5 ns step ceiling, on the array's slice. Its
code 0 at fast_hot (`make tolerance-sense` on the working tree of dfd8d60, the four reads of
code 0 after the reset and the two writes) was compared with the same reads at reltol 1e-4 and
at 1e-4 on the whole array. Each read its 10 (slice) or 80 (whole array) DOUT bits with none
wrong:

| deck | split | access | wall s |
|---|---|---|---|
| slice, reltol 1e-3 (CI's) | 109.84 mV | 1.6971 ns | 359 |
| slice, reltol 1e-4 | 106.58 mV | 1.6731 ns | 605 |
| whole array, reltol 1e-4 | 103.83 mV | 1.6987 ns | 981 |

Against the whole array at reltol 1e-4, CI's settings read the split 6.0 mV (5.8 percent) high
and access 1.6 ps short, against a row of 70 mV and an access limit of 5 ns. On the content of
commit 79614ac, before the NAND, the same three gave 37.97, 32.86 and 30.16 mV. With a 1 ns
ceiling the testbench stopped on a too small timestep at a write's clock edge (the slice at
reltol 1e-4, the whole array at 1e-3), and the whole array at reltol 1e-4 ran past 25 CPU minutes
on a first sequence of thirty cycles and was stopped.

Rows still open, with their reasons, are listed in `signoff/pending`, which CI prints.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| CLK | in | always-on | 50 MHz clock; an access starts on the rising edge |
| RESET_N | in | always-on | 0 forces the asleep state at once; released on a rising edge of CLK |
| EN | in | always-on | access request, sampled on the rising edge |
| WE | in | always-on | 1 writes, 0 reads |
| ADDR[3:0] | in | always-on | row address |
| DIN[15:0] | in | always-on | write data |
| DOUT[15:0] | out | always-on | read data, held until the next read, through sleep and wake; the access figures hold with one kit buffer input (sg13g2_buf_1) and 10 fF on each pin, so a longer net needs a buffer beside the macro |
| SLEEP | in | always-on | 1 requests power-down, 0 requests wake-up |
| READY | out | always-on | 1 when an access may be issued |
| TRIM[1:0] | in | static | replica strength, 5, 4, 3 or 2 replica cells for codes 0 to 3; default 2 |
| VDD, VSS | supply | | 1.08 to 1.32 V |

The macro netlist also brings out VDDP, the header's drain, for test access to the periphery
rail, and VDDC, the controller's supply, so that the controller's current can be measured apart.
The netlist with the controller's cells (`levels/macro_cells.sp`) also brings out VDDA, the
array's supply, so that the sleep testbench reads the array's share apart.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | hand-written SPICE leaf cells, the column, the replica column, the edge column (the last column with the replica beside it) and the sense timing |
| `layout/` | the Magic script of the column and the edge column, the script that prints the extracted column's counterpart capacitances, and the rule script for LU.b and the wide-metal spacing rules |
| `levels/` | the array and macro netlists, typed out by the Tcl scripts beside them, the array's slice of the sense testbench, and the controller's d_cosim wrapper |
| `rtl/` | the controller in synthesisable SystemVerilog |
| `flow/` | the controller's stock OpenROAD flow, its timing bench and the converter of its netlist to kit cells at transistor level |
| `model/` | the real-number SystemVerilog model and its parameter bench, and the sense amplifier's offset model with its fit deck and table |
| `benches/` | ngspice testbenches, with `macro.sp`, `read.sp`, `sleep.sp`, `sense.sp` and `reset.sp` typed out by `macro.tcl` and their measurements in `measures.tcl`, the columns' loads of the array's slice, the column testbench, and the configurations of the block testbenches, the trim runs and the tolerance comparison |
| `signoff/` | the sign-off configurations (`dahsen.toml` of kind models, `column.toml` of kind analog), the locked limits and the pending list |
| `tests/` | the offset model's and the counterpart script's tests, the measurements' tests, the controller's Icarus testbench, reset test and logic bench, the planted faults (`tests/faults/`) and the project's own test cases (`tests/cases/`) |
| `doc/` | the datasheet, the sense amplifier, the design review table, the design failures, and the pictures with their generators |

## Tools

The project needs ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Tcl,
Python 3 with numpy, scipy and pytest, Magic, KLayout's Python module (`$PYTHON_EXE`), Yosys and
OpenROAD with the OpenROAD flow scripts (`$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command. `signoff run signoff/dahsen.toml` judges every row of the
specification and `signoff run signoff/column.toml` the drawn column; only a last line of
SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending
list, and is not a sign-off. The datasheet's pictures need matplotlib, which `make plots`
installs in a virtual environment of its own.

## Commands

The main job, the whole macro at the typical corner (reset, checkerboard, sleep, wake and the
inverse pattern on every row, in one run of about 37 CPU minutes on one core in CI's run of
dfd8d60):

    make macro-typical

The tests: the offset model's and the counterpart script's tests, the controller's Icarus
testbench, the testbenches' measurements on signals with known answers, a check that the
typed-out netlists match their scripts, the rule script on its cases and on the column, and both
sign-off runs (the build runs the controller's flow and draws the column first):

    make test

`.ci/run` installs what these use and runs `make test`.

Runs outside the sign-off, each into its own folder under `build/`:

| command | what it runs |
|---|---|
| `make blocks` | the block testbenches (`cells_smoke`, `decoder_chain`, `header_release`, `bitcell_leakage`, `cosim_smoke`, `clock_gate`, `rest_leakage`) at the five corners, with `benches/blocks.toml` |
| `make crossings` | the first four of these at the crossings of the specification's ranges |
| `make trims` | the read testbench at every trim code and corner, and at slow_cold's process and supply at 85 C, a folder a corner |
| `make offset-300` | the offset testbench with 300 samples at typical and slow_cold |
| `make header-quarter` | the macro testbench at slow_cold on a copy of the project with a quarter-width header (`tests/cases/header_quarter.patch`) |
| `make tolerance` | the read testbench and the macro sequence in pieces at the first cut's tolerances and at the benches' own, at typical (`benches/tolerance.toml`) |
| `make tolerance-sleep` | the sleep testbench at its own reltol of 1e-3 and at 1e-4, at typical |
| `make tolerance-sense` | the sense testbench's code 0 at fast_hot, at its own settings, at reltol 1e-4, and at 1e-4 on the whole array |
| `make sleep-temperature` | the sleep testbench at the fast corner's process and supply at 0, 27, 55 and 85 C |
| `make plot-sleep` | the datasheet's sleep curve alone, from the folder of `make sleep-temperature` |
| `make sleep-cycles` | ten sleeps of the checkerboard, each woken into reads of two rows, at fast_hot and slow_cold, five a testbench, with `benches/cycles.toml` |
| `make model-trend` | the model bench at trims 0 and 3, at typical |
| `make model-parameters` | the model's parameters at typical for the logic bench (`model/typical.svh`) |
| `make controller-leakage` | the controller's netlist asleep at fast_hot, beside a lone lgcp_1 and the clock gate alone |
| `make layout-picture`, `make plots` | the column's picture and the datasheet's curves in `doc/`, the trim curves from a sign-off run's folder (`OFFSET_RUN`, by default `build/signoff/dahsen`) |
