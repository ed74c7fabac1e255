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
     - over the regulated window, from the comparator's first stop to the end, and at least the last 100 us
   * - ``p_in_nw``, ``eff_pct``
     - input power over the window, counting the charge that the plate drives deliver at VIN as a driver would
       draw it, and the load power over it
   * - ``vopen_v``
     - VOUT over the last 0.5 ms of a second 6 ms run whose drives never stop

The open-loop figure was compared with the slow-switching output resistance N / (2 k f C). A stand-in core of
ideal switches and capacitors (``tests/cases/ideal_core.spice``, 3 branches of 1 nF per capacitor) gives
R = 3 / (2 x 3 x 25 kHz x 1 nF) = 20 kohm and so 1.2 V - 5 uA x 20 kohm = 1.100 V from the formula. The bench gave
1.106 V (``tests/test_core_bench.py``, which holds it to 20 mV).

Study
-----

Each trial writes a netlist from the generators and runs the bench at all five corners in parallel, each run in its
own folder on one thread through ``nukta_pump.sim``. The sampler is Optuna's TPE with a fixed seed and a fixed
trial count. Trials run one after another unless ``--parallel`` asks for more at once. The objective is the
longest start-up time over the corners. A trial is feasible only if it does not stall at any corner, meets at every
corner each binding row of the pump on a figure that the bench prints (start-up, VOUT minimum and maximum and
ripple, read from ``signoff/pump.limits.toml``) and the open-loop row of ``signoff/pump.toml`` (at least 0.5 V
at 5 uA), and keeps its MIM area within 10 mm2. An infeasible trial scores 100 plus the sum of its normalised
misses, and a trial whose runs fail scores 1000, so that none is dropped. The study of record below was scored
before the start-up row joined the score. Its trial 96 starts within 1.2 ms at every corner, so its score is the
same either way.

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

Study results
-------------

The study of record is ``python -m nukta_pump.sizing.study --trials 100 --seed 7 --jobs 5 --parallel 4 --out
build/sizing/study100 --write sizes/pump.toml`` of 2026-12-22, 100 trials with four at a time. Because trials ran in
parallel, the sampler saw them in the order they finished, so a rerun with the same seed may differ. Its summary is
committed as ``doc/runs/study100_trials.csv`` and ``doc/runs/study100_best.json``, both written by that command.

No trial was feasible. Of the 98 trials that ran, 74 started at tt and at all three cold corners, each within
3.62 ms. None of those 74 reached 0.5 V open loop at ff_hot (0.436 V at best, trial 89), and 65 of them stalled
there. The trials that did reach 0.5 V at ff_hot, up to 0.623 V, stalled at a cold corner. Two trials (81 and 86) failed at
ff_hot because the comparator first stopped within the last instant of the run, which left the bench no window to
average over. They were scored as failures, not dropped. The bench now takes the last 100 us as the window when the
first stop comes later than that. The study wrote the trial that misses least, trial 96, to
``sizes/pump.toml``, and its first line says so. This is the first recorded attempt at the ff_hot rows.

.. list-table:: Chosen point, trial 96
   :header-rows: 1

   * - size
     - value
   * - branches
     - 4
   * - nfet switch
     - 349 fingers of 50 um (17,450 um), L = 0.5 um
   * - pfet switch
     - 77 fingers of 50 um (3,850 um), L = 0.35 um
   * - flying capacitor
     - 29 units (580 pF) on each node, 27.8 nF in all
   * - start-up diode
     - 15 fingers of 50 um, L = 0.5 um
   * - output capacitor
     - 183 MIM units (3.66 nF) over 997 pfet fingers of 50 x 2 um
   * - MIM area
     - 8.79 mm2

.. list-table:: Trial 96 at the five corners
   :header-rows: 1

   * - corner
     - start-up (ms)
     - VOUT min to max (V)
     - ripple (mV)
     - open-loop VOUT (V)
     - efficiency (%)
     - ceiling VOUT / (4 VIN) (%)
   * - tt
     - 0.16
     - 0.488 to 0.525
     - 36.2
     - 0.917
     - 17.9
     - 42.2
   * - fs_cold
     - 0.92
     - 0.460 to 0.513
     - 53.2
     - 0.933
     - 8.1
     - 40.5
   * - ss_cold
     - 0.46
     - 0.490 to 0.515
     - 25.8
     - 0.971
     - 28.3
     - 41.9
   * - sf_cold
     - 1.20
     - 0.490 to 0.521
     - 31.7
     - 0.782
     - 33.1
     - 42.1
   * - ff_hot
     - 0.66
     - 0.401 to 0.481
     - 80.2 (over 80)
     - 0.426 (under 0.5)
     - 6.1
     - 36.8

At ff_hot the point regulates inside 0.4 to 0.6 V, but with 80.2 mV of ripple against the 80 mV row, and its
open-loop VOUT of 0.426 V leaves none of the margin that the study asks for. The efficiency ceiling takes the middle
of the regulated window. The input power includes the plate drives' charge at VIN, so the efficiency falls where
the pfets leak, at ff_hot, and where the comparator cycles fastest, at fs_cold. No point reaches the 43 % stretch
row, whose ceiling at 0.5 V is 41.7 %.

The rerun ``python -m nukta_pump.sizing.sweep --base sizes/pump.toml --size pfet_fingers --values 77 --corners tt
fs_cold ss_cold sf_cold ff_hot --out build/sizing/rerun96`` of 2026-12-23, after the benches moved to the single
simulation route of ``nukta_pump.sim``, gave every figure of trial 96 in ``doc/runs/study100_trials.csv`` to all
the printed digits at all five corners.

Neighbourhood, halved capacitor and plate gap
---------------------------------------------

The chosen point was rerun by ``python -m nukta_pump.sizing.study --out build/sizing/followup --neighbourhood
sizes/pump.toml --fault-half-third sizes/pump.toml`` and, for the gap, by ``python -m nukta_pump.sizing.study --out
build/sizing/followup_gap --gap-us 1``, both on 2026-12-22. Their summaries are committed as
``doc/runs/followup_neighbourhood.csv``, ``doc/runs/followup_fault.csv`` and ``doc/runs/followup_gap.csv``.

.. list-table:: Neighbourhood: start-up (ms), open-loop VOUT (V) and ripple (mV)
   :header-rows: 1

   * - point
     - tt
     - fs_cold
     - ss_cold
     - sf_cold
     - ff_hot
   * - chosen
     - 0.16, 0.917, 36.2
     - 0.92, 0.933, 53.2
     - 0.46, 0.971, 25.8
     - 1.20, 0.782, 31.7
     - 0.66, 0.426, 80.2
   * - pfet + 30 %
     - 0.16, 0.902, 31.2
     - 0.84, 0.939, 73.4
     - 0.46, 0.973, 25.1
     - 0.88, 0.860, 34.6
     - stalls at 0.38 V, 0.387
   * - pfet - 30 %
     - 0.14, 0.933, 25.8
     - 0.98, 0.929, 32.9
     - 0.48, 0.963, 28.4
     - 2.26, 0.594, 26.2
     - 0.40, 0.465, 81.4
   * - C_OUT + 20 %
     - 0.18, 0.916, 25.2
     - 1.24, 0.909, 29.2
     - 0.52, 0.970, 27.3
     - 1.32, 0.774, 26.3
     - 0.72, 0.425, 72.9
   * - C_OUT - 20 %
     - 0.14, 0.919, 31.9
     - 0.62, 0.946, 40.1
     - 0.40, 0.971, 28.9
     - 1.08, 0.787, 34.9
     - 0.60, 0.428, 89.1

Every neighbour starts at tt and the three cold corners within 2.3 ms. Wider pfets stall ff_hot, as the sweep
above predicts, and narrower ones lift it to 0.465 V open loop while sf_cold falls to 0.594 V. More output
capacitance brings the ff_hot ripple under 80 mV (72.9 mV) but leaves its open-loop VOUT at 0.425 V.

The faulted copy halves the flying capacitors of the third-stage cell that every branch shares, from 29 to 14
units (design review finding 7). It misses rows that the chosen point meets: start-up at sf_cold takes 5.28 ms,
over the 5 ms row, and the ripple at fs_cold reaches 93.6 mV, over 80 mV. At ff_hot it stalls at 0.33 V. The
fault is therefore caught by the start-up and ripple rows at the chosen sizes.

With both plates low for 1 us around every edge (design review finding 5), the chosen point's open-loop VOUT at
fs_cold falls from 0.933 to 0.501 V, its ripple rises from 53.2 to 113.3 mV and its start-up from 0.92 to 2.14 ms.
At ff_hot it stalls at 0.25 V. The plates must therefore switch with no intended gap, and the driver's
break-before-make must stay inside each output inverter.

pfet width against the two binding corners
------------------------------------------

The pfet switches set the conflict between sf_cold and ff_hot (design review finding 4). The sweep below holds the
largest nfet and flying capacitor of the search space (400 fingers of 50 um at L = 0.5 um, 30 units on each node,
3 branches, ``nukta_pump/sizing/points/pfet_sweep.toml``) and moves the pfet width at L = 0.35 um. It is the run
``python -m nukta_pump.sizing.sweep --base nukta_pump/sizing/points/pfet_sweep.toml --size pfet_fingers --values 80
100 120 140 160 --corners sf_cold ff_hot`` of 2026-12-22.

.. list-table::
   :header-rows: 1

   * - pfet width (um)
     - sf_cold open-loop VOUT (V)
     - sf_cold start-up (ms)
     - ff_hot open-loop VOUT (V)
     - ff_hot start-up (ms)
   * - 4,000
     - 0.363
     - stalls at 0.36 V
     - 0.404
     - stalls at 0.40 V
   * - 5,000
     - 0.523
     - 3.10
     - 0.364
     - stalls at 0.36 V
   * - 6,000
     - 0.630
     - 2.12
     - 0.324
     - stalls at 0.32 V
   * - 7,000
     - 0.703
     - 1.66
     - 0.269
     - stalls at 0.27 V
   * - 8,000
     - 0.753
     - 1.42
     - 0.193
     - stalls at 0.19 V

sf_cold needs about 5,000 um of pfet to carry 5 uA at the stage swing of 0.3 V, while every micron of it leaks at
ff_hot with its gate at its source, and the leakage drags ff_hot below 0.4 V. Both corners reach 0.38 V at best,
near 4,500 um. The cross-coupled pfet sees a gate swing of VIN only, which fixes both its on-current at sf_cold and
its off-current at ff_hot. The remedy that the architecture names is a larger pfet gate swing from the boosted
driver, below the flying node when on and above the stage output when off.
