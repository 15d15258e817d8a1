Dahsen 256-bit SRAM macro
=========================

Dahsen is a single-port static RAM of 16 words of 16 bits on IHP SG13G2, built from sg13_lv
devices and clocked at 50 MHz. The 6T array stays on VDD and keeps its data while a PMOS header
switches the periphery rail (VDDP) off. An always-on controller of kit standard cells sequences
every access and the sleep handshake. A read is timed by an inverter delay chain with a 2-bit
static trim, and resolved by a 7T latch sense amplifier whose output passes an always-on hold
latch, so DOUT keeps the last read through writes, sleep and wake.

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
     - delay chain tap, default 2
   * - VDD, VSS
     - supply
     -
     - 1.08 to 1.32 V, 0 to 85 C

Operation
---------

Read
  EN high and WE low at a rising edge of CLK start a read of row ADDR. The controller releases
  precharge, raises the wordline enable and launches the delay chain on that edge, so the row
  decoder and the chain run side by side. Sense enable (SAE) rises at the chain's selected tap,
  cuts the amplifier from the bitlines and lets it resolve. DOUT changes within the read access
  time after the clock edge and then holds until the next read. The falling edge of CLK ends
  the access, and precharge returns once the wordline is low.

Write
  EN and WE high at a rising edge write DIN into row ADDR. The write drivers pull one bitline of
  each pair low while the wordline is high, and the falling edge ends the write. DOUT does not
  change during a write.

Sleep
  SLEEP high at a rising edge requests power-down. The access started on that edge completes.
  On the following falling edge the wordline clamps and the isolation gates are asserted and
  READY falls, and on the next rising edge the header turns off. The controller then stops its
  own clock. CLK may keep running.

Wake
  The rising edge that samples SLEEP low is the release edge. The header turns on there, and an
  access requested on that edge is refused. The clamps and isolation are released on the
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
     - @@access@@
     - see the table of figures
   * - SLEEP sampled high to ``clamp`` and ``iso``, READY low
     - next falling edge
     - controller
   * - SLEEP sampled high to header off
     - second rising edge
     - controller
   * - release edge to periphery rail within 60 mV of VDD
     - @@release@@
     - see the table of figures
   * - release edge to READY high
     - next falling edge, 10 ns
     - controller
   * - first access after wake
     - first rising edge after the release edge
     - an access requested on the release edge is refused

@@figures@@
