Crossings
=========

The specification holds five corners. The crossings of its ranges that it leaves out are to be run once per block
with the block's shortest bench, outside CI, and judged against the same rows. ``nukta_pump/crossings.py`` runs them
and writes one table per block into ``doc/runs/``. The crossings have been run for the supply monitor only.

Supply monitor
--------------

The trip bench (``benches/monitor_trip.sp``) on the netlist that ``signoff extract signoff/monitor.toml monitor``
wrote from the committed layout, from ``python -m nukta_pump.crossings monitor --netlist build/extracted/monitor.spice
--out build/crossings --csv doc/runs/crossings_monitor.csv`` of 2026-12-24. Passives are nominal unless named. Bold
figures miss their row.

.. list-table::
   :header-rows: 1

   * - crossing
     - rising trip (V)
     - falling trip (V)
     - hysteresis (mV)
     - power (nW)
     - PUMP_OFF on the way up (mV)
   * - ss, 85 C
     - 0.519
     - 0.483
     - 35.9
     - 78.3
     - 0.7
   * - sf, 85 C
     - 0.516
     - 0.482
     - 33.8
     - 149.0
     - 0.1
   * - ff, -20 C
     - 0.514
     - 0.484
     - 30.6
     - 42.5
     - 10.5
   * - fs, 85 C
     - **0.557**
     - 0.555
     - **1.9**
     - 237.9
     - **42.7**
   * - tt, -20 C
     - 0.520
     - 0.478
     - **41.9**
     - 11.4
     - **423**
   * - tt, 85 C
     - 0.518
     - 0.489
     - 29.3
     - 150.4
     - 1.7
   * - ss, -20 C, high resistance and capacitance
     - 0.433
     - **0.445**
     - **-12.3**
     - 2.6
     - **445**
   * - ff, 85 C, low resistance and capacitance
     - 0.518
     - 0.503
     - 14.7
     - 260.2
     - 4.9

PUMP_OFF's high level stays within 5 mV of VSENSE at every crossing. The misses are listed here and not mended:

- fs at 85 C. The hysteresis collapses to 1.9 mV and the rising trip moves to 0.557 V. The cause has not been
  probed yet.
- tt at -20 C. The start-up hazard of ss_cold and sf_cold (``doc/monitor.rst``, Open items) appears here too, and the
  hysteresis is 1.9 mV over its limit.
- ss at -20 C with high passives behaves as ss_cold.

Boosted driver and clock path
-----------------------------

Neither block has been run through ``nukta_pump/crossings.py``, and no table is kept for either. The misses below
were found at three crossings on 2026-12-24, with the driver's power-on deck, also started from an operating point
at fs and 85 C, and with the clock path's toggle bench with the extracted driver as its load (Boosted driver, sections
Rows and Open items). Their decks are not kept in the tree. The misses are listed here and not mended:

- fs at 85 C. The driver makes no plate edge and holds both plates at VIN, from an operating point at VIN = 0.3 V
  and from a rising VIN. With the driver's input as its load the clock path does not divide.
- tt at -20 C. From a rising VIN the driver's plates swing but its gate clocks miss edges.
- ss at -20 C with low resistance and high capacitance. The driver does not reach full plate swing from a rising
  VIN. With the driver's input as its load the clock path divides, but CKP, CKBP and CKBN do not swing fully.
