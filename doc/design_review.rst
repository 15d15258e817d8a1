Design review
=============

Findings R1 to R13 are those of the Design review of the first plan, which worked concrete
cases by hand and ran no simulations. Cases S1 to S3 come from a second reading of the plan,
findings L1 to L20 from the review of the first landing, findings M1 to M9 from the review of
the second landing, which measured the drawn column, and case C1 from a read with the
controller's cells at transistor level. The table keeps each failing case, its severity, the fix, and the test or run that exercises it now. Where that part is not built yet,
the row of ``signoff/pending`` that waits for it is named instead.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A 1 us sleep leaves the periphery rail near the supply, because its leakage into 2 pF has
       a time constant near 150 us, so a wake never starts from a collapsed rail.
     - high
     - The macro testbench discharges the rail with a bench-side kit NMOS, which turns off
       100 ns before release. A rail above 0.1 V at release is an error. Bitline clamps on the
       header's gate hold the bitlines at ground in sleep, so that they cannot charge the rail
       again once the discharge lets go.
     - macro testbench, every corner (``header_release``, ``function_corners``). With a
       quarter-width header (``make header-quarter``, ``tests/cases/header_quarter.patch``) the
       macro testbench at slow_cold misses ``header_release`` with 28.39 ns, against 5.943 ns
       with the full header (commit 98ddc67 and CI's run).
   * - R2
     - During a write the isolating pair is on, the amplifier nodes follow the bitlines and a
       free-running output latch would show write data.
     - high
     - The output latch is set and reset only while SAE is high.
     - macro testbench, every corner: DOUT is sampled before every clock edge, writes included,
       and must equal the last accepted read (``errors``).
   * - R3
     - The model took no wake time and no offset, so a read on the release edge passed.
     - high
     - The model takes the release time and the offset from block runs.
     - logic bench around the model (``logic_bench``), whose DOUT goes unknown before the wake
       time or below the offset; the controller fault (a read accepted on the release edge,
       ``tests/faults/controller.patch``) must fail it. The controller testbench in Icarus
       refuses a read on the release edge (``make test-rtl``).
   * - R4
     - No reset input, so the controller starts in an unknown state.
     - high
     - RESET_N, asserted asynchronously and released on a rising edge, forces the asleep state.
     - ``make test-rtl`` checks reset in mid-cycle; the Icarus reset test on the RTL and on
       the flow netlist (``logic_reset``); the macro and sleep testbenches start from reset.
   * - R5
     - A 30-sample sigma scatters by about 13 percent, so a design on a 45 mV budget fails
       about one run in four.
     - medium
     - The offset is designed to sigma at most 9 mV and \|mean\| at most 8 mV.
     - offset testbench, every corner (``sense_offset``); the 300-sample run at typical and
       slow_cold (``make offset-300``), recorded in the sense amplifier document. The mean
       beyond 8 mV at slow_cold on the first drawn column came from its wiring, and is closed
       by M1.
   * - R6
     - A read sampled on the SLEEP edge is lost when iso forces the outputs low.
     - high
     - DOUT passes an always-on hold latch.
     - macro testbench, every corner: DOUT is judged against the last read before sleep at
       every sample through sleep and wake, and row 15, written on the sleep edge, is read after
       wake.
   * - R7
     - A read testbench fed the periphery from the ideal supply and hid the rail sag behind
       the header.
     - medium
     - The read testbench holds the whole macro with the header on and prints the lowest
       periphery rail.
     - read testbench (``vddp_min_v``), slow_cold at 0 and 85 C.
   * - R8
     - The access budget added decoder and chain in series.
     - medium
     - Access is composed with decoder and chain side by side.
     - model bench at typical (``model_agreement``); trims 0 and 3 with ``make model-trend``,
       outside CI.
   * - R9
     - Writing row 6 right after row 5 pulses WL5 while every write driver pulls.
     - medium
     - ``wl_en`` passes a replica of the address path and two more inverters.
     - macro testbench writes the rows in order with alternating data and reads them all
       after wake; the decoder testbench prints ``addr_margin_ps`` and the wrong-row glitch.
   * - R10
     - A planted fault that moves the chain by one tap misses no row.
     - medium
     - The trim fault was first an inverted decode of the chain's taps. With the replica it is
       a slip in the replica's decode that turns on all sixteen replica cells whatever the code
       (M8).
     - trim-decode fault (``tests/faults/trim_decode.patch``), which must fail
       ``bitline_split`` on the read testbench at every corner.
   * - R11
     - The cosimulated controller draws no current, and its clock in sleep alone would exceed
       the sleep current row.
     - high
     - The controller gates its own clock, and the sleep testbench holds the flow's netlist as
       kit cells at transistor level on the macro's supply.
     - sleep testbench at every corner (``sleep_current``, ``sleep_current_midrail``); the
       clock gate's own testbench (``make blocks``) and ``make test-rtl``, which checks that
       every gated edge is a clock edge.
   * - R12
     - The CPU budget left out faults and the analog configuration.
     - medium
     - Faults aim at short testbenches and every testbench carries its measured time.
     - ``minutes`` of every bench in ``signoff/dahsen.toml`` and the run times in the README.
   * - R13
     - The offset budget counted only the NMOS pair and could not size the isolating pair.
     - medium
     - The offset model covers every device and the SAE edge.
     - ``model/offset_kcl.py`` and the offset testbench; the runs with one pair's mismatch
       turned off are described in the sense amplifier document.
   * - S1
     - DOUT loses the last read at wake, because a hold latch that reopens with iso shows the
       output latch's power-up state.
     - high
     - The hold latch enable is SAE and not iso, so it stays closed from sleep until the
       first read after wake.
     - macro testbench, every corner: every output latch is forced to the complement of the
       wake word while the rail returns, the forced state is sampled after the force is off
       (``forced_bits``), DOUT is judged at every sample, and at the wake sample every output
       latch must hold the wake word (``wake_read``).
   * - S2
     - Routing skew that delivers an address bit after ``wl_en`` opens the previous row, while
       the cosimulated outputs all switch together.
     - high
     - The flow must hold the skew among ``wl_en``, addresses, ``sae_go``, ``pre_n`` and the
       write enable under the decoder's replica margin.
     - flow bench (``controller_skew``, the spread of clock-to-output among these outputs at
       the fast corner, at most 96 ps); the sleep testbench writes adjacent rows with opposite
       data through the flow's netlist and reads them after wake at every corner
       (``sleep_errors``).
   * - S3
     - The sleep current was averaged before the periphery rail had collapsed, and never with
       the rail at mid-supply.
     - medium
     - The rail is discharged first and the current is averaged with the discharge device off;
       a second window holds the rail at half supply from a bench source that is not counted.
     - sleep testbench (``sleep_current``, ``sleep_current_midrail``); the macro testbench
       prints both currents without the controller's under its own names.
   * - L1
     - The wake read came on the second access edge after release, and EN was never high on
       the release edge, so a controller that accepted that edge passed.
     - high
     - EN is high on the release edge (a read of row 0, which must be refused), and the wake
       read is issued on the first access edge after release.
     - macro testbench at every corner (``wake_read``); controller testbench (``make
       test-rtl``).
   * - L2
     - The forced output-latch value equalled the first word read after wake, so a hold latch
       that reopened early or a wake read that resolved nothing went unseen.
     - high
     - The wake read returns the word of the last read before sleep, the output latches are
       forced to its complement, and DOUT is judged at every sample against the last accepted
       read.
     - macro testbench at every corner (``function_corners``, ``wake_read``).
   * - L3
     - No testbench wrote on the edge at which SLEEP is first high, or asked for an access on
       the release edge.
     - medium
     - Row 15 is written on the sleep edge and read after wake; EN is high on the release edge.
     - macro testbench at every corner; controller testbench (``make test-rtl``).
   * - L4
     - At trim 2 SAE came 0.87 ns after the wordline at slow_cold, with a 936 mV split, which
       spent most of the access margin on split that no amplifier needs.
     - medium
     - The delay chain was re-spaced, and then replaced by the replica sense enable (M2), whose
       default code gives about 210 to 250 mV at every corner.
     - read testbench (``bitline_split``, ``read_access``); every trim code at every corner
       with ``make trims``, outside CI.
   * - L5
     - The offset grid came from a linearisation along the common-mode path, not from the
       metastable KCL solution, and the isolating pair's edge term had no channel charge.
     - medium
     - The metastable KCL prediction is reported at every corner beside the path integration,
       which is solved with scipy and has the channel-charge term; the Monte Carlo is run once
       with the amplifier's mismatch off.
     - ``make test-model``; the table of predictions and Monte Carlo in the sense amplifier
       document.
   * - L6
     - The sign-off took 410 CPU minutes, most of it in five macro runs of over an hour each.
     - high
     - Tolerances per testbench, checked figure by figure at typical against the first cut's;
       the macro sequence cut to the reads it needs; the longest benches listed first; a step
       ceiling on the read testbench; breakpoints where latches resolve, without which both
       testbenches stopped on a too small timestep (design failures).
     - measured ``minutes`` of every bench in ``signoff/dahsen.toml``; the comparison table
       and CI's wall time in the README.
   * - L7
     - The controller's sleep current needs its netlist at transistor level, which the macro
       run would simulate through every access.
     - high
     - A short sleep testbench holds the controller's flow netlist.
     - sleep testbench at every corner, about 7 CPU minutes a run.
   * - L8
     - Decks named the kit's cell library by an absolute path, and CI named one Python.
     - medium
     - Every kit path comes from ``$PDK_ROOT``, Python from PATH, and ``signoff`` supplies the
       kit cells to every testbench.
     - CI in a fresh clone.
   * - L9
     - A project script repeated the corner setup that the sign-off command already does.
     - medium
     - The block testbenches are benches of their own configuration, run by ``signoff sim``.
     - ``make blocks`` and ``make crossings`` with ``benches/blocks.toml``.
   * - L10
     - The pending list lacked the crossings, the rule script, the controller's netlist, the
       quarter-width header run and the 300-sample offset run.
     - medium
     - Each is listed until it is built.
     - CI's printed pending list.
   * - L11
     - The forced-state check sampled while the force was still on.
     - low
     - The check samples after the force is off.
     - macro testbench (``forced_bits``).
   * - L12
     - No write margin figure.
     - medium
     - A write-trip testbench with 30 mismatch samples at 1.08 V.
     - ``write_margin``, the project's own row, at every corner.
   * - L13
     - The cosimulated outputs left after one flop's delay, while four of them also pass the
       clock gate and an output gate.
     - low
     - The output delay is the flow's slow-corner clock-to-output, 1.46 ns.
     - read testbench at slow_cold (``read_access``); flow bench.
   * - L14
     - Precharge came back on at the falling clock edge, 1.1 ns before the selected wordline
       fell at slow_cold, and fought the cell.
     - medium
     - Precharge is released through a replica of the wordline's falling path, so it comes
       back only once the selected wordline is low.
     - read and macro testbenches print ``overlap_ns`` at every corner; the decoder testbench
       prints the gap on both edges.
   * - L15
     - The periphery rail sagged 0.26 V at slow_cold during a read.
     - medium
     - A wider header and the kit's MIM capacitors on VDDP (24 um and twelve capacitors once
       the column was extracted).
     - ``rail_sag``, the project's own row on the read testbench (92.2 mV at slow_cold and
       85 C on the extracted column); ``header_release``.
   * - L16
     - The always-on flops and the closed clock gate leak about 1.4 uA at fast_hot, which with
       the rest of the macro exceeds the sleep current row.
     - high
     - Only the sleep handshake, the reset synchroniser and the clock gate's flop stay on VDD
       (six storage cells, written as kit cells in the RTL, each holding 0 asleep where it can,
       with no buffers of the flow on VDD). The access registers sit on VDDP and are cleared
       while clamped, and the clock gate is an AND of CLK and a flop that closes on a falling
       edge, so no node moves while it is closed.
     - sleep testbench at fast_hot (``sleep_current``); the controller's leakage testbench
       (``make controller-leakage``), recorded in the README.
   * - L17
     - With the wake word equal to the held word, a controller that refused the first access
       or never fired SAE after wake passed.
     - high
     - At the wake sample every output latch must hold the wake word, and ``hold_en`` must
       pulse in the first access cycle and not in the release cycle.
     - macro and sleep testbenches at every corner (``wake_read``, ``sleep_wake``); the
       controller fault fails the logic bench.
   * - L18
     - Cutting cycles alone gained little, because each cycle cost about 28 s.
     - medium
     - Tolerances and the sequence cut together, and a short sleep testbench.
     - measured minutes of every bench; CI's wall time in the README (38.8 minutes with the
       drawn column, the sleep testbench and the flow). The macro runs took 25.0 to 28.2
       minutes of wall time each on a loaded machine; the slowest, run again under
       ``/usr/bin/time``, took 19.7 CPU minutes. The sleep testbench takes about 7 minutes a
       corner.
   * - L19
     - Taps one stage apart left trim 1 near zero split and alternated in polarity.
     - medium
     - Taps of the same polarity, two stages apart. The chain has since been replaced by the
       replica sense enable (M2), whose codes change the number of replica cells.
     - ``make trims``, outside CI, in the datasheet's trim table.
   * - L20
     - The sleep testbench's own write and read would be left unjudged.
     - medium
     - Its wrong bits become a row of the project's own.
     - ``sleep_errors`` and ``sleep_wake`` at every corner; ``sleep_current_midrail`` reads the
       sleep testbench.
   * - M1
     - The amplifier's wiring, not its devices, set the offset mean: out ran beside the devices
       and outb on the far track in both rows, SAE had no mirror, and q and vddp each ran beside
       one output. With mismatch off the offset at slow_cold was -8.34 mV as extracted and
       -0.03 mV with every counterpart capacitance made equal.
     - high
     - out and outb are drawn as mirrored halves with their own trunks, joined on metal5, with
       an empty track between them; SAE and vddp have mirrored trunks; the precharge row's
       bitlines share one track. ``layout/counterparts.py`` prints every counterpart pair from
       the extraction.
     - ``counterpart_mismatch`` in the column's configuration (largest mismatch at most 3
       percent; 1.92 percent on commit 8f007d9, against 82.1 percent on the first drawn
       column); the offset testbench at every corner (``sense_offset``), whose \|mean\| must
       stay within 3 mV (0.43 to 0.70 mV in CI's runs of febbf8a and 757146a); ``make offset-300`` at
       typical and slow_cold (1.11 and 0.96 mV), in the sense amplifier document.
   * - M2
     - The trim range was not centred: on the extracted column the chain's codes 0 and 1 split
       1.3 to 81 mV, the default fell from 270 to 181 mV, and three slow_cold runs of the trim
       table stopped at their time-out.
     - high
     - A replica bitline times SAE in place of the chain. The replica wordline follows the later
       of sae_go and wl_en through the row decoder's enable path and turns on k of sixteen replica cells (k = 5, 4,
       3 and 2 for codes 0 to 3), and a detector on the replica bitline launches the SAE
       driver. The replica column is drawn beside the array's last column, on its rows and
       precharge, and the two are extracted together as the edge column.
     - ``bitline_split`` and ``read_access`` at the default code in CI, on the edge column's
       extraction; ``column_split`` and ``edge_counterpart_mismatch`` in the column's
       configuration, with the trim-decode fault there; every code at every corner on the
       sense testbench with the controller's cells (``sense_split``), in the datasheet's trim
       table. The plan's
       target of 3.6 ns at slow_cold is missed (``read_access_target`` in ``signoff/pending``).
   * - M3
     - The stated reason for missing the 0.5 uA stretch row blamed CLK, where the array alone
       leaks 0.598 uA at fast_hot.
     - medium
     - The macro netlist with the controller's cells brings the array's supply out on a pin of
       its own, and the sleep testbench reads the array, the controller and the rest through
       zero-volt sources. The array retains on a raised source in sleep: the cells' pull-downs
       sit on ``vssa``, which a footer holds at ground while the header is on and which a
       clamp of two diodes bounds at 0.38 to 0.50 V in sleep over the five corners (CI of
       0ea6983), and the bitlines float. The hold
       margin at that source is a row of the project's own.
     - sleep testbench at every corner (``sleep_array_ua``, ``sleep_controller_ua``,
       ``sleep_rest_ua``, ``retention_mv``, ``release_ns`` with the source's return), recorded
       in the README; ``hold_snm`` on the snm testbench at every corner, with the retention
       fault; ``make sleep-cycles`` and ``make sleep-temperature``, outside CI.
   * - M4
     - The model's offset was the offset script's bound, with no signed mean, so splits of 18
       to 25 mV passed in the model that the transistors may not resolve.
     - medium
     - The model bench runs the offset testbench at its corner: the signed mean from the
       bisection with mismatch off, sigma from ten fixed-seed samples. DOUT is unknown below
       \|mean\| + 3 sigma.
     - model bench (``model_agreement``), which prints ``offset_mean_mv``,
       ``offset_sigma_mv`` and ``offset_samples``.
   * - M5
     - ``release_ns`` started at the header gate, leaving out the controller's delay, and
       access took each bit's first crossing, which a glitch would shorten.
     - medium
     - Release runs from the CLK edge that samples SLEEP low. Access runs to each bit's last
       crossing before its sample. Both measurements live in ``benches/measures.tcl``.
     - macro and sleep testbenches (``header_release``), read testbench (``read_access``);
       ``make test-measures`` checks both on signals with known answers.
   * - M6
     - With both amplifier outputs resting at mid-rail and SAE high, both detectors of the
       output latch conducted and its set and reset stacks fought.
     - medium
     - Each stack has a third series device gated by the inverse of the opposite detector, so
       both stacks are off when both detectors trip.
     - ``cells_smoke`` (``latch_quiet_ok``) at the five corners and four crossings. The access
       it costs at slow_cold is over the 50 ps budget (``output_latch_access`` in
       ``signoff/pending``).
   * - M7
     - The macro cannot be placed by an SoC flow: only the column is drawn, at 219.7 um2 a bit.
     - high
     - Later work: a packed bitcell, the whole macro drawn, and its LEF, Liberty and a placed
       test design.
     - not built yet.
   * - M8
     - CI failed with three other simulations on the machine, because time-outs were twice an
       unloaded time, and the three faults took 613 s on the read testbench.
     - medium
     - Every time-out is three times its testbench's time on a loaded machine. The amplifier and
       trim-decode faults run on the column testbench, a minute or two a corner.
     - CI's wall time and each testbench's time, recorded in the README. In CI's run of
       757146a the faults took 160 s together (158 s on the column's configuration, 1 s for
       the controller fault), within the 4 minutes aimed at; in the run of febbf8a, with the
       trim-decode fault on the read testbench, 564 s.
   * - M9
     - RESET_N low during an access cleared the address at once while the selected wordline
       was still falling, so row 0 pulsed to 0.92 to 1.03 V.
     - medium
     - The access registers' clear is armed on the rising edge after a reset, as after sleep,
       so the address holds while the wordline falls.
     - reset testbench at every corner (``reset_wordline``, every unselected wordline below
       100 mV); the controller testbench drops RESET_N in six phases of a write and a read.
   * - C1
     - With the controller's cells, sae_go can lead wl_en, so codes 0 and 1 split 38.0 and
       64.6 mV at fast_hot.
     - high
     - The sense timing starts from a NAND of sae_go and wl_en.
     - sense testbench, every corner and code (``sense_split``).
