Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix that went in.

Bitcell read margin at a cell ratio of 2
   The first bitcell, sized to the plan's cell ratio near 2, gave a read SNM of 83 mV
   (mean - 3 sigma, 30 samples) at fast_hot and 1.08 V. The pull-down was too weak against
   the access device at the hot, fast corner, and mismatch took another 30 mV. The access device
   was made long (0.15/0.5 um) and the pull-down 0.45/0.18 um, a cell ratio near 8 by W/L with
   gate areas near 0.08 um2. This also brings the read current down toward the planned 20 uA.
   The long access later proved to leak ten times more than a short one, and the cell was
   sized again (array leakage, below).

Static offset model underestimated the amplifier
   The offset model first solved KCL only at the static metastable point, as the reference
   paper does at 0.45 V. At 1.2 V it predicted a sigma of 4.7 mV where the testbench on the
   amplifier alone measured 8.0 mV over 90 samples. The latch decides early, while the NMOS pair
   is in strong inversion and the PMOS pair is still off, so the static point weights the pull-up
   pair too much and the pull-down pair too little. The model now integrates KCL along the
   common-mode path from the SAE edge and weights each device by how early it acts. The static
   solution is still printed beside it.

Offset bisection read before the latch had resolved
   The column offset testbench read the output latch 0.9 ns after SAE at slow_cold. Samples close
   to the metastable input had not resolved, and the bisection walked to its bounds
   (sigma 40 mV at slow_cold). The transient was lengthened to 4 ns.

Simulation stopped with a too-small timestep
   Macro-level transients stopped during reset with 'timestep too small' on the supply node
   under ngspice's default tolerances. Every run uses gear integration with reltol=1e-4.

Output latch detector tripped near mid-rail
   A plain inverter as the set detector had its trip point at 0.45 to 0.55 V across corners,
   which is where a half-resolved amplifier sits. Each detector now takes its pull-up from the
   opposite amplifier output, so it acts only on the difference between out and outb.

Uneven delay-chain taps
   With the trim multiplexer hung directly on the chain, the tap spacing ranged from 0.19 to
   0.40 ns. A small buffer now isolates each tap, and a dummy stage loads the last one.

Leaky header and clamps
   A 6 um minimum-length header leaked 25.5 nA at fast_hot. An 8 um header at 0.18 um length
   keeps the release time and leaks 10.2 nA. Longer wordline clamps drew more gate current
   (14 nA for sixteen 0.3/0.5 um devices) than minimum-size ones (0.16 nA), so the clamps are
   minimum size.

Header turned on at time zero
   d_cosim holds every output at 0 until its first delay has passed, which turned the header on
   and released the clamps before reset could act. ``clamp``, ``iso`` and ``header_n`` cross
   inverted, so the macro starts asleep.

Read testbench too slow at a 20 ps step
   The read testbench first ran with a 20 ps time step and took over 10 CPU minutes for 250 ns.
   It now runs at a 0.2 ns step, inside which the simulator controls its own step; the access
   time at typical and 27 C is then 3.03 ns (``signoff sim signoff/dahsen.toml read --corner
   typical``). The two steps were not compared on one run.

Every latch resolved at once after the operating point
   The read testbench at typical and 27 C stopped at 5.06 ns with 'timestep too small' on the
   supply node. All 256 bitcells are identical, so the operating point left each of them at its
   metastable point (both nodes near 0.46 V), and all of them resolved together about 5 ns into
   the transient, with the output and hold latches. The macro-level testbenches now give every
   bitcell, output latch and hold latch a power-up state with ``.ic``; the read testbench then
   runs at typical, 0, 27 and 85 C.

Periphery rail recharged by the bitlines after its discharge
   The macro testbench at typical (commit b9cbdee, run with a 2 ns largest step) found the
   periphery rail at 0.1005 V at release, above the 0.1 V that the plan allows, 290 ns after the
   bench's discharge had let go. The precharge devices, their gates low with the rest of the
   periphery, pass a falling bitline only down to about their threshold, so the 32 bitlines kept
   near 0.35 V each and handed that charge back to the rail, whose own capacitance is of the same
   order. Two NMOS per column, gated by the header's always-on gate signal, now hold both
   bitlines at ground while the header is off and let go as it turns on. The testbench's second
   discharge also lasts until 100 ns before release, as the plan allows.

Release time lengthened by the testbench's own latch force
   With the rail check fixed, a shortened macro testbench (two rows, commit 481e23d) gave a
   header release of 14.9 to 15.0 ns at slow_cold, sf_cold and typical, above the 10 ns row.
   The testbench forced each output latch's output node against the latch's own output stage
   until 15 ns after release, and that fight loaded the returning rail, which could not come
   within 60 mV of the supply until the force let go. The force now holds one inner node of
   each latch at ground, so the latch powers up in the forced state and the force then draws
   nothing; the testbench counts the latches that show the forced value after iso falls, and a
   shortfall is an error. The release time had not been printed before this run, because its
   measure could not read its own threshold.
   The same shortened testbench at typical with the new force (commit b5aa057, run by hand
   with ngspice, 2 ns largest step) gave a release of 2.46 ns, 16 of 16 latches forced, 0
   errors, 0 wake errors, no stray change on DOUT and the rail at -0.007 V at release, over
   96 bits. It was not run at the other corners; the sign-off run's macro testbench is.

Array leakage above the sleep current row at fast_hot
   CI's sign-off run of commit b5aa057 printed 2.18 uA of sleep current at fast_hot without the
   controller's share (``sleep_without_controller_ua``), above the 2.0 uA of the sleep current
   row; fs_hot gave 0.72 uA and typical 0.026 uA. The bitcell leakage testbench
   (``benches/bitcell_leakage.sp``, ``benches/block_run bitcell_leakage fast_hot``) put 7.83 nA
   in one cell of that commit with its bitlines at ground, 2.00 uA over 256 cells, and 5.54 nA of
   it through the access device on the side that holds a 1. The cause was the long access
   device: in this kit an sg13_lv NMOS 0.15 um wide leaks 0.52 nA at 0.13 um, 5.54 nA at 0.5 um
   and 5.99 nA at 1.0 um at fast_hot, so the length added to weaken the access raised its
   leakage tenfold. Bitlines precharged to the supply in sleep would not have helped, since the
   access devices on the 0 side would then carry the same current.

   Both NMOS of the cell are now at the shortest length, and the pull-down is widened for the
   read margin. Sizes tried, each with the read noise margin testbench at fast_hot (``signoff
   sim signoff/dahsen.toml snm --corner fast_hot``, 30 samples) and the leakage testbench at
   fast_hot, on a copy of the project:

   * pull-down 0.45/0.13 um, access 0.15/0.13 um: margin 93.9 mV, 0.39 uA over the array;
   * pull-down 0.6/0.13 um, access 0.15/0.13 um: margin 119.1 mV (below the 120 mV row),
     0.48 uA;
   * pull-down 0.6/0.13 um, access 0.15/0.15 um: margin 127.6 mV, 0.53 uA;
   * pull-down 0.8/0.13 um, access 0.15/0.13 um: margin 142.0 mV, 0.60 uA, taken.

   With the taken sizes the read noise margin testbench at all five corners gave its lowest
   figure, 142.0 mV, at fast_hot, and the block testbench of the array-side
   cells (``make blocks``, ``cells_smoke``) wrote, restored and read at all five corners. The
   read testbench on the same copy (``signoff sim signoff/dahsen.toml read``, all seven runs)
   had no wrong bit, a split of 811 to 1078 mV, above the plan's design range of 150 to 400 mV,
   since the short access nearly empties the bitline before SAE, and an access of 4.23 ns at
   slow_cold and 85 C. CI's sign-off run of commit 0d80368, the first macro run with these
   sizes, printed 0.78 uA of sleep current at fast_hot without the controller's share (0.72 uA
   with the rail at half supply), no wrong bit at any corner, and a read noise margin of
   142.0 mV at fast_hot.

Periphery rail sag above 100 mV with a 12 um header
   With the header widened to 12 um and six 18 x 18 um MIM capacitors on VDDP, the read
   testbench still sagged 105 and 109 mV at slow_cold (0 and 85 C) and 118 and 123 mV at sf_cold
   (copies of the read deck run by hand with ``signoff sim``, schematic). About 0.6 pC is drawn
   within a nanosecond, first by the precharge line at the start of the access and then by the
   SAE driver and sixteen amplifiers, and a header near 290 ohm recovers with a time constant
   near 1.5 ns. An 18 um header (0.18 um long) with eight MIM capacitors gives 75.5 to 90.6 mV at
   slow_cold and sf_cold. The hot corners and typical still sag 103 to 135 mV, which the
   ``rail_sag`` row does not hold, because there access keeps more than 2 ns of margin.

Decoder testbench loaded with the old access devices
   After the bitcell was sized again, the decoder and chain testbench still loaded its wordlines
   with the earlier 0.22/0.3 um access devices, so its wordline delay and address margin
   described a cell that no longer existed. The load now takes the bitcell's own 0.15/0.13 um
   access devices.

Amplifier slips that only slow the amplifier miss the access row
   A footer drawn ten times too long, and the pull-down pair with width and length swapped, moved
   access at slow_cold and 0 C only from 4.69 to 5.17 and 5.05 ns on the read testbench, because
   SAE then fired with over 800 mV on the bitlines and the amplifier merely passed it on. The
   planted amplifier fault is therefore a crossed isolating pair, which reads the complement of
   every bit, and the read testbench's wrong bits became a row of the project's own
   (``read_errors``).

Macro testbench stopped on a too small timestep at the supply node
   With ``set xtrtol=7`` and ``option reltol=1e-3`` the macro testbench ran at typical on the
   earlier header, but on the 18 um header with its MIM capacitors it stopped with "timestep
   too small ... trouble with node vdd" at four of the five corners (the sign-off configuration
   run into ``build/macro5``): at 633 ns at slow_cold, 673 ns at sf_cold, 693 ns at typical and
   1073 ns at fs_hot, after the release or in the power window. Only fast_hot finished, in 17
   CPU minutes. Copies of the slow_cold deck (``build/exp_run``) stopped at the same instant
   without KLU, with ``rshunt``, and with ``xtrtol`` 3, at 73 ns with ``method=trap``, and at
   693 ns with reltol 2e-4. At reltol 1e-4 with ``xtrtol`` 7 and the first cut's 2 ns ceiling,
   the two halves of the power window still stopped, 2.66 ns after a read's clock edge, at the
   SAE edge, while the same halves ran to the end under a 1 ns ceiling (and under 0.5 ns, and
   at reltol 1e-3 under 1 ns). The cause was not found beyond this: the steps that the loose
   truncation control allows across the SAE edge, when sixteen amplifiers and their drivers
   switch, leave Newton iterations that do not converge at any step. The macro testbench now
   keeps reltol 1e-4 with ``xtrtol`` 7 under a 1 ns ceiling, as the read testbench does.

Macro testbench past its budget, and stopped on a too small timestep at every setting tried
   The whole macro testbench at the settings above (gear, reltol 1e-4, ``xtrtol`` 7, 1 ns
   ceiling; commit 7642213, ``signoff sim signoff/dahsen.toml macro`` at all five corners on
   one core each) stopped at sf_cold at 793.0 ns, 3.0 ns after a read's clock edge, with
   "timestep too small ... trouble with node vdd", and the other four corners had run 28 CPU
   minutes without finishing, past the 25 minutes that a run may take; they were stopped there.
   Attempts on copies of the deck, each with where it stopped:

   * sf_cold with ``itl4`` 100: 793.0 ns, the same instant;
   * reltol 1e-3 under the 1 ns ceiling, all five corners: 652.8 ns at typical, 712.3 ns at
     fast_hot, 933.3 ns at slow_cold, 1232.6 ns at fs_hot and 1433.0 ns at sf_cold; with
     ``itl4`` 100 as well, 1433.0 ns at sf_cold;
   * the wake part at typical and reltol 1e-3, which stops at 652.76 ns while the sixteen output
     latches flip in the first read after wake: ``gmin`` 1e-10, ``rshunt`` 1e9, and ``abstol``
     1e-10 with ``vntol`` 1e-5 stopped at the same instant; a 0.5 ns ceiling and
     ``method=trap`` ran through;
   * reltol 1e-3 under a 0.5 ns ceiling, all five corners: typical, slow_cold and fast_hot ran
     to the end in 15 to 16 CPU minutes with no wrong bit, sf_cold stopped at 833.0 ns and
     fs_hot at 1032.6 ns;
   * the same at sf_cold with one change each: a 0.25 ns ceiling stopped at 1273.0 ns, gear of
     first order at 833.0 ns, reltol 5e-4 at 693.0 ns, ``xtrtol`` 3 at 792.9 ns, the default
     solver in place of KLU at 793.0 ns, ``abstol`` 1e-10 at 953.0 ns; ``abstol`` 1e-9 stopped
     at 1193.0 ns at sf_cold and at 693.3 ns at slow_cold;
   * ``method=trap`` at reltol 1e-3 under a 0.5 ns ceiling, all five corners: sf_cold ran to the
     end in 11.7 CPU minutes with no wrong bit over 1008, and the other four stopped, typical
     at 73.2 ns while the rail returned after reset; on a copy cut at 80 ns, each of ``xtrtol``
     1, ``gmin`` 1e-9, reltol 1e-4, ``trtol`` 1, ``abstol`` 1e-9, ``chgtol`` 1e-12 and
     ``vntol`` 1e-4 alone moved past that instant.

   Every stop falls where latches resolve: 2.6 to 3.3 ns after a read's clock edge, when SAE is
   high and the sixteen output latches flip, or while the rail returns and the latches power up.
   The waveforms saved up to two of the stops (typical, at 652.76 and 73.2 ns) show nothing
   abrupt in the clock, the supplies or the controller outputs that were saved, and a step that
   fails is not rescued by any smaller step. With every change the stops moved
   to other reads, as if each read's latch edge carried a small chance of a failed Newton
   solution from which the step control cannot recover. The cause in the simulator was not
   found.

   The testbench now gives the step control what it lacked there: a bench source that drives
   only a 1 Mohm resistor puts a breakpoint every 50 ps from 1.5 to 4.5 ns after each read's
   clock edge and for 8 ns from the rail's return after reset and at release, so that every
   latch edge is crossed in short steps. With gear at reltol 1e-3, ``xtrtol`` 7 and a 0.5 ns
   ceiling, the whole testbench then ran to the end at all five corners, with no wrong bit over
   1008 a corner, in 20 minutes of wall time for the five (``signoff sim signoff/dahsen.toml
   macro`` at all five corners, five at once on eight cores). Its figures against the first
   cut's settings are in the README's run-time table.

   The read testbench, at gear, reltol 1e-4, ``xtrtol`` 7 and a 1 ns ceiling (commit 6371ce9,
   ``signoff sim signoff/dahsen.toml read``), stopped the same way at slow_cold and 0 C, at
   72.9 ns while the rail returned after reset, and runs of ``make trims`` on that commit
   stopped at slow_cold and 0 C at trims 0 and 2 and at fs_hot and 0 C at trim 0 with the rail
   still at ground; at sf_cold and 85 C at trim 1 the run gave no access time and 8 wrong bits
   (its log was not kept, so where it ended was not read). The read testbench now takes the same
   breakpoints.

Column layout with an uneven amplifier
   The first drawn column placed the amplifier's halves and the output latch's detectors on one
   side of the column's axis, so out and outb, and bl and blb, carried different wire. The
   offset testbench without mismatch (``signoff sim signoff/dahsen.toml offset --samples 0``)
   gave 49.5 mV at typical on that layout. The bitcell and amplifier rows are now mirror images
   about one axis and the two sides share their tracks (out 13.9 fF, outb 14.0 fF, bl 25.7 fF,
   blb 26.2 fF), and the same run gave 8.5 mV at typical and 2.5 mV at slow_cold.

Initial conditions lost on the extracted column
   The read testbench's ``.ic`` lines named the schematic's hierarchical nodes
   (``xcolumn0.xcell0.q``), which the flat extraction calls ``xcolumn0.xcell0_q``. ngspice
   ignored every one, the operating point left the latches metastable, and the read testbench
   stopped on a too small timestep at typical. The typed-out decks now use the flat names.

Controller's clock gate drawing current while closed
   The kit's lgcp_1, closed with CLK running at 50 MHz, drew 0.703 uA at fast_hot in the
   controller's leakage testbench (``make controller-leakage``), because its latch still
   toggles. The gate is now an AND of CLK and a flop that closes on a falling edge of the gated
   clock and reopens through its reset only while CLK is low; alone it drew 0.040 uA. The
   controller asleep drew 0.480 uA while the flow's gates without a load stayed on VDD, and
   0.344 uA once they moved to VDDP.

Address outputs behind wl_en in the routed controller
   The first routed controller gave 148 ps of spread among the clock-to-output times of
   ``wl_en``, the addresses, ``sae_go``, ``pre_n`` and ``wr`` at the fast corner, over the row
   decoder's 96 ps replica margin. The addresses now pass a gate on the clear like the pulse
   outputs, which brings their delay close to the pulses', and the flow bench gave 69.1 ps.

Sleep testbench past its budget
   The first sleep testbench (reset, two writes and two reads before sleep, three accesses
   after it) at gear and reltol 1e-4 reached its 12-minute time-out at fast_hot
   (``signoff sim signoff/dahsen.toml sleep --corner fast_hot``). Cut copies of the deck took
   193 CPU seconds to 90 ns and 443 to 170 ns, about 0.2 s a time point, because the
   controller's 223 kit cells roughly double the devices of the macro. The testbench now writes
   one row before sleep and the other on the sleep edge, reads both only after wake, and runs at
   reltol 1e-3, in about 7 minutes a corner. The comparison against reltol 1e-4 is in the
   README's run-time section.

Sleep current read through the bench's supply capacitor
   The sleep testbench first averaged the current of the supply source, which sits behind
   1 ohm and the bench's 1 nF supply capacitor. At typical the average moved from 24.1 nA
   (reltol 1e-3) to 32.8 nA (reltol 1e-4), because the capacitor's current carries the
   solver's voltage error, which is large against a nanoampere average over 40 ns. The currents
   are now read through a zero-volt source between the capacitor and the macro.

Periphery rail sag with the extracted column
   With the extracted column the read testbench's rail sagged 104.3 mV at slow_cold (107.2 mV at
   85 C), against 78.6 and 81.7 mV on the schematic, because the column's wire on sense enable
   and on the amplifier outputs adds to the charge drawn at the SAE edge. Four more MIM
   capacitors (twelve in all) brought it to 85.3 and 86.6 mV. Once the output latch's
   detectors moved to the rail (below) it rose to 99.2 and 105.6 mV, and the header was widened
   from 18 to 24 um, which gave 85.8 and 91.6 mV. The header's testbench at slow_cold then
   released in 5.82 ns with 2.10 mA of inrush, and at fast_hot in 3.07 ns with 4.85 mA and
   30.7 nA of off current (``signoff sim benches/blocks.toml header_release``).

Read access lost in the output latch with the extracted column
   With the extracted column and the flow's 1.46 ns controller delay, the read testbench at
   slow_cold gave 5.12 ns of access at 85 C, over the 5 ns row. Waveforms of that run showed
   the amplifier's losing output at ground 0.5 ns after SAE, while the winning output had dipped
   to 0.67 V and took another 1.5 ns to recover through the long pull-ups and 14 fF of wire. The
   detectors of the output latch took their pull-up from that output, so the set stack saw a
   gate below 0.8 V and the latch flipped only 2.0 ns after SAE. The detectors now take their
   pull-up from the rail, which reverses the fix of the entry on the detector tripping near
   mid-rail. Set and reset stay active for as long as SAE is high, so a detector that trips on a
   half-resolved amplifier is overridden once the pair resolves. Access at slow_cold came to
   4.14 ns at 0 C and 4.15 ns at 85 C with no wrong bit, and to 4.09 and 4.10 ns with the
   24 um header.

Read access lost to the amplifier's wire
   With the drawn column extracted, the read testbench at slow_cold gave a clock-to-DOUT access
   of 5.12 ns at 85 C and 4.93 ns at 0 C, against the specification's 5 ns and 3.88 ns on the
   schematic. The amplifier's outputs carried 13.9 fF (out) and 14.0 fF (outb) of wire and sense
   enable 11.4 fF, much of it as coupling to sense enable and the detector outputs on channel
   tracks at the least spacing. The detector outputs also crossed the column to set and reset
   stacks on the far side. Each amplifier output now has an empty track on either side of it in
   every channel, the reset stack lies under the detector of out and the set stack under that of
   outb, and the detector outputs' trunks run beside their detectors. This leaves 11.0 fF on out,
   12.5 fF on outb and 7.7 fF on sense enable. The access became 4.93 ns at 85 C and 4.79 ns at
   0 C, and the rail sag 99.5 and 95.7 mV (``signoff sim signoff/dahsen.toml read --corner
   slow_cold``, commit 16c44db). Swapping the near and far sides of the channels in one of the
   amplifier's two rows made the two outputs' wire equal, but the nominal offset of the column
   rose from 8.5 to 30.5 mV, so both rows keep one order. The nominal offset is now 3.5 mV
   (``signoff sim signoff/dahsen.toml offset --corner typical --samples 0``).

Model reference read stopped with the extracted column
   The model bench's transistor read of one column slice, run at trims 0 and 3 with the
   extracted column (``make model-trend``, commit 126daaa), stopped on a too small timestep at
   40.6 ns, on the node vdd, just after the clock's falling edge that follows the end of reset.
   Trim 2 ran through. The reference deck allowed steps of up to 1 ns across that edge, the
   rail's return and the reads' latches, and had none of the 50 ps breakpoints that the macro
   and read testbenches place there. The deck now has them (a zero source whose corners the
   step must land on). At typical and trim 2 the read came to 2.8495 ns against 2.8493 ns
   without them, the split to 135.8 against 137.9 mV, the model's error to -0.088 against
   -0.082 percent, and the block runs and so the model's parameters are unchanged. With the
   replica and the controller whose address waits for a clock edge after reset, the read at
   trim 0 stopped again, at 3.5 ns, before the first clock edge, while the cosimulated address
   and data outputs are still unknown and their bridges drive mid-rail (``make model-trend``,
   commit 0b51759). The deck now has breakpoints through the first 12 ns as well, and the read
   at trim 0 runs through (commit df69680).

Output latch moved by a mid-rail rest
   The block testbench of the array-side cells rests both amplifier outputs at 0.5 V for 0.4 ns
   while SAE is high, and checks that the output latch does not move. While the latch's
   detectors took their pull-up from the rail, a detector's trip point at 1.2 and 1.32 V lay
   above 0.5 V, both detectors tripped, set and reset pulled together, and the latch output
   rose to the rail at typical, fast_hot and fs_hot and at both 1.32 V crossings (``make blocks``
   and ``make crossings``, commit 07e88b1). Each set and reset stack now has a third series
   device, gated by the inverse of the opposite detector, so that when both detectors trip both
   stacks are off. The check passes at the five corners and the four crossings, with the latch
   output at most 15 mV during the rest (``signoff sim benches/blocks.toml cells_smoke``, commit
   8f007d9). The third device costs read access (next entry).

Read access lost to the output latch's interlock (open)
   With the interlocked stacks the read at slow_cold took 4.295 and 4.309 ns at 0 and 85 C,
   against 4.012 and 4.030 ns before (``signoff sim signoff/dahsen.toml read --corner slow_cold
   --at temp=0,85``, commit 8f007d9, with the delay chain). Measured from SAE at 85 C, about
   50 ps went to the amplifier's symmetric wiring and about 230 ps to the latch (detector 87,
   stack 52, storage flip 61 and output 28 ps). The latch's budget was 50 ps. Three attempts
   to win it back, each on a copy of the read deck at slow_cold and 85 C with the extracted
   column, traded access against the periphery rail's sag, whose row allows 100 mV: wide
   interlock and SAE devices gave 4.326 ns and 104.0 mV, wider detectors, storage pull-ups and
   output stage (commit 64bb6c5) 4.117 ns and 114.7 mV, and the same with a narrow storage and
   output stage 4.223 ns and 104.9 mV. The narrow latch stays, and the budget is listed as open
   (``output_latch_access``). Less charge on the rail during the SAE edge, or more decoupling,
   would let a faster latch through.

Offset mean from the amplifier's wiring
   With the first drawn column the offset with mismatch off was -8.34 mV at slow_cold. The
   wiring, not the devices, set it: out ran on the track beside the devices in both amplifier
   rows and outb on the far track, the SAE trunk had no mirror, and q and vddp each ran beside
   one output. Extracted, out carried 10.05 fF and outb 11.12 fF, with 0.446 against 1.018 fF
   to the footer node and 2.865 against 4.067 fF to vddp. The outputs are now drawn as mirrored
   halves with their own trunks, joined on metal5, with an empty track between them, SAE and
   vddp have mirrored trunks, and the precharge row's bitlines share one track. The largest
   counterpart mismatch fell from 82.1 to 1.9 percent and the nominal offset at slow_cold to
   +0.5 mV (commit 8f007d9). On the way, three layouts failed: the first mirrored halves put the
   outputs on adjacent tracks, where they shared 5.70 fF and the read at 0 C stopped at its
   operating point, the ABBA order left the outputs' coupling to SAE 17 to 19 percent apart
   until the outer PMOS half went to the other output and the footers got a device gap each,
   and the precharge row's bitlines on separate tracks left 59 percent between their couplings
   to SAE.

Replica wordline copied in full
   The replica wordline first passed a full copy of the row decoder's path from wl_en, so it
   rose with the selected wordline, and the detector and SAE driver (128 ps at typical) came on
   top. That added about 210 mV of split at every code, 433 mV at the default on the column
   testbench at typical, and with all sixteen replica cells on the split would still have been
   about 250 mV, so the trim-decode fault could not have failed its row. The replica's enable
   path now leaves out the decoder's two holding stages and carries a minimum-length load, so
   the replica wordline leads the selected one by 0.13 to 0.23 ns. A long-channel load there
   cut the lead twice as much at slow_cold as at fast_hot, and was dropped.

Read access above the replica's target (open)
   With the replica the read at slow_cold took 4.041 and 4.049 ns at 0 and 85 C (commit
   9976917), 4.048 and 4.056 ns with a larger load on the replica's enable path (commit 11abf0e),
   and 4.057 ns at 85 C with a SAE driver of twice the width, against the plan's 3.6 ns.
   At 85 C the time goes 1653 ps from CLK to sae_go, 763 ps from sae_go to the wordline, 293 ps
   from the wordline to SAE, 1120 ps from SAE to q (the SAE edge itself takes 257 ps from 10 to
   90 percent) and 221 ps from q to DOUT. Access hardly moves with the split (trim 0 gives
   4.029 ns), so the sense timing is not where the time goes. Listed as open
   (``read_access_target``).

Reset moved the address while a wordline fell
   RESET_N low cleared the access registers at once, while the selected wordline was still
   falling, so the decoder selected row 0 for a moment. The reset testbench (``signoff sim
   signoff/dahsen.toml reset``) drops RESET_N 0.3, 5.0 and 10.3 ns after the edge of a write and
   of a read. On the old controller it gave 1091.9 mV on an unselected wordline and a stored 1
   down to 416.3 mV at typical, and 990.1 and 531.0 mV at slow_cold. The clear of the access
   registers is now armed on the rising edge after a reset, as it is after sleep, so the address
   holds while the wordline falls: 4.75 mV and 1131.0 mV at typical, 3.58 and 1023.2 mV at
   slow_cold (commit 7dd03ed). In the logic simulation the address and data outputs are unknown
   until that first edge, so the reset test counts the eight outputs that reset forces at once
   before it, and all 28 from it on.

Sleep testbench stopped after the sense sources went in
   With zero-volt sense sources for the array and the controller the sleep testbench stopped
   at typical on a too small timestep at 341.5 ns, on the node vdd, where the clamps let go
   after release. It now has 50 ps breakpoints for 4 ns from 0.5 ns after the falling edge that
   follows release. The figures at fast_hot and slow_cold came out the same to the last digit
   (commit 9e92586).

Read testbench without gmin stepping
   The read testbench's operating point fails under gmin stepping and under source stepping,
   and the transient operating point that follows finds it. The deck cut to its first 12 ns took
   195.8 CPU seconds with gmin stepping and 112.5 without, and the whole read at slow_cold and
   0 C gave the same figures to the last digit without it (split 243.807 mV, access 4.2876 ns,
   sag 93.947 mV, no wrong bit), and at 85 C within 0.006 mV. In ``make trims`` on that deck
   (commit 40bc5b5) the read at slow_cold and trim 1 stopped in its transient operating point on
   a too small timestep, and gmin stepping was put back before CI's run. The same read then
   stopped in the same way with gmin stepping (commit febbf8a), so the failure lies in the
   operating point at that code and corner, not in the option. In a copy of that run's deck with
   the transient operating point stepped at 10 ns for 1 us (``optran 1 1 1 10n 1u 0``) the
   operating point was found; that run was stopped before its end, so it gave no figure. At
   power-up SLEEP is high and the header off, so VDDP rests near 26 mV on leakage alone, and
   at slow_cold and 0 C gmin and source stepping fail at every code; ngspice then falls back to
   a transient operating point of 100 ns steps over 10 us, which at trim 1 stopped on a too
   small timestep. With the replica drawn and the header's thirteenth capacitor (``make trims``,
   commit 1f1962c) the same fallback found the operating point at every code, trim 1 included,
   so the testbench keeps ngspice's defaults. On a copy of commit 751daf8 a transient operating
   point stepped at 10 ns for 1 us got the trim 1 read through (188.862 mV, 4.2644 ns), and every
   figure of the read testbench at typical and slow_cold, and at trims 0 and 3 at slow_cold, came
   out the same with and without it.

Initial conditions missed the column beside the replica
   Once the replica column was drawn beside the array's last column, that column became the
   edge column, whose extraction names its own inner nets ``xcolumn_xcell0_q`` and so on. The
   macro testbenches still set ``xcolumn15.xcell0_q``, which ngspice ignored with a warning, so
   the sixteen cells and the hold latch of that column started wherever the operating point put
   them. The read testbench at slow_cold then stopped at 7.95 ns at 0 C and 7.96 ns at 85 C on a
   too small timestep at node vdd. ``benches/macro.tcl`` now names the edge column's nets with
   their ``xcolumn_`` prefix.

Default code's split over 250 mV at fs_hot
   With the mirrored column the default code split 262.5 mV at fs_hot, over the plan's ceiling
   of 250 mV (``make trims``, commits 40bc5b5 and df69680). The detector is an inverter whose
   trip point falls at fs, where the NMOS is fast and the PMOS slow, so SAE waits for a lower
   replica bitline and more split than at the other corners. Its PMOS is now 3 um wide in place
   of 2 um, which trips it higher at every corner. On the column testbench (commit 3fe45b9 for
   2 um, the same with 3 um in a copy) the default code split 250.4 mV at fs_hot and 206.0 mV at
   sf_cold before, 221.6 and 188.6 mV after.

Rail sag on the edge of its row
   With the drawn replica and the 3 um detector the read at slow_cold's process and supply and
   85 C sagged 99.98 mV against the row's 100 mV (``make trims``, commit b071a40, default
   code), where CI's run of febbf8a gave 99.63 mV. The SAE edge now comes earlier, while the
   precharge of the replica bitline still draws from the rail. A thirteenth 18 x 18 um MIM
   capacitor on VDDP gives 97.30 mV (``signoff sim signoff/dahsen.toml read --corner
   slow_cold --at temp=85`` on a copy of b071a40 with the capacitor added).

Trim-decode fault on a short testbench
   The trim-decode fault ran the read testbench at five corners, over six minutes each at
   slow_cold on a loaded machine, and with the controller fault took 452 s of CI's run of
   febbf8a. It now runs on the column testbench of the column's configuration, whose split is
   the same bitline differential at the rise of SAE on the edge column with the replica beside
   it, at about a minute a corner. With the 2 um detector (commit 3fe45b9) the slip split 47.5
   to 92.0 mV there and failed the row at two corners only; the read testbench had given 27.4 to
   54.7 mV. With the 3 um detector (commit b071a40) it splits 27.2 to 67.9 mV and fails
   ``column_split`` at all five.

Reset testbench at the macro testbench's tolerance
   The reset testbench ran at reltol 1e-3, the macro testbench's setting, with no comparison of
   its own against 1e-4. With the drawn replica and the header's thirteenth capacitor it stopped
   at slow_cold on a too small timestep at 80.6 ns, on the node vdd, at the falling clock edge
   that ends the first write (CI's run of commit 86351b7). It now runs at the specification
   benches' 1e-4 with xtrtol 7: the highest unselected wordline came to 2.95 to 6.92 mV over the
   five corners, with no wrong bit, in 7.6 to 10.8 minutes a corner with five runs side by side
   (``signoff sim signoff/dahsen.toml reset``, the content of commit 86351b7 with the change).
   Its budget is 15 minutes. The sleep testbench took up to 8.9 minutes in that CI run, so its
   budget went from 8 to 9 minutes, to keep its time-out three times its loaded time.

Bitlines on the raised source
   The first retention scheme clamped the bitlines to the array's raised source in sleep, so
   that the access devices of the stored ones would see a negative gate voltage. The bitlines
   also reach the periphery through the precharge devices and the amplifier's isolating pair,
   whose gates fall with the rail, so the periphery held the source at ground: 2 uV, with the
   array at 0.64 uA. Clamping the bitlines to ground instead let the source rise to 0.26 V on
   one diode, but the access devices of the stored ones then leaked into the bitlines at a gate
   voltage of zero, and the array drew 0.33 uA. With the bitline clamps removed the bitlines
   float near 40 mV, held there by the periphery's precharge devices, and one diode gave 0.28 V
   and 0.22 uA; two diodes in series give 0.50 V and 0.13 uA. Each figure is the operating point
   at fast_hot of a copy of the sleep testbench with the macro asleep from the start, stopped
   3 ns after it, on the schematic column (the working tree before commit 0b8e548). The bitline
   clamps were removed.

Sleep current read before the array had settled
   The array's source and the floating bitlines settle over microseconds in sleep. The sleep
   testbench first put back only the source, at the discharge of the rail, and read the current
   5 ns later: the array's share came to 0.267 uA at fast_hot on the extracted column, where the
   operating point with the macro asleep gives 0.130 uA. Its current was still decaying from
   the source's return, and the bitlines had been pulled towards ground by the collapsing rail.
   The testbench now samples the source and every bitline at the operating point and puts them
   back together, and the quiet window starts 50 ns after the discharge. It closes before SLEEP
   falls, since a window reaching past that edge read the controller's reopened clock
   (4.08 uA).

Mid-rail window before the rail had settled
   With the bitlines floating, the rail fell more slowly to the bench's half-supply source, and
   the window of ``sleep_current_midrail`` saw it still at 0.81 V, while the bitlines' fall
   coupled into the array: 2.50 uA at fast_hot against the row's 2.0 uA. The source's device
   went from 4 to 16 um, so that the rail is at half supply through the window (0.586 uA).

Always-on controller above its share of the sleep current
   The sleep current budget at fast_hot leaves the controller's always-on cells 0.2 uA. CI's
   run of 757146a gave 0.359 uA (``sleep_controller_ua``), and the controller's leakage
   testbench gave 0.350 uA on the netlist of commit 8d81662, which a sense source on each
   cell of VDD split as below (``make controller-leakage`` as it is now, fast_hot, CLK
   running at 50 MHz). The flow had put three clock tree buffers and three hold buffers on
   VDD, and port buffers on the six always-on ports, 131 nA together. The seven flops took
   172 nA.

   ============================================  =====  =====
   cells on VDD, commit 8d81662                  count  nA
   ============================================  =====  =====
   dfrbp_1, clock gate, holding 1                1      32.1
   dfrbpq_1 holding 1 (synchroniser, clear arm)  3      78.8
   dfrbpq_1 holding 0 (sleep, clamp, header)     3      60.9
   buf_4, clock tree                             3      62.9
   dlygate4sd3_1, hold buffers                   3      36.3
   buf_1, port buffers                           6      32.2
   and3_1, nand2_1, a21o_1, and2_1               4      28.5
   inv_1, inv_4, tiehi                           7      18.3
   total                                         30     350.0
   ============================================  =====  =====

   The kit's fast Liberty is characterised at -40 C, so the cells were compared alone at
   fast_hot, each in the states it can hold asleep, by ``signoff sim`` of a deck of lone cells
   with the blocks' corners (the deck is not kept in the project). Leakage depends on the
   state far more than the typical Liberty's cell figures, at 1.2 V and 25 C, suggest. A flop
   that holds 1 leaks about a quarter more than one that holds 0, and a flop whose input
   differs from its output more again. An inverter leaks 4.7 nA with a high input and 1.4 nA
   with a low one, while a nor3 with its inputs joined and a high input leaks 0.8 nA, and a
   nand2 with its inputs joined and a low input 0.5 nA, because their off devices are
   stacked. The delay cells' minimum delays are from the fast Liberty at 3 fF.

   =============  ========================  ===========  ================
   cell           state asleep              nA           Liberty typ (pW)
   =============  ========================  ===========  ================
   dfrbpq_1       holds 0, D 0, CLK 0 / 1   20.8 / 19.8  510.5
   dfrbpq_1       holds 1, D 1, CLK 0 / 1   26.3 / 27.0
   dfrbpq_1       D differs from Q          30.3
   dfrbpq_1       held in reset             21.8
   dfrbp_1        holds 0 / holds 1, CLK 0  22.2 / 31.2  567.0
   dllrq_1        holds 0, open / shut      17.2 / 14.7  397.2
   dllrq_1        holds 1, open / shut      21.0 / 20.2
   dlhq_1         holds 0 / holds 1, shut   15.0 / 16.6  368.5
   inv_1          input 0 / 1               1.4 / 4.7    63.0
   inv_4          input 0 / 1               5.7 / 18.6   251.9
   buf_1          input 0 / 1               5.9 / 5.1    110.3
   nand2_1        inputs 00 / 11            0.5 / 9.3    81.2
   nand3_1        inputs 000 / 111          0.5 / 14.0   87.2
   nor2_1         inputs 00 / 11            2.9 / 1.3    82.9
   nor3_1         inputs 000 / 111          4.5 / 0.8    95.1
   and3_1         inputs 111                12.6         146.7
   or2_1          inputs 00 / 11            6.9 / 2.5    114.9
   a21o_1         A1 A2 11, B1 0 / 1        8.6 / 3.3    158.3
   o21ai_1        inputs 111                3.3          126.6
   dlygate4sd1_1  input 1, delay 0.092 ns   8.8          186.8
   dlygate4sd2_1  input 1, delay 0.131 ns   6.4          188.6
   dlygate4sd3_1  input 1, delay 0.258 ns   11.9         399.9
   tiehi                                    0.4          58.1
   =============  ========================  ===========  ================

   The always-on part is now drawn in the RTL from kit cells, which the flow keeps as drawn
   and does not buffer. Every flop and latch of the handshake holds 0 asleep, and each gate
   is chosen for its state asleep, inverters included. The clear's arming flop also drives
   the header through an a221oi, so six storage cells stay on VDD in place of seven, and the
   clamp's half-cycle stage is a latch. The access registers' tree starts at a copy of the
   clock gate's and gate on VDDP. SLEEP passes a dlygate4sd3_1 for the hold time of the flops
   that sample it, because the gate's delay, the clock's uncertainty and the flow's hold
   margin ask for 0.22 ns there at the fast corner. The synchroniser's second stage takes the
   first through a joined nor3 and nand3 for the same reason. A single-edge sleep, which
   never turns the header off, no longer clears the access registers. On commit 09f9fc3 the
   leakage testbench gave 0.181 uA in five minutes:

   ==========================================  =====  =====
   cells on VDD, commit 09f9fc3                count  nA
   ==========================================  =====  =====
   dfrbpq_1, clock gate, holding 1             1      28.3
   dfrbpq_1 holding 1, synchroniser            2      53.2
   dfrbpq_1 holding 0, awake and clear arm     2      41.5
   dllrq_1 holding 0, clamp release            1      16.8
   dlygate4sd3_1, hold delay on SLEEP          1      12.5
   a21o_1, nor3_1, o21ai_1, a221oi_1, and2_1   5      17.7
   joined nand2, nand3 and nor3, nand2, tiehi  10     10.6
   total                                       22     180.6
   ==========================================  =====  =====

   The synchroniser and the clock gate's flop hold 1 asleep by their nature, and they and
   the delay cell are 94 nA of the 181. The sleep testbench at fast_hot (``signoff sim
   signoff/dahsen.toml sleep --corner fast_hot``, commit c076dcb) gave 0.188 uA for the
   controller, 0.198 uA on commit 93a44bd before the joined gates, so the share is met with
   6 percent to spare. It gave 0.929 uA for the whole macro, no wrong bit and no wake error,
   and a release of 5.218 ns. The read testbench at slow_cold (``signoff sim
   signoff/dahsen.toml read --corner slow_cold``, commit c076dcb) gave the same access and
   split as before, 4.262 ns and 217.16 mV at 0 C and 4.267 ns and 194.44 mV at 85 C, with
   no wrong bit.

   A copy of the and gate that clocked only awake and the release latch brought their clock
   about 40 ps earlier, so that a dlygate4sd2_1 and three joined gates could stand for the
   dlygate4sd3_1 (commit 7f11bb4, reverted). The leakage testbench fell to 0.1765 uA, but the
   sleep testbench gave 0.1878 uA, so in the macro the second gate on CLK costs about what
   the shorter delay saves. The leakage testbench puts the and gate that takes CLK at
   -0.6 nA, and the sleep testbench gives 7 to 11 nA more than the leakage testbench on
   every netlist here, so the leakage testbench's figures for the cells on CLK are low.

   The flow bench gave no violation, setup slack 0.278 ns slow and 1.234 ns fast, hold slack
   0.305 and 0.074 ns, and a skew of 91.1 ps among the decoder's inputs, against 81.4 ps on
   commit 8d81662 and 82.9 ps on 93a44bd, from a different placement. The access outputs'
   clock-to-output delay from the rising edge fell from 1.42 to 1.35 ns at the slow corner.
   The largest clock-to-output figure, 1.76 ns, is now the clear's release from the falling
   edge to the address outputs, which are held at zero then and do not move.

Sleep testbench's operating point at slow_cold
   With the array's source and the bitlines floating, the sleep testbench at slow_cold stopped
   in its operating point: gmin and source stepping failed on the controller's unpowered
   flops, as before, and the transient operating point that ngspice falls back to then failed
   on a too small timestep in its default 100 ns steps over 10 us (commit 96783e3). The same
   fallback in 10 ns steps over 10 us failed as well, and 10 ns steps over 1 us
   (``optran 1 1 1 10n 1u 0``, as for the read at trim 1 above) got through (content of
   commit 64fa1a3 with the change). A transient operating point from the start
   (``optran 0 0 0 10n 10u 0``) got through too, but at fast_hot it left the array's source
   at 9 mV, where the operating point gives 0.41 V, and the array's share at 0.224 uA against
   0.104 uA; it was not kept. The option changes only the fallback, so wherever gmin stepping
   finds the operating point, at fast_hot among them, every figure is the same as without it.

Sleep testbench's rail at slow_cold
   The sleep testbench at slow_cold then stopped on a too small timestep at 79.59 ns, on the
   node vdd, at reltol 1e-3 and at 1e-4 alike. The header had turned on at 70 ns, and with the
   transistor-level controller the rail was still at 1.02 V when the 8 ns of 50 ps breakpoints
   after the wake edge ended at 79 ns. Its operating point, with gmin and source stepping
   failing and the transient fallback taking over, had also been fragile: the same deck found
   it with one controller netlist and not with the other. The sleep testbench now holds the rail
   at ground through its operating point with the bench's discharge device, so that gmin
   stepping finds it at slow_cold, and its breakpoint windows after the wake edge and the
   release are 12 ns long. The other testbenches are unchanged.

Sense enable ahead of the read wordline
   With the controller's flow netlist as kit cells at transistor level driving the read path,
   sae_go left the controller ahead of wl_en on some reads. Each pulse is the XNOR of a
   rising-edge toggle and its falling-edge copy, gated with the clamp. The wordline toggle moves
   on every access and the sense toggle on reads alone, so on alternate reads the two move in
   opposite directions, and the flops' clock-to-Q and the gates' delays differ by direction.
   The replica wordline started from sae_go and the read wordline from wl_en, so SAE fired
   that much earlier against the read wordline. The read, macro, trim and model testbenches drive the blocks from the co-simulated
   controller, whose outputs all leave together, and the sleep testbench, which holds the
   cells, measured no split. The sense testbench now drives the read path from the cells, with
   reads in the four directions of the two toggles at every code. On commit 79614ac at
   fast_hot it split 38.0, 64.6, 114.4 and 211.2 mV at codes 0 to 3, against the 70 mV row
   (``signoff sim signoff/dahsen.toml sense --corner fast_hot``). The first stage of the sense
   timing's enable path is now a NAND of sae_go and wl_en, so the replica starts from the later
   of the two. On working trees of the fix at fast_hot, a stack of 0.6 um devices split
   128.0 mV at code 0 (the sense testbench), and 1 um devices with the enable path's load cut to
   0.6 and 1.2 um split 80.3 mV (code 0 of ``make tolerance-sense``, reltol 1e-4), because a
   late wl_en alone starts the replica sooner than both inputs rising together. The stack is
   now 0.8 um with the old load, so that a late wl_en starts the replica as soon as sae_go did
   through the inverter that the NAND replaced, and the sense testbench split 109.8, 140.3,
   190.5 and 280.7 mV at codes 0 to 3. In the co-simulated testbenches both inputs rise
   together, and the replica now starts a little later there than before.
