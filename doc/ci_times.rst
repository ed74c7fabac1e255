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
   * - ``make test``, with the venv install (536 tests and one listed miss)
     - 316 s
     - 252 s
   * - ``make all`` and ``make rules``, the monitor drawn at twelve column heights
     - 18 s
     - 14 s
   * - ``signoff run signoff/monitor.toml``, the monitor's layout (DRC, LVS, extraction, fault) and its rows at five
       corners and 20 mismatch samples
     - 145 s (rows 101 s, fault 44 s)
     - 65 s (rows 36 s, fault 28 s)
   * - ``signoff run signoff/primitives.toml``
     - 47 s
     - 47 s
   * - ``signoff run signoff/pump.toml``, the driver's layout (DRC, LVS, extraction, fault) and its rows at five
       corners, and the schematic rows of the core and clock path
     - 1,753 s (DRC 297 s, LVS 60 s, extraction 54 s, rows 1,686 s, fault 65 s)
     - 668 s (DRC 301 s, LVS 60 s, extraction 57 s, rows 608 s, fault 59 s, some side by side)
   * - ``make study-ci``, three trials, each at five corners and two gate clock timings
     - 355 s
     - 144 s
   * - whole run
     - 2,635 s
     - 1,191 s

Both columns are ``.ci/run`` on a clean clone of the commit of the monitor's crossings report with ``shared/``
copied beside it and an empty HOME, 2026-12-24 from 01:47, run side by side under ``taskset -c 6,7`` and ``taskset
-c 0-5``.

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
