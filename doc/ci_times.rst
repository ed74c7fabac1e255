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
     - ``.ci/run`` on a clean clone with an empty HOME, 2026-12-22 at 00:20, 133 s in all
   * - ``make test``, with the venv install (179 tests)
     - 52 s
     - the same
   * - ``make all`` and ``make rules``
     - 3 s
     - the same
   * - ``signoff run signoff/primitives.toml``
     - 32 s (DRC 24 s, faults 7 s)
     - the same
   * - ``make study-ci``, three trials at five corners
     - 44 s
     - the same
   * - ``make mim-check``
     - 2 s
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
   * - 2 nF, 100 units of 100 x 100 um, band of two via3 rows
     - 2.7 s
     - 150 MB
     - the same
