Sense amplifier
===============

The read sense amplifier is the 7T latch of Design Optimization of Sense Amplifiers using
Deeply-scaled FinFET Devices (Section II): a PMOS isolating pair on SAE, a cross-coupled inverter
pair and an NMOS footer. While SAE is low the isolating pair passes the bitlines to ``out`` and
``outb`` and the footer is off. When SAE rises the pair cuts the bitlines off, the footer pulls
the common source down and the latch resolves the sampled difference. ``out`` follows BL, so a
read of 1, which discharges BLB, takes ``outb`` to 0.

.. list-table:: Devices (``cells/sense_amp.sp``)
   :header-rows: 1

   * - device
     - W/L (um)
     - gate area (um2)
     - role
   * - iso1, iso4
     - 1.0/0.13
     - 0.13
     - isolating pair, gate SAE
   * - pu2, pu3
     - 0.6/0.5
     - 0.30
     - cross-coupled pull-ups
   * - pd5, pd6
     - 2.0/0.5
     - 1.00
     - cross-coupled pull-downs
   * - ft7
     - 2.0/0.13, two fingers
     - 0.26
     - footer, gate SAE

Offset model
------------

``model/offset_kcl.py`` predicts the offset in two ways from KCL at ``out``, ``outb`` and the
footer node, solved with scipy. Each device uses an all-region current of the EKV form,

.. math::

   I = W k_p \frac{F\left(\frac{v_p - v_s}{U_T}\right) - F\left(\frac{v_p - v_d}{U_T}\right)}
       {1 + \theta\, 2U_T \ln\left(1 + e^{(v_p - v_s)/2U_T}\right)} \left(1 + \lambda v_{ds}\right),
   \qquad v_p = \frac{v_g - V_{T0} + \sigma v_{ds}}{n},
   \qquad F(x) = \ln^2\left(1 + e^{x/2}\right)

with voltages referred to the bulk (mirrored for PMOS). In weak inversion it reduces to the
reference's subthreshold law, equation (1), with a DIBL term added. The footer uses the same form
in place of the reference's alpha-power law. ``V_T0``, ``n``, ``k_p``, ``theta``, ``lambda`` and
``sigma`` are fitted for each device type and length at each corner to the kit's PSP models. The
fit data comes from ``model/iv_sweep.sp``, and ``python3 model/offset_kcl.py fit`` writes
``model/device_fit.csv``. The worst root-mean-square error of log current over the sweeps is
0.08.

Mismatch is drawn per device from the kit's own coefficients, read from its mismatch library:
threshold 3.9 mV um (NMOS) and 2.2 mV um (PMOS), current factor 0.5 and 0.33 percent um, and
width and length 4 and 2 nm. Width and length shifts are folded into the current factor. Both
predictions use the same fixed-seed draws.

The metastable prediction is the specified method, that of the reference's Section III.B, adapted
to this amplifier. KCL is solved with SAE high and both bitlines 50 mV below the supply, as in the
offset testbench. The isolating pair is then off and counts only through its leakage, so no
bitline difference can bring ``out`` and ``outb`` together as in the reference. The offset of a
draw is taken instead as ``out`` minus ``outb`` at the metastable point, because the bitlines are
sampled onto ``out`` and ``outb`` before SAE rises. At 1.08 to 1.32 V that point lies near
threshold (0.39 to 0.42 V) with the footer node within 15 mV of ground.

The path prediction is kept as a stated correction. The static solution weights the pull-up pair
by its transconductance at the metastable point, yet in this supply range the latch decides
earlier, while the pull-down pair is in strong inversion and the pull-ups are still off. The path
prediction therefore integrates KCL at ``out``, the bitline and the footer node along the
common-mode path from the start of the SAE edge, and linearises the differential mode about that
path. A shift is referred to the input by the difference it has built up at the end, divided by
what a unit bitline difference at the start has grown to (review finding R13). The isolating
pair's channel charge, released as SAE turns it off, is shared equally between ``out`` and the
bitline. The SAE edge is a 100 ps ramp, which matches the delay chain's output, and each bitline
carries 25 fF.

Chosen point
------------

The model prints |mean| + 3 sigma over a grid of cross-coupled length and isolating width
(``python3 model/offset_kcl.py grid --corner fast_hot``, 400 samples, seed 1). The metastable
prediction does not depend on the isolating width, because the pair is off at that point.

.. list-table::
   :header-rows: 1

   * - L (um)
     - metastable
     - path, W_iso 0.5 um
     - path, W_iso 1.0 um
     - path, W_iso 2.0 um
     - path, W_iso 3.0 um
   * - 0.13
     - 28.0
     - 35.6
     - 34.4
     - 32.3
     - 30.8
   * - 0.20
     - 22.6
     - 28.4
     - 27.5
     - 25.8
     - 24.6
   * - 0.30
     - 18.5
     - 23.2
     - 22.6
     - 21.2
     - 20.2
   * - 0.50
     - 14.3
     - 18.3
     - 17.8
     - 16.9
     - 16.2
   * - 1.00
     - 10.2
     - 13.4
     - 13.2
     - 12.7
     - 12.3

.. figure:: offset_grid.png

   Both predictions of |mean| + 3 sigma against cross-coupled length at W_iso = 1.0 um, 400
   samples, seed 1, drawn by ``model/plot_offset.py``.

The isolating width moves the offset little, so it is set by bitline tracking and cut-off speed
at 1.0 um. A cross-coupled length of 0.5 um gives 1.0 um2 on the pull-down pair and keeps both
predictions below 18 mV, which holds the 30 mV stretch row with margin for the scatter of a
30-sample sigma (review finding R5) without slowing the latch as a 1 um length would.

Budget by device pair, from the model at typical, 2000 samples, seed 1:

.. list-table::
   :header-rows: 1

   * - pair
     - metastable sigma (mV)
     - path sigma (mV)
   * - pull-down pd5, pd6
     - 4.41
     - 5.85
   * - pull-up pu2, pu3
     - 1.65
     - 0.08
   * - isolating iso1, iso4
     - 0.00
     - 0.20
   * - all devices
     - 4.71
     - 5.86

Prediction against Monte Carlo
------------------------------

The Monte Carlo figures come from ``benches/offset.sp``: the column (16 bitcells, precharge,
write driver, amplifier and output latch) with SAE from the delay chain at trim 2 and 200 fF of
further SAE load, the signed offset found by bisection over seven transients to 1 mV. The
testbench now takes SAE from the replica sense timing at the default code with its replica
column, whose SAE driver is the chain's last stage. The figures below were
run on the schematic with ``signoff sim signoff/dahsen.toml offset --corner
typical,slow_cold,fast_hot,sf_cold,fs_hot -j 2 --out build/offset30``, 30 samples at each corner
with seeds 1 to 30, and took 18.7 CPU minutes in all. The model figures are ``python3
model/offset_kcl.py point --corner CORNER`` with its defaults: 2000 samples, seed 1, a 100 ps SAE
edge and 25 fF on each bitline. Each ratio is the prediction over the Monte Carlo figure.

.. list-table:: Sigma (mV)
   :header-rows: 1

   * - corner
     - Monte Carlo
     - metastable
     - ratio
     - path
     - ratio
   * - typical
     - 5.98
     - 4.71
     - 0.79
     - 5.86
     - 0.98
   * - slow_cold
     - 5.88
     - 4.51
     - 0.77
     - 5.78
     - 0.98
   * - fast_hot
     - 6.03
     - 4.83
     - 0.80
     - 5.78
     - 0.96
   * - sf_cold
     - 5.82
     - 4.61
     - 0.79
     - 5.74
     - 0.99
   * - fs_hot
     - 6.04
     - 4.77
     - 0.79
     - 5.92
     - 0.98

.. list-table:: |mean| + 3 sigma (mV)
   :header-rows: 1

   * - corner
     - Monte Carlo mean
     - Monte Carlo
     - metastable
     - ratio
     - path
     - ratio
   * - typical
     - 1.13
     - 19.1
     - 14.1
     - 0.74
     - 17.6
     - 0.92
   * - slow_cold
     - 0.57
     - 18.2
     - 13.6
     - 0.74
     - 17.4
     - 0.95
   * - fast_hot
     - 1.53
     - 19.6
     - 14.5
     - 0.74
     - 17.4
     - 0.89
   * - sf_cold
     - 0.83
     - 18.3
     - 13.8
     - 0.76
     - 17.2
     - 0.94
   * - fs_hot
     - 1.47
     - 19.6
     - 14.3
     - 0.73
     - 17.8
     - 0.91

The metastable prediction is about 20 percent low in sigma at every corner, and the path
prediction is within 4 percent. Neither model has a systematic term, so the testbench mean adds
to the difference in |mean| + 3 sigma. Note that a 30-sample sigma has a relative standard error
of about 13 percent, and the five corners share their seeds, so they are not five independent
checks of the ratio. The figures are on the schematic. The column is not drawn yet, so the
extracted offset row stays open.

Control without amplifier mismatch
----------------------------------

The same Monte Carlo was run once more with the kit's mismatch switched off (``mm_ok=0``) on the
seven amplifier devices only, in copies of the run decks under ``build/offset30_control`` with
the same seeds. The product's cells are unchanged. The bitcells, precharge, write driver, output
latch and delay chain keep their mismatch, and the run took 21.3 CPU minutes.

.. list-table::
   :header-rows: 1

   * - corner
     - mean (mV)
     - sigma (mV)
     - |mean| + 3 sigma (mV)
     - range (mV)
   * - typical
     - -0.20
     - 0.79
     - 2.6
     - -1.5 to 0.5
   * - slow_cold
     - -0.37
     - 1.20
     - 4.0
     - -2.5 to 1.5
   * - fast_hot
     - -0.30
     - 0.85
     - 2.8
     - -2.5 to 0.5
   * - sf_cold
     - -0.17
     - 0.80
     - 2.6
     - -1.5 to 0.5
   * - fs_hot
     - -0.33
     - 0.91
     - 3.1
     - -2.5 to 0.5

The testbench's systematic part is below 0.4 mV at every corner, which is within the 1 mV step of
the bisection. The mean of 0.6 to 1.5 mV in the full run is therefore the scatter of a 30-sample
mean of the amplifier's own mismatch (its standard error is about 1.1 mV), not an offset of the
bench or of the output latch. The remaining sigma of 0.8 to 1.2 mV comes from the other blocks'
mismatch and the bisection step. Taken out in quadrature, it lowers the full run's sigma by 0.05
to 0.12 mV, so the ratios above hardly change.

Scatter of the 30-sample figure
-------------------------------

A 30-sample sigma scatters by about 13 percent, so the offset is also run with 300 samples at
typical and slow_cold (``make offset-300``, seeds 1 to 300, into ``build/offset_300``). The run
below is on commit 0b51759, with the column drawn with mirrored wiring and SAE from the replica
sense timing, 600 runs on five cores in 24 minutes of wall time.

.. list-table:: 300 samples, extracted column with mirrored wiring
   :header-rows: 1

   * - corner
     - mean (mV)
     - sigma (mV)
     - \|mean\| + 3 sigma (mV)
     - ten 30-sample sets (mV)
   * - typical
     - 1.11
     - 6.14
     - 19.53
     - 15.7 to 23.9
   * - slow_cold
     - 0.96
     - 5.98
     - 18.90
     - 15.8 to 23.6

The worst of the ten disjoint 30-sample sets is 21.1 mV inside the 45 mV limit and 6.1 mV inside
the 30 mV stretch. The mean is within the 3 mV budget for \|mean\|, and the sigma near the 6 mV
budget.

The first drawn column gave -5.75 mV, 6.07 mV and 23.98 mV at typical and -8.54 mV, 5.83 mV and
26.03 mV at slow_cold (commit 98ddc67), with ten-set figures of 18.6 to 27.8 and 21.0 to
29.6 mV. Its mean came from the wiring of the amplifier's two outputs (the failures note on the
offset mean from the amplifier's wiring). On commit bc071cc, with the schematic column before it
was drawn and before the bench supply capacitor was added, the run gave -0.18 mV, 6.76 mV and
20.45 mV at typical and -0.17 mV, 6.69 mV and 20.23 mV at slow_cold.

Runs with one pair's mismatch
-----------------------------

Outside CI, the offset testbench was run at typical with the kit's mismatch switched off
(``mm_ok=0``) on every amplifier device but one pair, 30 seeds each. The bitcells and the output
latch keep their mismatch in these runs.

.. list-table::
   :header-rows: 1

   * - pair with mismatch
     - testbench sigma (mV)
     - metastable sigma (mV)
     - path sigma (mV)
   * - pull-down
     - 5.56
     - 4.41
     - 5.85
   * - pull-up
     - 1.18
     - 1.65
     - 0.08
   * - isolating
     - 1.26
     - 0.00
     - 0.20

The pull-down pair carries the offset, as both predictions say. The 1.2 to 1.3 mV seen with only
the pull-up or only the isolating pair includes the share of the output latch and the bitcells,
whose mismatch stays on in these runs. With the control's 0.79 mV at typical taken out in quadrature, the pull-up pair's own share is
about 0.9 mV and the isolating pair's about 1.0 mV. The path prediction gives both pairs far
less, and the metastable prediction gives the pull-up pair more and the isolating pair nothing.
