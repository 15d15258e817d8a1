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
     - read data, held until the next read, through sleep and wake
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
  precharge and raises the wordline enable and sae_go on that edge. sae_go passes a copy of the
  row decoder's enable path into a replica wordline, which turns on k replica cells on a
  replica bitline. The replica column lies beside the array's last column, on the same rows and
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
  The rising edge that samples SLEEP low is the release edge. The header and the footer turn on
  there, and an access requested on that edge is refused. The clamps and isolation are released on the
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
     - 4.27 ns at most
     - see the table of figures
   * - SLEEP sampled high to ``clamp`` and ``iso``, READY low
     - next falling edge
     - controller
   * - SLEEP sampled high to header off
     - second rising edge
     - controller
   * - release edge of CLK to the rail within 60 mV of VDD and the array's source within 60 mV of VSS
     - 8.53 ns at most
     - see the table of figures
   * - release edge to READY high
     - next falling edge, 10 ns
     - controller
   * - first access after wake
     - first rising edge after the release edge
     - an access requested on the release edge is refused

Figures
-------

Every figure below comes from CI's sign-off run (``.ci/run``, which runs ``make test`` and with
it ``signoff run signoff/dahsen.toml``) in a fresh clone of commit 757146a unless its row names
another run. CI's run of commit 304025a, whose layout script draws the same GDS, gave the same
values. The column (16 bitcells, precharge, write driver, sense amplifier and output latch)
is simulated as extracted from its layout, with capacitance only, and so is the array's last
column with the replica column beside it. Every other block, the sense timing among them, is
its schematic with estimated wire loads, and the controller is its RTL in co-simulation with the flow's slow-corner delay, except in the sleep
testbench, which holds the flow's netlist as kit cells at transistor level. "Worst" is over the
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
     - 17.7 mV
     - fast_hot; 16.7 typical, 16.5 slow_cold, 16.3 sf_cold, 17.5 fs_hot
     - extracted column
   * - bitline split at SAE, code 2
     - at least 70 mV
     - 187.2 mV
     - fast_hot; 209.7 typical, 217.2 slow_cold, 187.2 sf_cold, 225.9 fs_hot
     - extracted column and edge column
   * - CLK to DOUT on a read, code 2
     - 5 ns
     - 4.27 ns
     - slow_cold at 85 C; 4.26 ns at 0 C
     - extracted column and edge column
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
     - 8.53 ns
     - slow_cold (typical 6.59, fast_hot 5.27, sf_cold 6.65, fs_hot 6.56)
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
     - 1.100 uA
     - fast_hot; 0.332 fs_hot, 0.021 typical
     - sleep testbench, controller as kit cells
   * - the same, periphery rail held at half supply
     - 2.0 uA
     - 1.050 uA
     - fast_hot
     - sleep testbench
   * - analog supply power, checkerboard write and read at 50 MHz
     - 0.3 mW
     - 0.177 mW
     - typical
     - macro testbench
   * - periphery rail sag during a read
     - 100 mV
     - 97.3 mV
     - slow_cold at 85 C; 92.1 at 0 C
     - read testbench
   * - highest unselected wordline while RESET_N falls in an access
     - 100 mV
     - 6.9 mV
     - fast_hot
     - reset testbench
   * - model read access against the transistors
     - within 15 percent
     - +2.05 percent
     - typical
     - model bench
   * - controller setup slack, slow and fast Liberty, 5 percent derate
     - at least 0
     - 0.483 ns
     - slow (1.302 ns fast)
     - flow
   * - controller hold slack
     - at least 0
     - 0.085 ns
     - fast (0.342 ns slow)
     - flow
   * - spread of clock to wl_en, addresses, sae_go, pre_n and wr
     - 96 ps
     - 81.4 ps
     - fast Liberty
     - flow

The stretch row for the offset (30 mV) is met with the same 17.7 mV. The stretch row for the
power-down current (0.5 uA) is not met. At fast_hot the array, with the replica cells, draws
0.628 uA, the controller 0.359 uA and the rest of the macro 0.113 uA (sleep testbench), so the
array alone is over the stretch whether CLK runs or not. The figure grows with temperature, as leakage does (``make
sleep-temperature``, commit 44d3036, fast_hot process and supply, before the replica):

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - temperature
     - 0 C
     - 27 C
     - 55 C
     - 85 C
   * - sleep current
     - 0.084 uA
     - 0.165 uA
     - 0.394 uA
     - 1.062 uA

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
VDDP, VDD and ground joined. The other blocks are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20

   * - cell
     - size
     - area
   * - column (16 bitcells and their periphery)
     - 18.02 by 198.03 um
     - 3568.5 um2
   * - edge column (column and replica column)
     - 31.075 by 198.03 um
     - 6153.8 um2

Both pass the kit's KLayout DRC deck with no error and match their schematics in LVS (CI's run of
757146a, ``signoff/column.toml``).

.. figure:: column_layout.png

   The edge column turned on its side, periphery on the left: the column above, the replica
   column with its precharge row below, drawn by ``doc/column_layout.py``.

Trim
----

TRIM[1:0] sets how many replica cells pull the replica bitline, k = 5, 4, 3 and 2 for codes 0
to 3, and so how much split the bitlines reach before SAE. A higher code gives more split. The
table gives the split at SAE in mV and the read access in ns at each code and corner, from
``make trims`` on commit 1f1962c (the read testbench on the extracted column and edge column
through ``benches/trims.toml``, at each corner's own temperature and at slow_cold's process and
supply at 85 C). No run had a wrong bit.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - corner
     - temperature
     - code 0
     - code 1
     - code 2 (default)
     - code 3
   * - typical
     - 27 C
     - 125.8 / 3.180
     - 158.7 / 3.165
     - 209.7 / 3.164
     - 307.1 / 3.192
   * - slow_cold
     - 0 C
     - 136.1 / 4.285
     - 166.7 / 4.256
     - 217.2 / 4.262
     - 313.7 / 4.320
   * - slow_cold
     - 85 C
     - 115.1 / 4.318
     - 144.9 / 4.276
     - 194.4 / 4.267
     - 285.2 / 4.307
   * - fast_hot
     - 85 C
     - 102.9 / 2.662
     - 135.6 / 2.655
     - 187.2 / 2.657
     - 282.1 / 2.678
   * - sf_cold
     - 0 C
     - 114.4 / 3.655
     - 141.1 / 3.636
     - 187.2 / 3.643
     - 273.0 / 3.688
   * - fs_hot
     - 85 C
     - 132.7 / 2.943
     - 166.9 / 2.932
     - 225.9 / 2.931
     - 330.0 / 2.953

Every code splits at least 102.9 mV, so every code reads correctly with the offset's 45 mV
bound. The default splits 187.2 to 225.9 mV, a ratio of 1.21 over the five corners. Access
changes by at most 64 ps from code to code, because the time lies in the controller, the
wordline, the amplifier and the latches.

.. figure:: access_trim.png

   Read access against trim code at each corner, from the same runs, drawn by
   ``doc/plots.py``.

The model's read access agrees with the extracted column within 2 percent at typical and
code 2 (model bench in CI's run). At codes 0 and 3, at typical (``make model-trend``, commit
2c04b9c), it is +2.98 and +0.55 percent.
