Sizing of the DT-CCCP core
==========================

The core is ``k`` parallel branches of three DT-CCCP stages between VIN and VOUT, with an output capacitor of MIM
over an inverted pfet. Its schematic is written by ``nukta_pump/blocks/stage.py``, ``core.py`` and ``output.py``
from ``sizes/pump.toml``, the one file that the schematics and the layouts read. The sizing study in
``nukta_pump/sizing/study.py`` searches the sizes with Optuna and batch ngspice. The first attempt, with the pfet
gates cross-coupled to the flying nodes, found no size that serves sf_cold and ff_hot together, and the second
attempt, with gate-boosted pfets, found 45 sizes that meet every row of the pump's schematic at all five corners.

Stage and core
--------------

A stage holds the nfet ``bd_pair`` in deep n-well between the stage input IN and the flying nodes A and B, the pfet
pair between A and B and the stage output OUT, one flying MIM array on each flying node, and one boost MIM array on
each of the gate-boost nodes GA and GB. The gate and bulk of each nfet follow the opposite flying node. Each pfet
keeps its bulk on the opposite flying node, in its own n-well, and has its gate on its own boost node, GA for the
pfet of A. The boost capacitor of GA is driven by the gate clock CKG, which swings 2 VIN and is high while A is low,
and a clamp nfet with its bulk on IN holds the low level of GA at IN. The clamp of GA is gated either by GB
(``cross``) or by A itself (``node``). The deep n-well of the nfets and the clamps is tied to OUT, the stage's
highest node. The capacitors' top plates face the drives CK, CKB, CKG and CKBG. All branches instantiate the same
three stage cells. Each branch has a start-up diode from its second stage's output to VOUT, an nfet with drain,
gate and bulk on the second stage's output (design review finding 3).

GA sits at IN while A is high, so the pfet of A sees -VIN and conducts, and at IN plus the divided gate clock
while A is low, so the pfet's gate lies above OUT and its leakage at ff_hot falls by orders of magnitude. The
gate clocks have their own break-before-make against the plates (design review finding 14): each rises before its
plate falls and falls only after its plate has risen, so both boost nodes are high around every plate edge.

The output capacitor is a MIM array with its top plate on VOUT over a pfet_01v8_lvt of L = 2 um in inversion,
its gate on VSS and its source, drain and well on VOUT. The pfet's gate area is held within 0.8 of the MIM area
above it. The study counts the pfet at 2.0 fF/um2, its value at sf and ss, -20 C, and the MIM at 2 fF/um2
(design review finding 17).

Start-up bench
--------------

``benches/core_startup.sp`` drives the core with complementary plate drives of 25 kHz and VIN swing, with no gap
between the phases, and with two gate clocks of 2 VIN swing. Plates and gate clocks are linear edges whose lengths
come from each corner's conditions. The gate clocks lead the plate fall and lag the plate rise by a window of
0.5 us, at their earliest (the whole window as lead) or at their latest (the whole window as lag). A bench
comparator of 40 mV hysteresis (0.48 and 0.52 V), the most that the monitor may have in any mismatch sample
(design review case 13), asks for a stop 5 us after VOUT crosses 0.52 V, the monitor's delay, and for a release
5 us after it crosses 0.48 V plus the clock path's restart and the driver's latency at that corner (finding 16).
A stop takes effect once the phase reaches the held state, CK low and CKB high with CKG high and CKBG low, and a
release starts a new period at once. The input ramps to 0.3 V at 20 us. The load is 5 uA that softens below
50 mV, with 10 pF. The bench uses Gear integration, because trapezoidal ringing on the ideal drives would count as
drawn charge.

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
     - input power over the window and the load power over it. The input counts the charge that the plate
       drives deliver at VIN, and twice the net charge that each gate clock takes from its 2 VIN rail from the
       start of its rise to the start of its fall, since a rail made from VIN pays for it twice
   * - ``p_gate_nw``, ``eff_plates_pct``
     - the gate clocks' share of the input power, and the efficiency without it
   * - ``vopen_v``
     - VOUT over the last 0.5 ms of a second 6 ms run whose drives never stop
   * - ``droop_mv``
     - the largest fall of a boost node below its clean high level while both gate clocks are high, over GA and
       GB of the first and last stage of one branch in the open-loop run

The conditions at each corner are measured on the driver schematic at the plate load of ``sizes/pump.toml`` and on the
clock path schematic, by ``python -m nukta_pump.sizing.conditions``, which writes
``nukta_pump/sizing/conditions.toml``. The clock path's restart is taken by ``benches/clockgen_gate.sp`` with one
minimal gate-tied-bulk inverter and 5 fF on each phase, far lighter than the driver's input, with which the clock path
does not divide at fs_cold or sf_cold and does not swing three of its phases fully at ss_cold (Boosted driver, section
Rows). A linear edge spends 0.8 of its length between 10 and 90 %. The gate clocks take the slower plate edge. The
committed file was written on 2026-12-23 at the chosen point's plate load of 6.72 nF, by the driver that makes the
gate clocks (``doc/driver.rst``), whose gate clocks the bench still makes ideal. It was written again on the same day
after the driver's last boost stage got wider restores and its benches began to find each edge instead of reading
fixed times. The reruns of the next sections ran on the file before that change, whose figures differ from these by at
most 0.26 us of plate rise (ss_cold) and 0.36 us of latency (sf_cold).

.. list-table:: Conditions at the chosen point's plate load
   :header-rows: 1

   * - corner
     - plate rise, 10 to 90 % (us)
     - plate fall, 10 to 90 % (us)
     - driver latency (us)
     - clock path restart with the light load (us)
   * - tt
     - 0.086
     - 0.221
     - 0.42
     - 0.37
   * - fs_cold
     - 0.074
     - 0.477
     - 1.53
     - 1.95
   * - ss_cold
     - 0.441
     - 0.546
     - 3.06
     - 4.69
   * - sf_cold
     - 0.694
     - 0.428
     - 7.32
     - 8.98
   * - ff_hot
     - 0.053
     - 0.186
     - 0.28
     - 0.07

Three figures of the bench were compared with a hand calculation or a second simulation at tt.

* The open-loop output of a stand-in core of ideal switches (``tests/cases/ideal_core.spice``, 3 branches of
  1 nF per capacitor) against the slow-switching output resistance N / (2 k f C): R = 3 / (2 x 3 x 25 kHz x 1 nF)
  = 20 kohm and so 1.2 V - 5 uA x 20 kohm = 1.100 V. The bench gives 1.11 V, and ``tests/test_core_bench.py``
  holds it to 20 mV.
* The gate clock power of the same stand-in with 100 pF on each gate clock and no regulation: each clock takes
  100 pF x 0.6 V a period from its rail, which costs 2 x 2 x 60 pC x 0.3 V x 25 kHz = 1.80 uW at VIN.
  ``tests/test_core_bench.py`` holds the bench's ``p_gate_nw`` to 3 % of it.
* The boost node of one stage at tt, in ``benches/boost_node.sp`` with ideal clocks and IN and OUT held at 0.3 and
  0.6 V, against the capacitive divider of the boost capacitor and the pfet gate (``tests/test_boost_node.py``, run
  on 2026-12-23 at the chosen point). The pfet gate is measured in the same test, since the pfet is in depletion
  between IN and IN + 2 VIN and shows only about a third of its oxide capacitance. With Cb = 25.2 pF of MIM and
  Cg = 7.36 pF, the gate clock's step moves GA by 2 VIN Cb / (Cb + Cg) = 0.464 V, and the bench gives 0.465 V. The
  rising edges of the gate clocks cost 8 Cs VIN^2 f = 102 nW at VIN, with Cs the series capacitance of Cb and Cg,
  and the bench gives 96.7 nW. The settled high level lies about 40 mV above the step, because the rise of plate B
  lifts GA through the pfet's bulk while GA floats. The low level does not reach IN: the chosen 0.42 um clamp,
  gated by its own flying node, leaves GA 47 mV and GB 23 mV under IN, which only adds to the on pfet's drive. At
  the gate-boosted feasibility point, with 2 um clamps gated by the other boost node
  (``tests/cases/feasibility_point.toml``), the low level is IN within 5 mV, as the hand figure assumes.

Study
-----

Each trial writes a netlist from the generators and runs the bench at all five corners, each with the gate clocks
at their earliest and at their latest, ten runs in all, each in its own folder on one thread through
``nukta_pump.sim``. The sampler is Optuna's TPE with a fixed seed and a fixed trial count. The objective is the
longest start-up time over the ten runs. A trial is feasible only if no run stalls, every run meets each binding row
of the pump on a figure that the bench prints (start-up, VOUT minimum and maximum and ripple, read from
``signoff/pump.limits.toml``) and the open-loop row of ``signoff/pump.toml`` (at least 0.5 V at 5 uA), and the
MIM area stays within 10 mm2. An infeasible trial scores 100 plus the sum of its normalised misses, and a trial
whose runs fail scores 1000, so that none is dropped.

.. list-table:: Search space
   :header-rows: 1

   * - size
     - range
   * - branches
     - 2 to 4
   * - nfet switch
     - 40 to 400 fingers of 50 um (2,000 to 20,000 um), L of 0.5, 0.6 or 0.8 um
   * - pfet switch
     - 20 to 200 fingers of 50 um (1,000 to 10,000 um), L of 0.35, 0.4 or 0.5 um
   * - flying capacitor
     - 10 to 30 units of 100 x 100 um (200 to 600 pF) on each node
   * - boost capacitor
     - 2 to 16 units of 50 x 50 um (10 to 80 pF) on each boost node
   * - clamp
     - one nfet of 0.42, 1, 2, 5 or 10 um at L = 0.5 um, gated ``cross`` or ``node``
   * - start-up diode
     - 1 to 20 fingers of 50 um, L = 0.5 um
   * - output capacitor
     - 4 to 16 nF at the cold corners, with 0 to 0.8 of the MIM area in pfet gate

``make study-ci`` runs three trials of seed 1 in CI to keep the machinery working. The study itself runs outside
CI.

Second attempt: gate-boosted pfets
----------------------------------

The study of record is ``python -m nukta_pump.sizing.study --trials 100 --seed 10 --jobs 4 --parallel 2 --out
build/sizing/second100 --write sizes/pump.toml`` of 2026-12-23, 100 trials with two at a time. Because trials ran
in parallel, the sampler saw them in the order they finished, so a rerun with the same seed may differ. It ran with
the conditions measured at the gate-boosted feasibility point's plate load of 5.4 nF, on the driver before its gate
clocks. Those edges, latencies and restarts lie within 0.15 us of the committed ones at tt, fs_cold and ff_hot,
within 0.9 us at ss_cold and within 2.5 us at sf_cold, where the driver's latency has grown from 5.21 to 7.68 us. Its summary is committed as ``doc/runs/second100_trials.csv`` and ``doc/runs/second100_best.json``, both
written by that command. Their efficiency and gate clock power columns count every charge that flows out of a gate
clock, an earlier form of the count that overstated the gate clocks' share (by 1.67 times in the boost node bench);
the figures of efficiency below are from the reruns, which use the count described above.

45 of the 100 trials are feasible and none failed to run. All 45 have four branches and clamps gated by their own
flying node, and they start within 1.26 to 3.52 ms at every corner. Of the 55 infeasible trials, 32 exceed the
10 mm2 of MIM, 24 miss the open-loop margin, 24 miss the start-up row, 23 stall somewhere and 9 miss the ripple row.
The sampler gave ``cross`` clamps only 12 trials, and each of them stalled at some corner. The study wrote the
fastest feasible trial, trial 97, to ``sizes/pump.toml``. Its slowest start-up is 1.26 ms, at fs_cold.

.. list-table:: Chosen point, trial 97
   :header-rows: 1

   * - size
     - value
   * - branches
     - 4
   * - nfet switch
     - 346 fingers of 50 um (17,300 um), L = 0.5 um
   * - pfet switch
     - 127 fingers of 50 um (6,350 um), L = 0.4 um
   * - flying capacitor
     - 28 units (560 pF) on each node, 26.9 nF in all, 6.72 nF on each plate phase
   * - boost capacitor
     - 5 units of 50 um (25 pF) on each boost node
   * - clamp
     - 0.42 um, L = 0.5 um, gated by the pfet's own flying node
   * - start-up diode
     - 19 fingers of 50 um, L = 0.5 um
   * - output capacitor
     - 260 MIM units (5.2 nF) over 17,239 pfet fingers of 50 x 2 um, 8.65 nF at the cold corners
   * - MIM area
     - 9.62 mm2

.. list-table:: Trial 97 at the five corners, gate clocks earliest / latest
   :header-rows: 1

   * - corner
     - start-up (ms)
     - VOUT min to max (V)
     - ripple (mV)
     - open-loop VOUT (V)
     - droop (mV)
   * - tt
     - 0.26 / 0.26
     - 0.477 to 0.552
     - 62.5 / 74.8
     - 0.990 / 0.992
     - 54 / 79
   * - fs_cold
     - 1.26 / 1.20
     - 0.476 to 0.528
     - 49.6 / 51.5
     - 0.898 / 0.935
     - 91 / 94
   * - ss_cold
     - 0.88 / 0.88
     - 0.472 to 0.533
     - 54.8 / 61.1
     - 0.978 / 0.978
     - 84 / 77
   * - sf_cold
     - 0.48 / 0.50
     - 0.467 to 0.547
     - 79.3 / 77.5
     - 0.854 / 0.864
     - 84 / 84
   * - ff_hot
     - 0.20 / 0.18
     - 0.477 to 0.550
     - 58.6 / 72.9
     - 0.938 / 0.935
     - 53 / 55

Every row of the pump that the bench measures is met at every corner at both gate clock timings, with the
open-loop margin of 0.5 V and the ripple at ff_hot, the two rows that the first attempt missed, among them. The
open-loop output now lies between 0.854 and 0.992 V. The ripple at sf_cold, 79.3 mV against the 80 mV row, leaves
the least margin: the study's objective is start-up alone, and the fastest feasible point spends its output
capacitance down to the row. The droop of the boost nodes while both gate clocks are high stays within 94 mV.

Reruns of the chosen point
--------------------------

The chosen point was rerun at all five corners and both gate clock timings by ``python -m nukta_pump.sizing.study
--reruns sizes/pump.toml --jobs 6 --out build/sizing/second100_reruns_gate`` of 2026-12-23, with the committed
conditions. Its summary is committed as ``doc/runs/second100_reruns.csv``, written by that command. The nominal
rerun gives the study's open-loop VOUT within 4 mV at every corner and its ripple within 2 mV at every corner but
ss_cold, where the conditions moved most and the ripple with the earliest gate clocks reads 60.3 mV instead of
54.8 mV.

.. list-table:: Reruns: rows missed, with the worst figure
   :header-rows: 1

   * - rerun
     - rows missed
     - note
   * - nominal
     - none
     - ripple 79.2 mV at sf_cold
   * - pfet width + 30 %
     - ripple at sf_cold, 82.9 mV
     - open loop down to 0.882 V
   * - pfet width - 30 %
     - none
     - open loop at sf_cold falls to 0.721 V
   * - C_OUT + 20 %
     - none of the pump's rows
     - 10.14 mm2 of MIM, over the study's 10 mm2; start-up 1.52 ms at fs_cold
   * - C_OUT - 30 %
     - ripple at tt, 82.4 mV, and at sf_cold, 98.5 mV
     - VOUT stays within 0.460 to 0.559 V
   * - boost capacitors halved
     - none
     - droop up to 151 mV; open loop 0.754 V at sf_cold
   * - gate clocks of 1.5 VIN
     - none
     - open loop 0.747 V at fs_cold, efficiency down to 20.0 %
   * - gate clocks 0.5 us behind the plates
     - none
     - open loop 0.636 V at ff_hot with the latest timing, efficiency down to 22.4 %
   * - gate clocks starting 1 ms after the plates
     - ripple at sf_cold, 85.6 mV
     - start-up 2.44 ms at fs_cold
   * - third stage's flying capacitors halved (14 units)
     - ripple at fs_cold, 103.1 mV, with the earliest gate clocks
     - open loop 0.501 V at fs_cold, VOUT down to 0.401 V
   * - both plates low for 1 us at each edge
     - ripple at tt, 86.2 mV, and at sf_cold, 86.7 mV
     - efficiency down to 22.6 %

The chosen point sits at the edge of the ripple row at sf_cold, so more pfet width, less output capacitance, late
gate clocks and a plate gap each push it over. Less pfet width, halved boost capacitors, weaker gate clocks and
gate clocks that lag by 0.5 us keep every row but cost open-loop margin. The faulted copy with the third stage's
flying capacitors halved (design review finding 7) misses the ripple row at fs_cold, so the fault is caught at the
chosen sizes. With a gap between the plates (finding 5) the pfets conduct back, and the ripple row fails at tt and
sf_cold.

Efficiency
----------

The 43 % stretch row is out of reach by analysis (design review finding 15). VOUT stays at or below the 0.55 V
rising trip, so a 5 uA load takes at most 2.75 uW. An ideal three-stage pump draws (N + 1) = 4 times the load
current from VIN, 6.0 uW at 0.3 V. With the gate clocks' 0.38 uW at least this leaves 43.1 %, and with 0.5 uW of
controller power 40.0 %, before any switch, gate clock or driver loss. The rising trip is not raised to chase the
row, because VOUT's maximum is the trip plus one packet and must stay below 0.6 V.

.. list-table:: Efficiency of the chosen point in the nominal rerun, gate clocks earliest / latest
   :header-rows: 1

   * - corner
     - efficiency (%)
     - without the gate clocks (%)
     - gate clock power (nW)
     - ceiling VOUT / (4 VIN) (%)
   * - tt
     - 38.9 / 39.4
     - 40.3 / 41.1
     - 237 / 271
     - 42.4
   * - fs_cold
     - 32.0 / 31.4
     - 34.1 / 34.4
     - 488 / 696
     - 41.9
   * - ss_cold
     - 32.7 / 32.7
     - 35.6 / 35.6
     - 634 / 633
     - 41.6
   * - sf_cold
     - 33.9 / 32.9
     - 36.6 / 35.5
     - 551 / 555
     - 42.1
   * - ff_hot
     - 31.3 / 31.2
     - 32.3 / 32.4
     - 263 / 310
     - 42.2

The ceiling takes the mean VOUT over the regulated window, 0.500 to 0.510 V. The best figure is 39.4 % at tt. The
input power includes the plate drives' charge at VIN and the gate clocks' rail charge at twice VIN, but neither the
driver's own losses nor the controller's, so the pump's efficiency row will read lower (the rerun with the driver's
schematic below counts the driver). The gate clocks cost 0.24
to 0.70 uW, more at the cold corners, where the clamps and the pfets' bulks pull more charge from the boost nodes
around each edge.

Rerun with the driver's schematic
---------------------------------

``benches/core_driven.sp`` places the driver's schematic between the core and ideal clock path phases, with the
driver and the core fed from the same VIN. The driver netlist is written by ``driver.netlist`` from the sizes at
every rerun, so the figures below belong to the driver schematic of their commit, and a changed driver needs the
command run again. The bench drives the four phases from 0 to VIN with 20 ns edges and the 0.3 us break-before-make
gap of the driver benches, because the conditions hold no gap figure. CKN falls and CKP follows a gap later, CKP
rises half a period on and CKN a gap after it, and CKBP and CKBN are the complements of CKN and CKP. A stop takes
effect once the phases reach the held state, CKP and CKN high, in which the driver holds PLATE low, PLATEB high,
CKG high and CKBG low. A release comes 5 us after VOUT crosses 0.48 V plus the clock path's restart at that corner.
The driver's latency is simulated, so it is not added to the restart as in the start-up bench. The comparator,
load, input ramp, regulated window and open-loop run are those of the start-up bench, and the deck prints the same
figures, which the same rows judge.

The input power ``p_in_nw`` is what VIN delivers to the core and the driver together. It holds the driver's own
losses, its leakage while held and the true cost of its gate clock rails, where the start-up bench counts the plate
charge at VIN and twice each gate clock's rail charge. ``p_gate_nw`` keeps the start-up bench's count, twice the
charge that the driver's gate clocks push into the core, at VIN, for comparison, and ``eff_plates_pct`` leaves it
out. The deck prints six more figures.

.. list-table:: Further figures of the driven bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``p_core_nw``, ``p_driver_nw``
     - power into the core's VIN pin and into the driver's, over the regulated window
   * - ``p_plates_nw``
     - charge that the plates push into the core, at VIN, over the regulated window
   * - ``run_pct``
     - share of the regulated window in which the phases run
   * - ``gate_high_v``
     - level of the lower gate clock in the open-loop run, CKG's read where the last whole period ends and CKBG's
       half a period earlier, where each is high at any driver latency under half a period
   * - ``gate_overlap_us``
     - time per plate edge with both gate clocks above 0.95 of that level, over the last 0.5 ms of the open-loop
       run. Where it is zero there is no interval for ``droop_mv``, which then reads 0

The chosen point was rerun by ``python -m nukta_pump.sizing.driven sizes/pump.toml --out build/sizing/driven
--jobs 2`` on 2026-12-23, with the committed conditions and the driver with resized front stages of Boosted driver,
section Front stages against the extracted nets. Its summary is committed as ``doc/runs/driven_reruns.csv``,
written by that command, and every figure of this section but the hand check comes from it. The driver before that
change, which met every row that the deck measures at all five corners, is in the history of that file.

.. list-table:: Chosen point driven by the driver's schematic
   :header-rows: 1

   * - corner
     - start-up (ms)
     - VOUT min to max (V)
     - ripple (mV)
     - open-loop VOUT (V)
     - input power (nW)
     - efficiency (%)
     - pump running (%)
   * - tt
     - 0.28
     - 0.478 to 0.551
     - 73.6
     - 0.982
     - 6,610
     - 38.6
     - 14
   * - fs_cold
     - 1.26
     - 0.477 to 0.523
     - 46.1
     - 0.882
     - 8,249
     - 30.2
     - 49
   * - ss_cold
     - **stalled**
     - **-**
     - **-**
     - **-**
     - 463
     - -
     - -
   * - sf_cold
     - 0.81
     - 0.470 to 0.549
     - 78.5
     - 0.866
     - 7,373
     - 34.4
     - 33
   * - ff_hot
     - 0.26
     - 0.476 to 0.538
     - 62.0
     - 0.869
     - 32,982
     - 7.7
     - 25

At ss_cold the pump does not start. The driver switches its front stages from the first periods after VIN has
risen, but its last stage settles in a state in which the high node of the pfet side sits below VSS and the low
node of the nfet side does not return to VSS, so neither plate swings fully and VOUT stays at 0 V for the whole
6 ms. The same rerun at ss_cold of the former front stages with only the last stage's wider low-node restore
(run on 2026-12-23 from a copy of the tree) started in 1.84 ms, and the resized front stages with the former
restore stalled, so the resized front stages set it. The driver's own benches start from an operating point at
VIN = 0.3 V and do not see it. This is a miss of the start-up row that the pump will be judged on, and it stays
open with the driver (Boosted driver, section Open items).

.. list-table:: Power split and gate clocks in the same runs
   :header-rows: 1

   * - corner
     - core's VIN pin (nW)
     - driver's VIN pin (nW)
     - into the plates (nW)
     - gate clock level (V)
     - both gate clocks high, per plate edge (us)
     - droop (mV)
   * - tt
     - 1,530
     - 5,080
     - 4,645
     - 0.546
     - 0.032
     - 69
   * - fs_cold
     - 1,527
     - 6,721
     - 5,580
     - 0.528
     - 0.178
     - 75
   * - ss_cold
     - 5
     - 457
     - 71
     - 0.376
     - 19.966
     - -288
   * - sf_cold
     - 1,509
     - 5,864
     - 5,267
     - 0.492
     - 0.000
     - 0
   * - ff_hot
     - 1,508
     - 31,473
     - 11,531
     - 0.478
     - 0.341
     - 87

At the other four corners every binding row that the deck measures is met: start-up, VOUT minimum and maximum,
ripple and the open-loop margin of 0.5 V. The 43 % efficiency stretch row is missed at every corner, with 38.6 % at
tt the best. The controller power row is not measured by this deck. At ff_hot the driver draws 31.5 uW of the
33.0 uW input, most of it while held, which is the held-power miss of Boosted driver, section Rows.

At sf_cold the gate clocks reach only 0.391 V (1.30 VIN) in the core, against 1.548 VIN on the driver's own bench,
whose load stands in for the boost nodes without their clamps. They are both above 0.95 of that level for 0.004 us
per edge only. The core still meets every row at sf_cold, where its pfets leak least. At tt, ss_cold and sf_cold
the gate clocks are both high for 0.039, 0.041 and 0.004 us per edge, a few time steps, so the droop figures of
those corners rest on few points and move with the level that defines the interval. On the driver before its last
change, the same command read 0.331 V at sf_cold.

The input power at tt was compared with a hand count from the driver's own benches. An ideal three-stage pump draws
four times its load current, 6.00 uW at 5 uA and 0.3 V, of which 1.50 uW enters the core's VIN pin and 4.50 uW
the plates. The driver adds its running overhead for the share of the window in which it runs and its held power
for the rest. The driver's datasheet runs of 2026-12-23 (Boosted driver, section Rows) give 2.013 uW of overhead
over the plates' C V^2 f at tt and 177 nW while held, so 0.143 x 2.013 + 0.857 x 0.177 = 0.439 uW and 6.44 uW in
all. The deck gives 6.58 uW, 2.2 % more, with 1.528 uW at the core's pin, 4.637 uW into the plates and 0.417 uW for
the driver's own use. A count without the driver would read 1.53 uW. ``tests/test_driven.py`` holds the driver's share on the stand-in core and driver to
3 uW, the fixed current that the stand-in draws.

The phases are ideal, so neither the clock path's own edges and gaps at each corner nor its stop and release
logic are part of this rerun. The variants of the reruns above (pfet and output capacitor moved, halved
capacitors, weaker or late gate clocks, the halved third stage and the plate gap) were not run with the driver, and
neither mismatch nor the 0.25 V stretch row was.

First attempt: cross-coupled pfet gates
---------------------------------------

The first attempt drove the pfet gates from the opposite flying node, so that they swung VIN only. Its bench
had a comparator of 20 mV hysteresis (0.49 and 0.51 V) that stopped and restarted the drives at once, smooth
plate drives and no gate clocks. The commands below are those of the study at that time, whose rerun options have
since become ``--reruns``.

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

Neighbourhood, halved capacitor and plate gap, first attempt
-----------------------------------------------------------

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

pfet width against the two binding corners, first attempt
--------------------------------------------------------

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
