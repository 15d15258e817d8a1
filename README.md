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
`make test` and with it `signoff run signoff/dahsen.toml`) in a fresh clone of commit 0d80368,
on 2026-12-25. Later commits change only documents and the pending list's reasons. Its last
line was SIGNOFF OPEN: 9 of 20 rows met, and every other row is on the pending list.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| sense amplifier offset, \|mean\| + 3 sigma, 30 samples a corner | within 45 mV | 19.61 mV | fast_hot (typical 19.07, slow_cold 18.22, sf_cold 18.28, fs_hot 19.58) | met on the schematic; not extracted |
| bitline differential at SAE | at least 70 mV | 811.1 mV | sf_cold (typical 985.8) | met on the schematic |
| read static noise margin at 1.08 V, mean - 3 sigma, 30 samples a corner | at least 120 mV | 142.0 mV | fast_hot (fs_hot 155.1) | met |
| clock to DOUT on a read | at most 5 ns | 4.23 ns | slow_cold at 85 C (4.14 ns at 0 C; typical 2.96 ns) | met on the schematic |
| header release to rail within 60 mV | at most 10 ns | 3.30 ns | slow_cold (fast_hot 2.25) | met on the schematic |
| wrong bits on the first read after wake | 0 | 0 | all five corners | met on the schematic |
| whole macro function, 768 bits checked a corner | 0 wrong bits | 0 | typical, and at all five corners | met on the schematic |
| active power, checkerboard write and read at 50 MHz | at most 0.3 mW | 0.126 mW | typical | met on the schematic |
| sleep supply current | at most 2.0 uA | not measured | fast_hot | open: the controller's current is not counted yet; the rest of the macro draws 0.78 uA at fast_hot |
| sleep current with the rail at half supply (the project's own row) | at most 2.0 uA | not measured | fast_hot | open: as above; the rest of the macro draws 0.72 uA |
| model agreement, logic bench, reset test, flow rows | | not measured | | open: not built |

The macro testbench also printed, at every corner, 16 of 16 output latches forced to the
opposite of the last read before release, no stray change on DOUT, and the rail within 10 mV
of ground at release.

### Run times

CPU minutes per bench in the same run (each ngspice run is one thread; the run shared 8 cores
among at most 8 runs): offset 24.8 minutes for 150 samples (9.9 s each), snm 1.0 minute for
150 samples, read 35.0 minutes for 7 runs (5.0 minutes each on average, 5.7 at most), macro
349.0 minutes for 5 runs (69.8 minutes each on average, 76.5 at most). CI's wall time was
5093 s (85 minutes), against an aim of 30 minutes on 8 cores: the aim is not met, because one
macro run alone takes over an hour on one core.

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
| `levels/` | the array and macro netlists, typed out by the Tcl scripts beside them, and the controller's d_cosim wrapper |
| `rtl/` | the controller in synthesisable SystemVerilog |
| `benches/` | ngspice testbenches, `macro.sp` and `read.sp` typed out by `macro.tcl`, and the configurations of the block testbenches and of the tolerance comparison |
| `model/` | the sense amplifier's offset model, its fit deck and the fitted table |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the offset model's tests, the controller's Icarus testbench, the planted faults (`tests/faults/`) and the project's own test cases (`tests/cases/`) |
| `doc/` | the sense amplifier, the design review table and the design failures |

## Tools

The project needs ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Tcl,
Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command. `signoff run signoff/dahsen.toml` judges every row of the specification; only
a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on
the pending list, and is not a sign-off.

## Commands

The main job, the whole macro at the typical corner (reset, checkerboard, sleep, wake and the
inverse pattern on every row, in one run of about MACRO_TYP CPU minutes on one core):

    make macro-typical

The tests: the offset model's tests, the controller's Icarus testbench, a check that the typed-out
netlists match their scripts, and the whole sign-off run:

    make test

`.ci/run` installs what these use and runs `make test`.

Runs outside the sign-off, each into its own folder under `build/`:

| command | what it runs |
|---|---|
| `make blocks` | the block testbenches (`cells_smoke`, `decoder_chain`, `header_release`, `bitcell_leakage`, `cosim_smoke`) at the five corners, with `benches/blocks.toml` |
| `make crossings` | the first four of these at the crossings of the specification's ranges |
| `make trims` | the read testbench at every trim code and corner |
| `make offset-300` | the offset testbench with 300 samples at typical and slow_cold |
| `make header-quarter` | the macro testbench at slow_cold on a copy of the project with a quarter-width header (`tests/cases/header_quarter.patch`) |
| `make tolerance` | the read testbench and the macro sequence in pieces at the first cut's tolerances and at the benches' own, at typical (`benches/tolerance.toml`) |
