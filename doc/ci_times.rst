CI times
========

Each step of ``.ci/run`` with the time it took in the run named. The limit for a whole CI run is 60 minutes, on a
machine of two cores as well.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - 6 cores
   * - system packages and tool check
     - under 1 s
     - under 1 s
   * - ``make test``, with the venv install (410 tests and one listed miss)
     - 269 s
     - 203 s
   * - ``make all`` and ``make rules``
     - 8 s
     - 7 s
   * - ``signoff run signoff/primitives.toml``
     - 40 s
     - 35 s
   * - ``signoff run signoff/pump.toml``, the driver's layout (DRC, LVS, extraction, fault) and its rows at five
       corners, and the schematic rows of the core and clock path
     - 1,652 s (DRC 280 s, LVS 55 s, extraction 48 s)
     - 625 s (DRC 288 s, LVS 58 s, extraction 55 s, rows 571 s, fault 53 s, some side by side)
   * - ``make study-ci``, three trials, each at five corners and two gate clock timings
     - 394 s
     - 140 s
   * - whole run
     - 2,363 s
     - 1,010 s

Both columns are ``.ci/run`` on a clean clone of the commit of the driver's resized front stages with ``shared/``
copied beside it and an empty HOME, 2026-12-23 at 18:49, run side by side under ``taskset -c 6,7`` and ``taskset -c
0-5``. The driver's rows at five corners are the longest step, about 1,000 s of simulation on four cores in
``taskset -c 0-3 signoff run signoff/pump.toml`` of the same day.

Extraction times, for planning the pump's floorplan:

.. list-table::
   :header-rows: 1

   * - layout
     - time
     - memory
     - run
   * - 2 nF, 100 units of 100 x 100 um, full via3
     - 128.8 s
     - 2.1 GB
     - ``make time-mim`` on two cores, 2026-12-22
   * - 2 nF, 100 units of 100 x 100 um, band of two via3 rows and met4 over the band only
     - 2.9 s
     - 150 MB
     - ``signoff extract signoff/timing/mim_extract.toml mim_u100_r10_c10_band`` on two cores, 2026-12-23
   * - the driver's first layout, 1.0 mm2 of MIM in 124 units and 156 devices
     - 38 s
     - 288 MB
     - ``taskset -c 4,5 signoff extract signoff/pump.toml driver``, 2026-12-23
   * - the driver with resized front stages, 164 devices
     - 46.5 s
     -
     - ``taskset -c 0 signoff extract signoff/pump.toml driver`` in a copy of the tree, 2026-12-23
