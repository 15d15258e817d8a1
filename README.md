# Dahsen

Dahsen is a 256-bit single-port SRAM hard macro on IHP SG13G2, organised as 16 rows of one
16-bit word, for a wearable health-monitor SoC. It runs from 1.08 to 1.32 V and 0 to 85 C on
sg13_lv devices at a 50 MHz clock. The array stays on the supply and keeps its data while a PMOS
header switches the periphery off between sensor bursts. An always-on SystemVerilog controller
sequences every access and the sleep handshake, and a 7T latch sense amplifier, sized by its
offset model, reads the bitlines.

```
  CLK RESET_N EN WE ADDR[3:0] DIN[15:0] SLEEP            TRIM[1:0]
   |     |     |  |     |        |        |                  |
 +-v-----v-----v--v-----v--------v--------v-+                |
 | controller (always-on, kit cells)        |                |
 +--+-------+-------+-------+-------+-------+                |
    | a     | wl_en | pre_n | wr, d | sae_go   clamp iso header_n
    v       v       v       v       v          |             |
 +--------------+  +------------------+  +-----+--+   +------v------+
 | row decoder  |  | control and data |  | header |   | delay chain |
 | WL drivers   |  | buffers          |  | VDD -> |   | 4 taps      |
 +------+-------+  +--------+---------+  | VDDP   |   +------+------+
        | WL[15:0]          |            +--------+          | SAE
 +------v-------------------v--------------------------------v------+
 | 16 columns: 16 bitcells, precharge, write driver, 7T sense       |
 | amplifier, output latch; wordline clamps on every row, bitline   |
 | clamps on every column (both hold at ground while asleep)        |
 +-------------------------------+----------------------------------+
                                 | q[15:0]
                  isolation gate (SAE and not iso), DOUT hold latches
                                 | DOUT[15:0]
```

## Results

Every figure below is on the schematic with the kit's models; the column is not drawn yet, so
no figure is extracted. The runs are named by the command that made them; figures from CI's run
are in `build/signoff/dahsen/report.json` after `make test`.

All figures in this table come from one run: CI's sign-off run (`.ci/run`, which runs
`make test` and with it `signoff run signoff/dahsen.toml`) in a fresh clone of commit f9eb6b0,
on 2026-12-25. Later commits change only documents, the pending list's reasons and the read
testbench's `minutes`. Its last line was SIGNOFF OPEN: 12 of 23 rows met, and every other row
is on the pending list. CI's run of commit 469f502 (the same typed decks, with the read
testbench's `minutes` at 5) printed the same figures and the same last line, in 1663 s.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| sense amplifier offset, \|mean\| + 3 sigma, 30 samples a corner | within 45 mV | 19.58 mV | fs_hot (typical 19.07, slow_cold 17.84, fast_hot 19.55, sf_cold 18.28) | met on the schematic; not extracted |
| bitline differential at SAE | at least 70 mV | 218.4 mV | fast_hot (typical 256.8, slow_cold 270.0, sf_cold 238.2, fs_hot 254.4) | met on the schematic |
| read static noise margin at 1.08 V, mean - 3 sigma, 30 samples a corner | at least 120 mV | 142.0 mV | fast_hot (fs_hot 155.1, typical 203.4) | met |
| clock to DOUT on a read | at most 5 ns | 3.88 ns | slow_cold at 85 C (3.79 ns at 0 C; typical 2.95 ns) | met on the schematic |
| header release to rail within 60 mV | at most 10 ns | 5.46 ns | slow_cold (fast_hot 2.92) | met on the schematic |
| wrong bits on the first read after wake | 0 | 0 | all five corners | met on the schematic |
| whole macro function, 1008 bits checked a corner | 0 wrong bits | 0 | typical, and at all five corners | met on the schematic |
| active power, checkerboard write and read at 50 MHz | at most 0.3 mW | 0.120 mW | typical | met on the schematic |
| write trip at 1.08 V, mean - 3 sigma, 30 samples a corner (the project's own row) | at least 100 mV | 265.6 mV | slow_cold (sf_cold 277.6, typical 333.7) | met on the schematic |
| wrong DOUT bits of the read testbench (the project's own row) | 0 | 0 | all five corners | met on the schematic |
| periphery rail sag during a read at slow_cold (the project's own row) | at most 100 mV | 81.7 mV | slow_cold at 85 C (78.6 at 0 C) | met on the schematic |
| sleep supply current | at most 2.0 uA | not measured | fast_hot | open: the controller's current is not counted yet; the rest of the macro draws 0.71 uA at fast_hot |
| sleep current with the rail at half supply (the project's own row) | at most 2.0 uA | not measured | fast_hot | open: as above; the rest of the macro draws 0.64 uA |
| model agreement, logic bench, reset test, flow rows | | not measured | | open: not built |

The stretch row for the offset (within 30 mV) was met with the same 19.58 mV; the stretch row
for the sleep current is not measured. The macro testbench also printed, at every corner, 16 of
16 output latches forced to the complement of the wake read's word, no stray change on DOUT,
and the rail within 2.2 mV of ground at release. The read testbench's rail sag at the corners
that its row does not hold was 104.0 mV at typical, 134.8 mV at fast_hot, 121.1 mV at fs_hot
and 88.5 mV at sf_cold. The sign-off also noted that the read testbench's operating point
converged only through ngspice's transient fallback; the testbench gives every bitcell and
latch a power-up state with `.ic`, and why the operating point needed the fallback was not
looked into. The planted amplifier fault (a crossed isolating pair,
`tests/faults/amplifier.patch`) failed `read_errors`, as it must.

### Runs outside CI

Each was made with the make target or command named, and is not part of CI's run.

**Every trim code** (`make trims`, commit f9eb6b0, 60 runs in 154 CPU minutes): the read
testbench at each trim code and corner, at 0 and 85 C at every corner. Split at SAE in mV and
clock-to-DOUT access in ns; no run had a wrong bit or a precharge overlap, and none stopped.

| corner | temperature | trim 0 | trim 1 | trim 2 (default) | trim 3 |
|---|---|---|---|---|---|
| typical | 0 C | 19.2 / 3.222 | 140.5 / 2.965 | 272.6 / 2.940 | 385.1 / 2.927 |
| typical | 27 C | 12.7 / 3.296 | 127.8 / 3.011 | 256.8 / 2.953 | 368.6 / 2.956 |
| typical | 85 C | 3.1 / 3.443 | 103.5 / 3.108 | 228.2 / 3.025 | 338.1 / 3.020 |
| slow_cold | 0 C | 48.2 / 4.134 | 154.5 / 3.823 | 270.0 / 3.792 | 369.7 / 3.824 |
| slow_cold | 85 C | 17.0 / 4.476 | 119.0 / 3.968 | 231.6 / 3.882 | 326.6 / 3.892 |
| sf_cold | 0 C | 41.5 / 3.566 | 134.0 / 3.364 | 238.2 / 3.342 | 327.3 / 3.364 |
| sf_cold | 85 C | 10.2 / 3.814 | 97.2 / 3.479 | 196.4 / 3.414 | 283.0 / 3.416 |
| fast_hot | 0 C | 7.6 / 2.662 | 124.0 / 2.498 | 259.6 / 2.463 | 381.2 / 2.463 |
| fast_hot | 85 C | 0.5 / 2.826 | 87.2 / 2.622 | 218.4 / 2.560 | 331.5 / 2.552 |
| fs_hot | 0 C | 12.3 / 2.953 | 146.8 / 2.716 | 300.1 / 2.669 | 433.4 / 2.672 |
| fs_hot | 85 C | 1.5 / 3.182 | 107.1 / 2.875 | 254.4 / 2.793 | 385.0 / 2.781 |

Trim 0 leaves 0.5 to 48 mV of split, below the 70 mV of the split row at every corner, so it is
not a usable setting. At trim 2 the split is 270.0 mV at slow_cold and 238.2 mV at sf_cold
(0 C), inside the plan's 220 to 300 mV; trim 3 shortens access by 12 ps at most (fs_hot, 85 C)
and lengthens it by 32 ps at slow_cold and 0 C. The rail sags 103 to 138 mV at the hot corners
and typical at every trim, as in CI's run. The make target judges the rows at every corner it
runs, so it reports the split row as missed at trim 0 and the rail sag row at the corners that
the row does not hold, and exits non-zero.

**Crossings** (`make crossings`, commit 7642213; the blocks it runs did not change after it): ss
at 0 C and 1.32 V, ff at 85 C and 1.08 V, and the passives at the extreme opposite the
transistors, each block's shortest testbench. Every block worked at every crossing: the
array-side cells wrote and read with a split of 294 to 730 mV, the decoder's address margin was
95.9 ps at its lowest (ff transistors with slow passives), the header released in 3.5 to 5.1 ns
with at most 3.67 mA of inrush, and the array leaked at most 0.60 uA (ff transistors with slow
passives).

**300-sample offset** (`make offset-300`, commit bc071cc, before the bench supply capacitor
was added; the amplifier and column have not changed since): -0.18 mV mean, 6.76 mV sigma and
20.45 mV at typical; -0.17, 6.69 and 20.23 mV at slow_cold. Ten disjoint 30-sample sets gave
18.1 to 26.3 and 17.8 to 27.2 mV (the sense amplifier document, section on the scatter).

**Quarter-width header** (`make header-quarter`, commit 1be599f): with the header at a quarter
of its width, the macro testbench at slow_cold missed `header_release` with 27.4 ns (5.5 ns with
the full header), with no wrong bit over 1008. The header's own block testbench on the same
copy (`signoff sim benches/blocks.toml header_release`) gave 22.8 ns at slow_cold and 16.2 ns
at typical.

### Run times

CI's wall time was 1781 s (29.7 minutes) on 8 cores, against the aim of 30 minutes; the whole
`.ci/run` used 157 CPU minutes. CPU minutes per bench in that run, from each run folder's times
(each ngspice run is one thread, and no more than eight ran at once):

| bench | runs | CPU minutes | each |
|---|---|---|---|
| macro | 5 | 94.0 | 18.3 to 19.2 |
| read | 7 | 23.4 | 2.8 to 4.5 |
| offset | 150 | 22.0 | 8.8 s on average |
| write | 150 | 2.3 | 0.9 s on average |
| snm | 150 | 0.8 | 0.3 s on average |
| amplifier fault, read testbench on a patched copy | 5 | 15.1 | 2.5 to 4.8 |

No run exceeded 25 CPU minutes. The first cut's run took 85 minutes of wall time, almost all
in five macro runs of 70 to 77 minutes each.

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
| DOUT[15:0] | out | always-on | read data, held until the next read, through sleep and wake |
| SLEEP | in | always-on | 1 requests power-down, 0 requests wake-up |
| READY | out | always-on | 1 when an access may be issued |
| TRIM[1:0] | in | static | delay chain tap, default 2 |
| VDD, VSS | supply | | 1.08 to 1.32 V |

The macro netlist also brings out VDDP, the header's drain, for test access to the periphery
rail, and VDDC, the controller's supply, so that the controller's current can be measured apart.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | hand-written SPICE leaf cells and the column |
| `layout/` | the column's Magic script and the rule script for LU.b and the wide-metal spacing rules |
| `levels/` | the array and macro netlists, typed out by the Tcl scripts beside them, and the controller's d_cosim wrapper |
| `rtl/` | the controller in synthesisable SystemVerilog |
| `flow/` | the controller's stock OpenROAD flow, its timing bench and the converter of its netlist to kit cells at transistor level |
| `model/` | the real-number SystemVerilog model and its parameter bench, and the sense amplifier's offset model with its fit deck and table |
| `benches/` | ngspice testbenches, with `macro.sp`, `read.sp` and `sleep.sp` typed out by `macro.tcl`, the column testbench, and the configurations of the block testbenches and of the tolerance comparison |
| `signoff/` | the sign-off configurations (`dahsen.toml` of kind models, `column.toml` of kind analog), the locked limits and the pending list |
| `tests/` | the offset model's tests, the controller's Icarus testbench, reset test and logic bench, the planted faults (`tests/faults/`) and the project's own test cases (`tests/cases/`) |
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
inverse pattern on every row, in one run of about 19 CPU minutes on one core):

    make macro-typical

The tests: the offset model's tests, the controller's Icarus testbench, a check that the typed-out
netlists match their scripts, the rule script on its cases and on the column, and both sign-off
runs (the build runs the controller's flow and draws the column first):

    make test

`.ci/run` installs what these use and runs `make test`.

Runs outside the sign-off, each into its own folder under `build/`:

| command | what it runs |
|---|---|
| `make blocks` | the block testbenches (`cells_smoke`, `decoder_chain`, `header_release`, `bitcell_leakage`, `cosim_smoke`, `clock_gate`) at the five corners, with `benches/blocks.toml` |
| `make crossings` | the first four of these at the crossings of the specification's ranges |
| `make trims` | the read testbench at every trim code and corner |
| `make offset-300` | the offset testbench with 300 samples at typical and slow_cold |
| `make header-quarter` | the macro testbench at slow_cold on a copy of the project with a quarter-width header (`tests/cases/header_quarter.patch`) |
| `make tolerance` | the read testbench and the macro sequence in pieces at the first cut's tolerances and at the benches' own, at typical (`benches/tolerance.toml`) |
| `make tolerance-sleep` | the sleep testbench at its own reltol of 1e-3 and at 1e-4, at typical |
| `make sleep-temperature` | the sleep testbench at the fast corner's process and supply at 0, 27, 55 and 85 C |
| `make model-trend` | the model bench at trims 0 and 3, at typical |
| `make model-parameters` | the model's parameters at typical for the logic bench (`model/typical.svh`) |
| `make controller-leakage` | the controller's netlist asleep at fast_hot, beside a lone lgcp_1 and the clock gate alone |
| `make layout-picture`, `make plots` | the column's picture and the datasheet's curves in `doc/` |
