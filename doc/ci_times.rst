CI times
========

Each step of ``.ci/run`` with the time it took in the run named, on this project's 8-core machine unless a core
count is given. The limit for a whole CI run is 60 minutes.

.. list-table::
   :header-rows: 1

   * - step
     - time
     - run
   * - system packages and tool check
     - under 1 s
     - ``.ci/run`` on a clean clone with an empty HOME, 2026-12-23 at 04:07, 419 s in all
   * - ``make test``, with the venv install (263 tests)
     - 131 s
     - the same
   * - ``make all`` and ``make rules``
     - 4 s
     - the same
   * - ``signoff run signoff/primitives.toml``
     - 32 s (DRC 23 s, faults 8 s)
     - the same
   * - ``signoff run signoff/pump.toml``, the schematic rows of the core, driver and clock path at five corners
       and 20 mismatch samples of the clock path at tt
     - 206 s (24 CPU minutes)
     - the same
   * - ``make study-ci``, three trials at five corners
     - 46 s
     - the same

Extraction of one MIM array, for planning the pump's floorplan:

.. list-table::
   :header-rows: 1

   * - array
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
