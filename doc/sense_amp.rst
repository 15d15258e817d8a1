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

``model/offset_kcl.py`` follows the reference's Sections III.B and III.C. KCL is written at
``out``, ``outb`` and the footer node, and solved with scipy. Each device uses an all-region
current of the EKV form,

.. math::

   I = W k_p \frac{F\left(\frac{v_p - v_s}{U_T}\right) - F\left(\frac{v_p - v_d}{U_T}\right)}
       {1 + \theta\, 2U_T \ln\left(1 + e^{(v_p - v_s)/2U_T}\right)} \left(1 + \lambda v_{ds}\right),
   \qquad v_p = \frac{v_g - V_{T0} + \sigma v_{ds}}{n},
   \qquad F(x) = \ln^2\left(1 + e^{x/2}\right)

with voltages referred to the bulk (mirrored for PMOS). In weak inversion it reduces to the
reference's subthreshold law, equation (1). ``V_T0``, ``n``, ``k_p``, ``theta``, ``lambda`` and
``sigma`` are fitted for each device type and length at each corner to the kit's PSP models. The
fit data comes from ``model/iv_sweep.sp``, and ``python3 model/offset_kcl.py fit`` writes
``model/device_fit.csv``. The worst root-mean-square error of log current over the sweeps is
0.08.

Mismatch is drawn per device from the kit's own coefficients, read from its mismatch library:
threshold 3.9 mV um (NMOS) and 2.2 mV um (PMOS), current factor 0.5 and 0.33 percent um, and
width and length 4 and 2 nm.

At 1.08 to 1.32 V the static metastable point lies near threshold (0.39 to 0.42 V) with the
footer node within 15 mV of ground. The static solution of the three KCL equations, the
reference's method, gives a sigma of 4.7 mV at typical. It weights the pull-up pair by its
transconductance at that point, yet in this supply range the latch decides earlier, while the
pull-down pair is in strong inversion and the pull-ups are still off. The prediction therefore
integrates the same KCL along the common-mode path from the start of the SAE edge, with the
bitlines as nodes because the isolating pair still conducts during the edge, and linearises the
differential mode about that path. Each parameter is referred to the input by how far the
differential mode has grown when it acts (review finding R13). The SAE edge is a 100 ps ramp,
which matches the delay chain's output, and each bitline carries 25 fF.

Chosen point
------------

The model prints |mean| + 3 sigma over a grid of cross-coupled length and isolating width. At
fast_hot, 400 samples, seed 1:

.. list-table::
   :header-rows: 1

   * - L (um)
     - W_iso 0.5 um
     - W_iso 1.0 um
     - W_iso 2.0 um
     - W_iso 3.0 um
   * - 0.13
     - 35.4
     - 34.3
     - 32.6
     - 31.4
   * - 0.20
     - 28.5
     - 27.7
     - 26.4
     - 25.6
   * - 0.30
     - 23.4
     - 22.8
     - 21.9
     - 21.3
   * - 0.50
     - 18.4
     - 18.1
     - 17.6
     - 17.3
   * - 1.00
     - 13.5
     - 13.4
     - 13.2
     - 13.1

.. figure:: offset_grid.png

   Predicted |mean| + 3 sigma against cross-coupled length at W_iso = 1.0 um, 400 samples,
   drawn by ``model/plot_offset.py``.

The isolating width moves the offset little, so it is set by bitline tracking and cut-off speed
at 1.0 um. A cross-coupled length of 0.5 um gives 1.0 um2 on the pull-down pair and keeps the
prediction near 18 mV, which holds the 30 mV stretch row with margin for the scatter of a
30-sample sigma (review finding R5) without slowing the latch as a 1 um length would.

Budget by device pair, from the model at typical, 2000 samples:

.. list-table::
   :header-rows: 1

   * - pair
     - sigma (mV)
   * - pull-down pd5, pd6
     - 6.03
   * - pull-up pu2, pu3
     - 0.09
   * - isolating iso1, iso4
     - 0.01
   * - all devices
     - 6.03

Prediction against Monte Carlo
------------------------------

The Monte Carlo figures come from ``benches/offset.sp``: the column (16 bitcells, precharge,
write driver, amplifier and output latch) with SAE from the delay chain at trim 2 and 200 fF of
further SAE load, the signed offset found by bisection over seven transients, 30 fixed-seed
samples at each corner. The testbench figures below are those of CI's sign-off run of commit
0d80368 (``.ci/run``, which runs the offset testbench at every corner). The model
figures are ``python3 model/offset_kcl.py point --corner CORNER --samples 2000 --rise-ps 100
--bitline-ff 25``.

.. list-table::
   :header-rows: 1

   * - corner
     - model sigma (mV)
     - testbench sigma (mV)
     - testbench mean (mV)
     - model |mean| + 3 sigma (mV)
     - testbench |mean| + 3 sigma (mV)
     - testbench / model
   * - typical
     - 6.03
     - 5.98
     - 1.13
     - 18.2
     - 19.1
     - 1.05
   * - slow_cold
     - 5.97
     - 5.88
     - 0.57
     - 17.9
     - 18.2
     - 1.02
   * - fast_hot
     - 5.88
     - 6.03
     - 1.53
     - 17.7
     - 19.6
     - 1.11
   * - sf_cold
     - 5.95
     - 5.82
     - 0.83
     - 17.9
     - 18.3
     - 1.02
   * - fs_hot
     - 6.05
     - 6.04
     - 1.47
     - 18.2
     - 19.6
     - 1.08

The model has no systematic term, so the testbench mean of about 1 mV, which comes from the
output latch and the unequal loading of the set and reset detectors, is the main part of the
difference. The figures are on the schematic: the column is not drawn yet, so the extracted
offset row stays open.

Runs with one pair's mismatch
-----------------------------

Outside CI, the offset testbench was run at typical with the kit's mismatch switched off
(``mm_ok=0``) on every amplifier device but one pair, 30 seeds each. The bitcells and the output
latch keep their mismatch in these runs.

.. list-table::
   :header-rows: 1

   * - pair with mismatch
     - testbench sigma (mV)
     - model sigma (mV)
   * - pull-down
     - 5.56
     - 6.03
   * - pull-up
     - 1.18
     - 0.09
   * - isolating
     - 1.26
     - 0.01

The pull-down pair carries the offset, as the model says. The 1.2 to 1.3 mV seen with only the
pull-up or only the isolating pair is not separated from the share of the output latch and the
bitcells, whose mismatch stays on in these runs.
