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

RESULTS_TABLE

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
| `benches/` | ngspice testbenches; `macro.sp` and `read.sp` are typed out by `macro.tcl` |
| `model/` | the sense amplifier's offset model, its fit deck and the fitted table |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the offset model's tests, the controller's Icarus testbench and a d_cosim smoke deck |
| `doc/` | the sense amplifier, the design review table and the design failures |

## Tools

The project needs ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Tcl,
Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command. `signoff run signoff/dahsen.toml` judges every row of the specification; only
a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on
the pending list, and is not a sign-off.

## Commands

The main job, the whole macro at the typical corner (checkerboard, sleep, wake and inverse on
every row; one run of about 100 CPU minutes on one core):

    make macro-typical

The tests: the offset model's tests, the controller's Icarus testbench, a check that the typed-out
netlists match their scripts, and the whole sign-off run:

    make test

The block testbenches (`benches/cells_smoke.sp`, `benches/decoder_chain.sp` and
`benches/header_release.sp`) run outside the sign-off at all five corners, each in its own folder
under `build/blocks/`:

    make blocks

`.ci/run` installs what these use and runs `make test`.
