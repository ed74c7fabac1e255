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
     - The sizing study of record (``doc/sizing.rst``) holds ripple within 80 mV at every corner as a condition,
       with the packet at ff_hot. The chosen point, 3.66 nF of MIM over 997 pfet fingers, met it at four corners
       and missed at ff_hot by 0.2 mV (80.2 mV). The pump's ripple row of ``signoff/pump.toml`` is not built yet.
   * - 2
     - Static logic at 0.3 V fails at fs_cold and is too slow at ss_cold.
     - The pfet's off-current at fs_cold is 73 times the nfet's on-current, while two static stages take 16 us at
       ss_cold against a 10 us half period of CLK_EXT.
     - high
     - The clock path and the driver's first stages use gate-tied-bulk devices, each in its own well, with pfet
       L = 0.5 um. The gate input that receives PUMP_OFF stays a plain gate.
     - The clock path schematic (``nukta_pump/blocks/clockgen.py``), whose rows in ``signoff/pump.toml`` are held
       to the schematic until its layout exists. In ``signoff run signoff/pump.toml`` of 2026-12-23 its swing row
       held at every corner (91.5 % of VINC at sf_cold at worst) and its power was 165 nW at ff_hot. The driver's
       first stages are gate-tied-bulk cells too (``driver_dtmos``).
   * - 3
     - The last stage can lock at fs_cold.
     - One branch with 1,500 um pfets stalled at 0.15 V for 6 ms, because the output pfets pin each high node to
       VOUT and starve the opposite nfet.
     - high
     - A gate-tied diode from the second stage's output to VOUT starts the last stage. The sizing study counts a
       stall as a failure and reruns the chosen point at plus and minus 30 % pfet width and 20 % C_OUT.
     - The sizing study of record counts a stall as a miss at every corner, and 74 of its 98 trials that ran
       started at tt and all three cold corners. The neighbourhood of the chosen point (``doc/sizing.rst``) reruns
       it at plus and minus 30 % pfet width and 20 % C_OUT.
   * - 4
     - pfet width trades the cold corners against ff_hot.
     - At 5 uA open loop, 2,000 um of pfet per branch gave 0.43 V at ff_hot and 0.06 V at sf_cold. The weakest pfet
       is at sf, -20 C.
     - high
     - sf_cold is in the corner set, every sizing trial runs all five corners, and a trial needs at least 0.5 V
       open loop at 5 uA at every corner.
     - The sizing study of record and the pfet width sweep (``doc/sizing.rst``). No width serves both corners
       with the pfet gate swinging VIN: 5,000 um starts sf_cold (0.523 V open loop) and leaves ff_hot at
       0.364 V, and no trial of the study reached 0.5 V open loop at ff_hot while starting cold. Open: the larger
       pfet gate swing from the boosted driver is the next attempt.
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
       ``signoff run signoff/pump.toml`` of 2026-12-23 (0.88 us at fs_cold).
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
     - The chosen core with the third-stage cell at 14 units instead of 29, at every corner (``doc/sizing.rst``):
       start-up at sf_cold took 5.28 ms and ripple at fs_cold reached 93.6 mV, both rows that the chosen point
       meets. The fault ``half_flying_cap`` of ``signoff/pump.toml`` follows with the pump.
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
schematic until its layout exists, and the monitor is not built yet. Each row stands in ``signoff/pending`` under
the name given until the block's layout meets it.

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
       sizing study ran with a 20 mV bench hysteresis, and its chosen output capacitor, 3.66 nF of MIM over
       99,700 um2 of pfet gate (about 0.8 nF at 8 fF/um2), is short of this.
     - ``monitor:spec:hysteresis_mismatch``
