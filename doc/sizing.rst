Sizing of the DT-CCCP core
==========================

The core is ``k`` parallel branches of three DT-CCCP stages between VIN and VOUT, with an output capacitor of MIM
over an inverted pfet. Its schematic is written by ``nukta_pump/blocks/core.py`` and ``stage.py`` from
``sizes/pump.toml``, the one file that the schematic and the layout read. The sizing study in
``nukta_pump/sizing/study.py`` searches the sizes with Optuna and batch ngspice.

Stage and core
--------------

A stage holds the nfet ``bd_pair`` in deep n-well between the stage input and the flying nodes A and B, the pfet
``bd_pair`` between A and B and the stage output, and one flying MIM array on each node. The gate and bulk of every
switch follow the opposite flying node. The deep n-well of the nfet pair is tied to the stage output. The flying
capacitors' top plates face the plate drives CK and CKB. All branches instantiate the same three stage cells. Each
branch has a start-up diode from its second stage's output to VOUT, an nfet with drain, gate and bulk on the
second stage's output (design review finding 3).

The output capacitor is a MIM array with top plate on VOUT over a pfet_01v8_lvt of L = 2 um in inversion, its gate
on VSS and its source, drain and well on VOUT. The pfet's gate area is held within 0.8 of the MIM area above it.

Start-up bench
--------------

``benches/core_startup.sp`` drives the core with complementary plate drives of 25 kHz and VIN swing, with no gap
between the phases. A bench comparator of 20 mV hysteresis (0.49 and 0.51 V) stops the drives at once with CK low
and CKB high and restarts them at once into the opposite state. The input ramps to 0.3 V at 20 us. The load is
5 uA that softens below 50 mV, with 10 pF. The bench uses Gear integration, because trapezoidal ringing on the
ideal drives would count as drawn charge.

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - meaning
   * - ``stalled``
     - 1 when VOUT is outside 0.4 to 0.6 V at the end of the 6 ms run
   * - ``startup_ms``
     - from VIN at 0.3 V to the last time VOUT was outside 0.4 to 0.6 V
   * - ``vout_min_v``, ``vout_max_v``, ``ripple_mv``
     - over the regulated window, from the comparator's first stop to the end
   * - ``p_in_nw``, ``eff_pct``
     - input power over the window, counting the charge that the plate drives deliver at VIN as a driver would
       draw it, and the load power over it
   * - ``vopen_v``
     - VOUT over the last 0.5 ms of a second 6 ms run whose drives never stop

The open-loop figure was compared with the slow-switching output resistance N / (2 k f C). A stand-in core of
ideal switches and capacitors (``tests/cases/ideal_core.spice``, 3 branches of 1 nF per capacitor) gives
R = 3 / (2 x 3 x 25 kHz x 1 nF) = 20 kohm and so 1.2 V - 5 uA x 20 kohm = 1.100 V by hand. The bench gave
1.106 V (``tests/test_runner.py``, which holds it to 20 mV).

Study
-----

Each trial writes a netlist from the generators and runs the bench at all five corners in parallel, each run in its
own folder on one thread. The sampler is Optuna's TPE with a fixed seed and a fixed trial count, one trial after
another. The objective is the longest start-up time over the corners. A trial is feasible only if at every corner
it does not stall, its open-loop VOUT at 5 uA is at least 0.5 V, VOUT stays within 0.4 to 0.6 V and the ripple
within 80 mV over the regulated window, and the MIM area stays within 10 mm2. An infeasible trial scores 100 plus
the sum of its normalised misses, and a trial whose runs fail scores 1000, so that none is dropped.

.. list-table:: Search space
   :header-rows: 1

   * - size
     - range
   * - branches
     - 2 to 4
   * - nfet switch
     - 40 to 400 fingers of 50 um (2,000 to 20,000 um), L of 0.5, 0.6 or 0.8 um
   * - pfet switch
     - 4 to 200 fingers of 50 um (200 to 10,000 um), L of 0.35, 0.4 or 0.5 um
   * - flying capacitor
     - 5 to 30 units of 100 x 100 um (100 to 600 pF) on each node
   * - start-up diode
     - 1 to 20 fingers of 50 um, L = 0.5 um
   * - output capacitor
     - 25 to 200 MIM units, with 0 to 0.8 of their area in pfet gate

``make study-ci`` runs three trials of seed 1 in CI to keep the machinery working. The study itself runs outside
CI.
