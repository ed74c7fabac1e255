CI times
========

Each step of ``.ci/run`` with the time it took in the run named. The limit for a whole CI run is 60 minutes, on a
machine of two cores as well.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - 8 cores
   * - system packages and tool check
     - under 1 s
     - under 1 s
   * - ``make test``, with the venv install
     - 254 s (341 tests and one listed miss)
     - 131 s (263 tests)
   * - ``make all`` and ``make rules``
     - 4 s
     - 4 s
   * - ``signoff run signoff/primitives.toml``
     - 41 s
     - 32 s (DRC 23 s, faults 8 s)
   * - ``signoff run signoff/pump.toml``, the schematic rows of the core, driver and clock path at five corners
       and 20 mismatch samples of the clock path at tt
     - 544 s
     - 206 s (24 CPU minutes), before the driver's gate clock and hold rows
   * - ``make study-ci``, three trials, each at five corners and two gate clock timings
     - 370 s
     - 46 s, three trials of the first attempt's bench at five corners
   * - whole run
     - 1,213 s
     - 419 s

The 2-core column is ``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME, 2026-12-23 at 06:33, at
the commit of the driver's datasheet. The 8-core column is ``.ci/run`` on a clean clone with an empty HOME,
2026-12-23 at 04:07, at the commit of the single simulation route, before the second sizing attempt.

With the driver's layout in place, ``taskset -c 4,5 signoff run signoff/pump.toml`` took 1,034 s on 2026-12-23 in a
worktree rather than a clean clone: DRC 179 s, LVS 38 s, extraction 35 s, the rows at five corners 992 s and the
driver's fault 42 s, some of them side by side.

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
   * - the driver, 1.0 mm2 of MIM in 124 units and 156 devices
     - 38 s
     - 288 MB
     - ``taskset -c 4,5 signoff extract signoff/pump.toml driver``, 2026-12-23
