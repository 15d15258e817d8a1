Dahsen 256-bit SRAM macro
=========================

Dahsen is a single-port static RAM of 16 words of 16 bits on IHP SG13G2, built from sg13_lv
devices and clocked at 50 MHz. The 6T array stays on VDD and keeps its data while a PMOS header
switches the periphery rail (VDDP) off. In sleep the cells' pull-downs sit on a raised source,
so the array retains on a reduced voltage. An always-on controller of kit standard cells sequences
every access and the sleep handshake. A read is timed by a replica bitline whose strength is
set by a 2-bit static trim, and resolved by a 7T latch sense amplifier whose output passes an
always-on hold latch, so DOUT keeps the last read through writes, sleep and wake.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - port
     - direction
     - domain
     - function
   * - CLK
     - in
     - always-on
     - 50 MHz clock; an access starts on the rising edge
   * - RESET_N
     - in
     - always-on
     - 0 forces the asleep state at once; released on a rising edge of CLK
   * - EN
     - in
     - always-on
     - access request, sampled on the rising edge
   * - WE
     - in
     - always-on
     - 1 writes, 0 reads
   * - ADDR[3:0]
     - in
     - always-on
     - row address
   * - DIN[15:0]
     - in
     - always-on
     - write data
   * - DOUT[15:0]
     - out
     - always-on
     - read data, held until the next read, through sleep and wake; the access figures hold with
       one kit buffer input (sg13g2_buf_1) and 10 fF on each pin, so a longer net needs a buffer
       beside the macro
   * - SLEEP
     - in
     - always-on
     - 1 requests power-down, 0 requests wake-up
   * - READY
     - out
     - always-on
     - 1 when an access may be issued
   * - TRIM[1:0]
     - in
     - static
     - replica strength, default 2 (see Trim)
   * - VDD, VSS
     - supply
     -
     - 1.08 to 1.32 V, 0 to 85 C

Operation
---------

Read
  EN high and WE low at a rising edge of CLK start a read of row ADDR. The controller releases
  precharge and raises the wordline enable and sae_go on that edge. The later of the two passes
  a copy of the row decoder's enable path into a replica wordline, which turns on k replica
  cells on a replica bitline. The replica column lies beside the array's last column, on the same rows and
  with the same precharge. The replica bitline falls k times faster
  than a read bitline, and when it reaches a detector's trip point sense enable (SAE) rises,
  cuts the amplifier from the bitlines and lets it resolve. DOUT changes within the read access
  time after the clock edge and then holds until the next read. The falling edge of CLK ends
  the access, precharge returns once the wordline is low, and SAE falls once precharge has
  restored the replica bitline.

Write
  EN and WE high at a rising edge write DIN into row ADDR. The write drivers pull one bitline of
  each pair low while the wordline is high, and the falling edge ends the write. DOUT does not
  change during a write.

Sleep
  SLEEP high at a rising edge requests power-down. The access started on that edge completes.
  On the following falling edge the wordline clamps and the isolation gates are asserted and
  READY falls, and on the next rising edge the header turns off. The controller then stops its
  own clock. CLK may keep running.

Retention
  The header's gate also turns off the array's footer, an NMOS between the cells' source
  (``vssa``) and VSS. The source then rises on the cells' own leakage until a clamp of two
  diodes in series holds it, and the cells keep their data on VDD less that source, the
  retention voltage. The bitlines are left floating and settle near 40 mV. The source and the
  bitlines take microseconds to settle, so the current falls to the figure below over that
  time.

Wake
  The rising edge that samples SLEEP low is the release edge. The controller lowers the
  header's gate after it, by its clock-to-output delay, and the header and the footer turn on.
  An access requested on the release edge is refused. The clamps and isolation are released on the
  following falling edge, 10 ns later, and READY rises. An access on the next rising edge, the
  first access edge after release, is carried out and reads correctly.

Reset
  RESET_N low forces the asleep state at once (clamps and isolation on, header off, READY low),
  whatever the rail is doing. It is released on a rising edge, after which the macro wakes like
  any other.

Timing
------

Every access starts on a rising edge of CLK and ends on its falling edge, so a read or a write
takes one 20 ns cycle. The controller's inputs are timed in its flow with the SoC's outputs
arriving up to 4 ns after the rising edge that launches them and held until the next rising
edge (an input delay of 0 to 4 ns at 50 MHz).

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - parameter
     - value
     - condition and source
   * - CLK frequency
     - 50 MHz
     - duty cycle 50 percent
   * - input valid after the launching edge of CLK
     - 0 to 4 ns
     - controller flow, slow and fast Liberty, 5 percent derate
   * - CLK to DOUT on a read (read access)
     - 4.29 ns at most
     - DOUT into one kit buffer input (sg13g2_buf_1) and 10 fF; see the table of figures
   * - SLEEP sampled high to ``clamp`` and ``iso``, READY low
     - next falling edge
     - controller
   * - SLEEP sampled high to header off
     - second rising edge
     - controller
   * - release edge of CLK to the rail within 60 mV of VDD and the array's source within 60 mV of VSS
     - 9.44 ns at most
     - slow_cold, the controller's cells at transistor level and the rail at 7.9 mV at release
       (sleep testbench); 8.02 ns with the co-simulated controller, which draws nothing from the
       rail (macro testbench)
   * - release edge to READY high
     - next falling edge, 10 ns
     - controller
   * - first access after wake
     - first rising edge after the release edge
     - an access requested on the release edge is refused

Figures
-------

Every figure below comes from CI's sign-off run (``.ci/run``, which runs ``make test`` and with
it ``signoff run signoff/dahsen.toml``) in a fresh clone of commit dfd8d60 unless its row names
another run. The column (16 bitcells, precharge, write driver, sense amplifier and output latch)
is simulated as extracted from its layout, with capacitance only, and so is the array's last
column with the replica column beside it. Every other block, the sense timing among them, is
its schematic with estimated wire loads, and the controller is its RTL in co-simulation with the flow's slow-corner delay, except in the sleep and
sense testbenches, which hold the flow's netlist as kit cells at transistor level. "Worst" is over the
five corners of the row: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C), fast_hot (ff,
1.32 V, 85 C), sf_cold (sf, 1.08 V, 0 C) and fs_hot (fs, 1.32 V, 85 C).

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 28 16

   * - figure
     - limit
     - worst
     - where
     - source
   * - sense amplifier offset, \|mean\| + 3 sigma, 30 samples
     - 45 mV
     - 20.1 mV
     - fast_hot; 19.3 typical, 18.5 slow_cold, 18.7 sf_cold, 19.9 fs_hot
     - extracted column
   * - bitline split at SAE, every code, the controller's cells
     - at least 70 mV
     - 109.8 mV
     - fast_hot, code 0; see Trim
     - sense testbench, extracted first and last columns
   * - bitline split at SAE, code 2, co-simulated controller
     - at least 70 mV
     - 195.7 mV
     - sf_cold; 224.2 typical, 227.9 slow_cold, 201.6 fast_hot, 242.9 fs_hot
     - read testbench, extracted column and edge column
   * - CLK to DOUT on a read, code 2
     - 5 ns
     - 4.29 ns
     - slow_cold at 85 C; 4.28 ns at 0 C (4.285 and 4.280 ns)
     - read testbench, extracted column and edge column
   * - read static noise margin at 1.08 V, mean - 3 sigma, 30 samples
     - at least 120 mV
     - 142.0 mV
     - fast_hot; 155.1 fs_hot, 203.4 typical
     - schematic bitcell
   * - write trip at 1.08 V, mean - 3 sigma, 30 samples
     - at least 100 mV
     - 265.6 mV
     - slow_cold; 277.6 sf_cold, 333.7 typical
     - schematic bitcell
   * - release edge of CLK to the rail within 60 mV of VDD and the array's source within 60 mV of VSS
     - 10 ns
     - 8.02 ns
     - slow_cold (typical 6.51, fast_hot 5.35, sf_cold 6.73, fs_hot 6.58); the source alone 2.33 to
       3.74 ns. The co-simulated controller draws nothing from the periphery rail, where 26 of the
       controller's flops and their clock tree sit; with the controller's cells at transistor
       level the same measure took 9.44 ns at slow_cold, from the rail at 7.9 mV (sleep
       testbench)
     - macro testbench
   * - wrong bits, whole macro, 1008 bits a corner
     - 0
     - 0
     - every corner
     - macro testbench
   * - wrong bits on the first read after wake
     - 0
     - 0
     - every corner
     - macro and sleep testbenches
   * - power-down supply current, CLK running
     - 2.0 uA
     - 0.342 uA
     - fast_hot; 0.043 fs_hot; stretch 0.5 uA met
     - sleep testbench, controller as kit cells
   * - the same, periphery rail held at half supply
     - 2.0 uA
     - 0.346 uA
     - fast_hot
     - sleep testbench
   * - analog supply power, checkerboard write and read at 50 MHz
     - 0.3 mW
     - 0.179 mW
     - typical; without the always-on controller, which the macro draws from the same VDD pin
       and whose active power was not measured
     - macro testbench
   * - periphery rail sag during a read
     - 100 mV
     - 97.4 mV
     - slow_cold at 85 C; 92.2 at 0 C
     - read testbench
   * - highest unselected wordline while RESET_N falls in an access
     - 100 mV
     - 6.3 mV
     - fast_hot
     - reset testbench
   * - model read access against the transistors
     - within 15 percent
     - +1.01 percent
     - typical
     - model bench
   * - controller setup slack, slow and fast Liberty, 5 percent derate
     - at least 0
     - 0.278 ns
     - slow (1.234 ns fast)
     - flow
   * - controller hold slack
     - at least 0
     - 0.074 ns
     - fast (0.305 ns slow)
     - flow
   * - spread of clock to wl_en, addresses, sae_go, pre_n and wr
     - 96 ps
     - 91.1 ps
     - fast Liberty
     - flow

The stretch rows for the offset (30 mV) and the power-down current (0.5 uA) are met, with the
same 20.1 mV and 0.342 uA. Asleep, the cells keep their data on VDD less the array's source,
which the clamp and the footer's own off-current hold; the hold margin is taken on that source
with the array's operating point asleep, mean - 3 sigma over 30 samples (snm testbench, schematic
bitcell). The power-down current is given by share, from the sleep testbench at fast_hot, where
the budgets are 0.15 uA for the array, 0.2 uA for the always-on controller and 0.1 uA for the
rest; at the other corners the shares are within the solver's error.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - asleep
     - typical
     - slow_cold
     - fast_hot
     - sf_cold
     - fs_hot
   * - retention voltage, sleep testbench
     - 796 mV
     - 610 mV
     - 925 mV
     - 578 mV
     - 943 mV
   * - hold margin, at least 100 mV
     - 308.9 mV
     - 208.2 mV
     - 297.5 mV
     - 138.0 mV
     - 313.0 mV
   * - release edge to the source within 60 mV of VSS, macro testbench
     - 2.77 ns
     - 3.74 ns
     - 2.33 ns
     - 3.14 ns
     - 2.56 ns

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - power-down current at fast_hot
     - sleep testbench
     - budget
     - source
   * - array, with the replica cells
     - 0.102 uA
     - 0.15 uA
     - VDDA
   * - always-on controller
     - 0.188 uA
     - 0.2 uA
     - VDDC
   * - the rest (header, hold latches, isolation, clamps, footer gate)
     - 0.052 uA
     - 0.1 uA
     - VDD less the two above
   * - whole macro
     - 0.342 uA
     - 0.5 uA (stretch)
     - VDD

The wake time from CLK is the release above: the header and the footer turn on after the
release edge, the rail and the array's source are back within 60 mV of their levels 9.44 ns
later at worst with the controller's cells (slow_cold, sleep testbench; 8.02 ns with the
co-simulated controller), and the first access edge, one period after the release edge, reads
correctly at every corner. The specification's 10 ns counts from header release, the fall of
the header's gate, which follows the CLK edge by the controller's delay, so these figures from
the CLK edge include that delay.

The power-down current grows with temperature, as leakage does (``make sleep-temperature``,
commit ef69255, fast_hot process and supply). Below a few nA the average is within the solver's
error, so the two cold points carry no order.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - temperature
     - 0 C
     - 27 C
     - 55 C
     - 85 C
   * - sleep current
     - 0.036 uA
     - 0.033 uA
     - 0.120 uA
     - 0.339 uA

.. figure:: sleep_temperature.png

   Sleep current against temperature at the fast corner's process and 1.32 V, from the same
   runs, drawn by ``doc/plots.py``.

.. figure:: offset_histogram.png

   Offset of the 150 samples of CI's run, stacked by corner, drawn by ``doc/plots.py``.

Layout
------

The column and the edge column are drawn by ``layout/column.tcl`` in Magic from the kit's device
generators. The edge column is the array's last column with the replica column beside it, on the
same rows, with its precharge row at the height of the column's and the two columns' precharge,
VDDP, VDD, the array's source and ground joined. The cells' pull-downs sit on the array's
source, on a trunk of its own beside the ground trunk, while the substrate ties stay on ground.
The other blocks are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20

   * - cell
     - size
     - area
   * - column (16 bitcells and their periphery)
     - 18.02 by 190.67 um
     - 3435.9 um2
   * - edge column (column and replica column)
     - 31.075 by 190.67 um
     - 5925.1 um2

Both pass the kit's KLayout DRC deck with no error and match their schematics in LVS (CI's run of
dfd8d60, ``signoff/column.toml``).

.. figure:: column_layout.png

   The edge column turned on its side, periphery on the left: the column above, the replica
   column with its precharge row below, drawn by ``doc/column_layout.py``.

Trim
----

TRIM[1:0] sets how many replica cells pull the replica bitline, k = 5, 4, 3 and 2 for codes 0
to 3, and so how much split the bitlines reach before SAE. A higher code gives more split. The
table gives the split at SAE in mV and the read access in ns at each code and corner, from the
sense testbench in CI's run. There the controller's flow netlist, as kit cells at transistor
level, drives the read path, and each code reads in the four directions of the controller's
wordline and sense toggles. The figure is the worst of those four reads on the array's first and
last columns, extracted, with the fourteen between as their gate and wire loads. No read had a
wrong bit.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - code 0
     - code 1
     - code 2 (default)
     - code 3
   * - typical
     - 134.4 / 2.441
     - 163.9 / 2.426
     - 212.9 / 2.420
     - 302.3 / 2.448
   * - slow_cold
     - 143.8 / 3.973
     - 173.6 / 3.945
     - 224.4 / 3.948
     - 319.0 / 4.009
   * - fast_hot
     - 109.8 / 1.697
     - 140.3 / 1.694
     - 190.5 / 1.694
     - 280.7 / 1.721
   * - sf_cold
     - 115.3 / 3.088
     - 143.9 / 3.069
     - 189.5 / 3.068
     - 273.1 / 3.118
   * - fs_hot
     - 139.5 / 2.097
     - 176.5 / 2.090
     - 230.6 / 2.093
     - 330.9 / 2.114

Every code splits at least 109.8 mV at these corners, so every code reads correctly with the
offset's 20.1 mV. The default splits 189.5 to 230.6 mV, a ratio of 1.22 over the five corners.
Access changes by at most 64 ps from code to code, because the time lies in the controller, the
wordline, the amplifier and the latches. These access figures are below the table of figures'
CLK to DOUT, which comes from the read testbench, whose co-simulated controller launches its
outputs after the delay of the controller's slow Liberty corner. Slow_cold's process and supply
at 85 C were not run at every code with the controller's cells.

.. figure:: trim.png

   Split at SAE and read access against trim code at each corner, from the same runs, drawn by
   ``doc/plots.py``.

The model's read access agrees with the extracted column within 2 percent at typical and
code 2 (model bench in CI's run). At codes 0 and 3, at typical (``make model-trend``, commit
2c04b9c), it is +2.98 and +0.55 percent.
