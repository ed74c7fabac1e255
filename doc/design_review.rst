Design review
=============

The findings come from two readings of the plan, the first before any design work and the second with a later
set of cases. Each row gives the failing case, its severity, the fix that the design carries and the test or run that
covers it. A row whose block is not built yet names the block and the run that will cover it, and its case stands
in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 8 26 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The output capacitor was sized without the charge packet.
     - One clock edge moves (1.2 V - VOUT) times the flying capacitance of a phase onto C_OUT. With 6 to 11 nF
       flying and 2.5 nF out, the ripple came to 83 to 177 mV, and a restart that waits for the next CLK_EXT edge
       adds 25 us of droop.
     - high
     - C_OUT is sized from the largest packet at ff_hot with high capacitance plus the restart droop, and the
       gate restarts the phases as soon as PUMP_OFF falls. Ripple at every corner is a constraint of the sizing
       study.
     - The sizing studies (``doc/sizing.rst``) hold ripple within 80 mV at every corner as a condition. In the
       first attempt the chosen point, 3.66 nF of MIM over 997 pfet fingers, missed at ff_hot by 0.2 mV. In the
       second attempt (``second100`` of 2026-12-23) the chosen point, 8.65 nF at the cold corners, meets it at
       every corner and both gate clock timings, with 79.3 mV at sf_cold at worst. The pump's ripple row of
       ``signoff/pump.toml`` waits for the pump.
   * - 2
     - Static logic at 0.3 V fails at fs_cold and is too slow at ss_cold.
     - The pfet's off-current at fs_cold is 73 times the nfet's on-current, while two static stages take 16 us at
       ss_cold against a 10 us half period of CLK_EXT.
     - high
     - The clock path and the driver's first stages use gate-tied-bulk devices, each in its own well, with pfet
       L = 0.5 um. The gate input that receives PUMP_OFF stays a plain gate.
     - The clock path schematic (``nukta_pump/blocks/clockgen.py``), whose rows in ``signoff/pump.toml`` are held
       to the schematic until its layout exists. In ``signoff run signoff/pump.toml`` of 2026-12-23 its swing row
       held at every corner (91.5 % of VINC at sf_cold at worst) and its power was 165 nW at ff_hot, with one
       minimal gate-tied-bulk inverter and 5 fF on each phase. With the driver's input as its load the clock path
       does not divide at fs_cold or sf_cold, and at ss_cold CKP, CKBP and CKBN do not swing fully (Boosted
       driver, section Rows). The driver's first stages are gate-tied-bulk cells too (``driver_dtmos``).
   * - 3
     - The last stage can lock at fs_cold.
     - One branch with 1,500 um pfets stalled at 0.15 V for 6 ms, because the output pfets pin each high node to
       VOUT and starve the opposite nfet.
     - high
     - A gate-tied diode from the second stage's output to VOUT starts the last stage. The sizing study counts a
       stall as a failure and reruns the chosen point at plus and minus 30 % pfet width and 20 % C_OUT.
     - Both sizing studies count a stall as a miss at every corner. The second attempt's chosen point was rerun at
       plus and minus 30 % pfet width, plus 20 % and minus 30 % C_OUT (``doc/sizing.rst``), and no rerun
       stalled; the pfet + 30 % and C_OUT - 30 % reruns miss the ripple row.
   * - 4
     - pfet width trades the cold corners against ff_hot.
     - At 5 uA open loop, 2,000 um of pfet per branch gave 0.43 V at ff_hot and 0.06 V at sf_cold. The weakest pfet
       is at sf, -20 C.
     - high
     - sf_cold is in the corner set, every sizing trial runs all five corners, and a trial needs at least 0.5 V
       open loop at 5 uA at every corner.
     - The first attempt's study and pfet width sweep (``doc/sizing.rst``): no width serves both corners with
       the pfet gate swinging VIN, since 5,000 um starts sf_cold (0.523 V open loop) and leaves ff_hot at
       0.364 V. The second attempt moved each pfet gate onto a boost node swinging about 2 VIN. Its study of
       record (``second100`` of 2026-12-23) found 45 feasible trials, and its chosen point gives 0.854 to 0.992 V
       open loop over all five corners.
   * - 5
     - A gap between the two plate phases reverses the pump.
     - At fs_cold, 1 us with both phases low let the stage pfets discharge the flying capacitors, and the open-loop
       output fell from 0.72 V to 0.04 V.
     - high
     - The plates switch complementary with no intended gap. Break-before-make is kept inside each driver's output
       inverter, where a floating plate does no harm.
     - The chosen core with a 1 us gap (``doc/sizing.rst``): open-loop VOUT at fs_cold fell from 0.933 to
       0.501 V and ripple rose to 113 mV, and ff_hot stalled at 0.25 V. The clock path's float row
       (``clockgen_float``, at fs_cold and ff_hot) holds the remaining gap within 1 us, and its schematic met it in
       ``signoff run signoff/pump.toml`` of 2026-12-23 (0.88 us at fs_cold) with one minimal gate-tied-bulk
       inverter and 5 fF on each phase. With the driver's input as its load the clock path does not divide at
       fs_cold or sf_cold (Boosted driver, section Rows).
   * - 6
     - Extraction of the pump would not fit in CI.
     - 6 to 11 nF in 30 x 30 um MIM units is 4,800 to 7,500 units, 37 to 88 minutes for one Magic extraction.
     - high
     - MIM units of about 100 x 100 um, switch fingers of 50 to 100 um, and a timed extraction before the
       floorplan is fixed. The primitive pairs are drawn with 50 um fingers. The flying arrays line each capm with
       a band of two via3 rows instead of filling it.
     - ``make time-mim`` of 2026-12-22: ``signoff extract`` of a 2 nF array of 100 x 100 um units took 128.8 s
       with a full via3 fill and 2.7 s with the band, on two cores (``doc/ci_times.rst``). The full pump is still
       to be timed before its floorplan is fixed.
   * - 7
     - Halving one flying capacitor may not fail any row.
     - Halving one third-stage capacitor of one branch moved start-up from 0.160 to 0.180 ms and left VOUT in
       regulation.
     - high
     - The fault halves the third-stage cell that all branches share, in layout and schematic. If no row fails at
       the chosen sizes, the fault stays a listed miss and the pump is not trimmed to catch it.
     - The second attempt's chosen core with the third-stage cell at 14 units instead of 28, at every corner and
       both gate clock timings (``doc/sizing.rst``): the ripple at fs_cold reached 103.1 mV, a row that the
       chosen point meets, so the fault is caught at the chosen sizes. The fault ``half_flying_cap`` of
       ``signoff/pump.toml`` follows with the pump.
   * - 8
     - 30 to 40 pF boost capacitors switch 5.5 nF too slowly.
     - A 40 pF boost switched 5.5 nF in 1.6 to 1.9 us at fs_cold, and a wider output nfet was slower because its
       gate capacitance divides the boost.
     - medium
     - Boost capacitors of about five times the output gate capacitance, or one driver pair per branch.
     - The driver schematic (``nukta_pump/blocks/driver.py``) sizes its boost capacitors from its output gates
       (``tests/test_driver.py`` holds the on-level ones to at least five times). At the plate load of
       ``sizes/pump.toml``, 6.96 nF, its schematic met the 1 us edge rows at every corner in ``signoff run
       signoff/pump.toml`` of 2026-12-23 (rise 0.39 us at sf_cold, fall 0.23 us at ss_cold). Its layout is not
       drawn yet.
   * - 9
     - One n-well held both pfets of a pair.
     - Each bulk follows the other device's drain, so a shared well shorts the two flying nodes. LVS cannot see it
       when both views come from one definition.
     - medium
     - ``bd_pair`` gives each pfet its own n-well, 1.5 um apart, and each nfet its own isolated p-well in one deep
       n-well.
     - ``tests/test_primitives.py``: the well test reads the GDS of all four pair cells and finds two wells, each
       with one device's gates, and it reports a copy with the wells joined. LVS of the four pair cells in
       ``signoff run signoff/primitives.toml`` of 2026-12-22 matched the bulk of each device to the other drain.

Second review
-------------

These cases came from reading the plan and the specification, with no simulation. Each holds for the plan as
written and sets a rule for its block. The clock path exists as a schematic, whose rows signoff holds to the
schematic until its layout exists. Each clock path row stands in ``signoff/pending`` under the name given until the
block's layout meets it, and case 13 is judged on the extracted monitor.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 24 18

   * - #
     - case
     - how it fails
     - rule for the block
     - pending row
   * - 10
     - Restarting the phases at once lets a second packet through.
     - At ff_hot with 7 nF out, 20 mV of hysteresis and a 350 pC packet, the first packet after release lifts VOUT
       46 mV above the falling trip. If a divider edge follows within the comparator's 5 us, a second packet
       adds as much again, about 95 mV of ripple. An edge 0.3 us after release is a runt pulse at the driver.
     - After release the gate passes no divider edge that comes within 10 us. A bench sweeps the release against
       the CLK_EXT edge at ff_hot and fs_cold and counts the packets.
     - ``pump:spec:release_single_packet``
   * - 11
     - The gate after the non-overlap generator makes no dead time at stop and release.
     - When PUMP_OFF falls, the gate flips both controls of each output inverter together. A skew of one gate delay
       (0.23 to 1.06 us in the cold) leaves the pfet and the nfet on, about 1.6 mA from VIN to VSS while 5.5 nF
       moves.
     - The gate sits between the divider and the non-overlap generator, so stop and release also pass through the
       break-before-make. A bench checks both output gates at every PUMP_OFF edge.
     - ``pump:spec:gate_dead_time``
   * - 12
     - The 0.3 V clock path is never simulated with mismatch.
     - At -20 C a 30 mV threshold shift changes a subthreshold current about three times, which can stop the
       flip-flop on one die while every nominal row passes.
     - The extracted clock path runs 20 fixed-seed mismatch samples at all five corners, each required to divide,
       swing fully, keep the dead time and stop and release.
     - ``pump:spec:clockgen_mismatch``
   * - 13
     - Mismatch can widen the hysteresis until the ripple exceeds 80 mV.
     - Trips of 0.47 and 0.53 V pass both mismatch rows. With 8 nF out and a 350 pC packet the ripple reaches
       94 mV. Even 40 mV of hysteresis gives 40 + 44 + 3 = 87 mV at 8 nF.
     - The hysteresis is measured in every mismatch sample and held to 40 mV. C_OUT covers 40 mV of hysteresis
       plus the largest packet and the restart droop: (350 pC + 5 uA x 5 us) / 40 mV = 9.4 nF at least. The
       second sizing attempt runs its bench comparator with 40 mV of hysteresis. Its chosen output capacitor,
       8.65 nF at the cold corners, holds the ripple within 80 mV at every corner (79.3 mV at sf_cold at worst),
       since the packets that the bench measures are smaller than the 350 pC of the estimate. The monitor sets its
       hysteresis by two switched fingers of a load, so a mismatch moves both trips together rather than the
       distance between them.
     - The row ``hysteresis_mismatch`` of ``signoff/monitor.toml`` on the extracted monitor, 20 samples at tt: 30.1 to
       36.4 mV in ``signoff run signoff/monitor.toml`` of 2026-12-24 (``doc/monitor.rst``). The fault
       ``stuck_hysteresis_switch`` takes it to 5.4 to 7.3 mV, which the row catches.

Gate-boost review
-----------------

These findings came from one reading of the gate-boosted core with arithmetic and short ngspice runs. Each row names
the run of the second sizing attempt (``doc/sizing.rst``) that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 8 20 28

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - The gate clock rule allowed a lead on the pfet's turn-on edge.
     - If CKG falls before plate A has risen, GA sits at IN while A is still at IN, and the pfet and nfet of A form
       a path from OUT to IN: 4.2 uA in regulation and 60 uA in open loop at ff_hot.
     - medium
     - The pfets get their own break-before-make. Each gate clock rises before its plate falls and falls after its
       plate has risen, so both boost nodes are high around every edge. The clamp is minimum size or gated by a
       signal high only while its pfet should be on, and the bench reports the droop.
     - ``benches/core_startup.sp`` gives the gate clocks this order with a 0.5 us window, and every trial of
       ``second100`` runs each corner at the earliest and the latest edges. The chosen point meets every row at
       both, with at most 94 mV of droop. Its clamp is the minimum 0.42 um, gated by the pfet's own flying node,
       which the study chose in all 45 feasible trials. Gate clocks 0.5 us behind the plates keep every row but
       take open-loop VOUT at ff_hot from 0.939 to 0.636 V (rerun ``gate_lag_0u5``).
   * - 15
     - The 43 % efficiency row is out of reach.
     - VOUT stays at or below the 0.55 V rising trip, so the output power is at most 2.75 uW against an ideal
       6.0 uW. With the gate clocks and 0.5 uW of controller the ceiling is 40.0 %, and 43.1 % with none.
     - medium
     - The analysis stands in ``doc/sizing.rst``, and the stretch row is measured and printed as unmet with its
       best figure. The rising trip is not raised to chase it.
     - ``doc/sizing.rst``, section Efficiency: the chosen point's nominal rerun reaches 39.4 % at tt at best and
       31.2 % at ff_hot at worst, with the gate clocks counted at twice their rail charge and without the driver
       or the controller. The pump's efficiency row waits for the pump.
   * - 16
     - 9.4 nF of output capacitance left no time for the clock path's restart.
     - (350 pC + 5 uA x 5 us) / 40 mV spends the whole restart allowance on the comparator. A release at ss_cold
       takes about 5.3 us through the clock path plus up to 1 us of plate edge, 83.3 mV of ripple in all.
     - medium
     - The restart droop is budgeted at each corner with that corner's packet, and the bench comparator adds the
       monitor's 5 us and the clock path's restart at that corner, so the study sizes C_OUT itself.
     - The bench releases 5 us plus the clock path's restart plus the driver's latency after VOUT falls through
       0.48 V, from ``nukta_pump/sizing/conditions.toml``: 21.7 us in all at sf_cold and 12.8 us at ss_cold at the chosen
       point's plate load. The study sized C_OUT under that, and the chosen point holds the ripple within 80 mV at
       every corner.
   * - 17
     - The pfet under the output MIM is not inverted at the cold corners.
     - With its gate at VSS and the rest at 0.4 to 0.6 V, the pfet_01v8_lvt gives 2.0 fF/um2 at sf and ss,
       -20 C, against 3.2 at tt and 5.5 at ff, 85 C. A split sized at tt gives 6.8 nF at the cold corners.
     - medium
     - The pfet is counted at its cold-corner value, the benches use the pfet device, and the C_OUT check of the
       chosen point runs at -30 %.
     - The study sizes the output capacitor at its cold-corner value, with the pfet at 2.0 fF/um2
       (``nukta_pump/sizing/study.py``, ``output_sizes``), and the bench simulates the pfet device. The chosen
       point's 260 MIM units over 17,239 pfet fingers give 8.65 nF at the cold corners. With C_OUT 30 % smaller the
       ripple row fails at tt (82.4 mV) and sf_cold (98.5 mV) (rerun ``cout_down30``).
