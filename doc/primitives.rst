Primitive library
=================

Each primitive is a Python generator in ``nukta_pump/primitives/`` that draws a layout cell with ``klayout.db`` and
writes a SPICE subcircuit for the same parameters with separate code. A generator returns a component with named
ports, so that a larger cell is assembled by connecting ports. ``nukta_pump/library.py`` lists the cells that are
signed off on their own in ``signoff/primitives.toml``, and ``make all`` writes their GDS and netlists into
``build/``.

All dimensions are in um. The areas below are the ``area_um2`` figures of the run
``signoff run signoff/primitives.toml`` of 2026-12-23 (signoff 1.6c), which passed DRC in the kit's KLayout deck and
in Magic's full rules, LVS and extraction for every cell, and ended in SIGNOFF PASS.

mosfet
------

One ``nfet_01v8_lvt`` or ``pfet_01v8_lvt`` with vertical fingers. Sources and drains alternate, so an even finger
count starts and ends on a source. The gates join in a poly bar above the diffusion, contacted to the gate bus. The
sources join in a bus below the diffusion and the drains in a met2 bar across the middle of the fingers. Each
source and drain carries a full column of stacked licon and mcon. The well and its tie are drawn by the wrapper.

.. list-table:: Parameters
   :header-rows: 1

   * - name
     - meaning
     - range
   * - ``kind``
     - ``nfet`` (nfet_01v8_lvt) or ``pfet`` (pfet_01v8_lvt)
     -
   * - ``w``
     - width of one finger
     - 0.42 to 100, on the 5 nm grid
   * - ``l``
     - gate length
     - at least 0.15 for the nfet and 0.35 for the pfet
   * - ``fingers``
     - number of gates
     - at least 1

A parameter outside its range is refused with an error that names the limit. The widths follow the model bins of
the kit, which has no bin for an nfet_01v8_lvt under W = 0.42 um or for any finger over 100 um.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - place
   * - D
     - met2
     - bar across the middle of the fingers
   * - G
     - met1
     - bus above the poly bar
   * - S
     - met1
     - bus below the diffusion
   * - B
     - (well)
     - subcircuit pin only, tied by the wrapper

The subcircuit is one kit device with the finger count as its multiplier, ``XM1 D G S B model W= L= m=``.

guard_ring
----------

A closed ring of p-tap (``ptap``) or n-tap (``ntap``) around any component, with li and a met1 strap over its
whole length and a stacked licon and mcon column along each side. It ties the bulk pin of the inner component to a
named net. The ring stands 0.3 um clear of the inner cell's outline. An n-tap ring also draws the n-well that fills
it, with 0.18 um of n-well beyond the tap.

.. list-table:: Parameters
   :header-rows: 1

   * - name
     - meaning
   * - ``inner``
     - the component inside the ring
   * - ``tap``
     - ``ptap`` or ``ntap``
   * - ``net``
     - net of the ring, which replaces the inner component's bulk pin
   * - ``bulk``
     - the inner pin that the ring ties (default ``B``)
   * - ``clearance``
     - gap from the inner outline to the tap (default 0.3)

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - place
   * - the ring's net
     - met1
     - left side of the ring
   * - ``ring_left``, ``ring_right``, ``ring_top``, ``ring_bottom``
     - met1
     - each side of the ring, for routing
   * - the inner ports
     - as inside
     - unchanged

.. list-table:: Signed-off cells
   :header-rows: 1

   * - cell
     - content
     - area (um2)
   * - ``nfet_w1_l0p5_f2_ptap``
     - nfet, W = 1, L = 0.5, 2 fingers, p-tap ring
     - 15.288
   * - ``pfet_w1_l0p35_f2_ntap``
     - pfet, W = 1, L = 0.35, 2 fingers, n-tap ring and n-well
     - 14.954

dnw_wrap
--------

A deep n-well around one or more p-tap-ringed nfet cells placed side by side. The n-well covers the deep n-well's
edge, 0.4 um outside and 1.03 um inside it, and a 1 um strip between neighbouring cells. Each cell therefore lies
in its own isolated p-well, a hole in that n-well, whose p-tap ring is its pin. An n-tap ring with li and a met1
strap on the edge n-well ties the deep n-well to a named net.

.. list-table:: Parameters
   :header-rows: 1

   * - name
     - meaning
   * - ``inners``
     - the p-tap-ringed cells, left to right
   * - ``net``
     - net of the deep n-well and its n-well
   * - ``name``
     - cell name (default: the inner names joined)

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - place
   * - the deep n-well's net
     - met1
     - left side of the n-tap ring
   * - ``dnw_left``, ``dnw_right``, ``dnw_top``, ``dnw_bottom``
     - met1
     - each side of the n-tap ring
   * - the inner ports
     - as inside
     - prefixed with the cell's place (``0/D``) when there are several

.. list-table:: Signed-off cells
   :header-rows: 1

   * - cell
     - content
     - area (um2)
   * - ``nfet_w1_l0p5_f2_ptap_dnw``
     - ``nfet_w1_l0p5_f2_ptap`` in a deep n-well, pins D, G, S, B, DNW
     - 54.317

bd_pair
-------

The bulk-driven cross-coupled pair of the DT-CCCP stage. The gate and the bulk of each device follow the other
device's drain, so the two bulks differ by the stage swing and each device has a well of its own. In the nfet form
each device sits in its own isolated p-well of one deep n-well. In the pfet form each device sits in its own n-well,
1.5 um from the other. The gate bus of each device runs out to both sides of its own ring, so that gate and bulk are
one net. The drain of the left device reaches the right ring on met2, the drain of the right device reaches the left
ring on met3, and the two source buses join on met2.

Each source bus carries at least one via up to the met2 source bar. Under a single source column, as in a
one-finger device, the bus is 0.26 um wide, which holds one via with the via.4a enclosure of 55 nm on its long
sides and the via.5a enclosure of 85 nm at its ends. A wider bus keeps 85 nm all round. The generator refuses a bus
that would hold no via, since the source bar would then float.

.. list-table:: Parameters
   :header-rows: 1

   * - name
     - meaning
   * - ``kind``
     - ``nfet`` or ``pfet``
   * - ``w``, ``l``, ``fingers``
     - size of each device, as for ``mosfet``

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - D1
     - met2
     - drain of the left device, gate and bulk of the right one
   * - D2
     - met2
     - drain of the right device, gate and bulk of the left one
   * - S
     - met2
     - both sources
   * - DNW
     - met1
     - deep n-well (nfet form only)

.. list-table:: Signed-off cells
   :header-rows: 1

   * - cell
     - content
     - area (um2)
   * - ``bdnfet_w50_l0p5_f20``
     - nfet form, 20 fingers of 50 um (1,000 um per device), L = 0.5, the core's finger size
     - 2329.2
   * - ``bdnfet_w1_l0p5_f2``
     - nfet form, 2 fingers of 1 um, L = 0.5
     - 94.926
   * - ``bdnfet_w1_l0p5_f1``
     - nfet form, 1 finger of 1 um, L = 0.5
     - 83.281
   * - ``bdpfet_w50_l0p35_f20``
     - pfet form, 20 fingers of 50 um (1,000 um per device), L = 0.35
     - 1695.6
   * - ``bdpfet_w1_l0p35_f2``
     - pfet form, 2 fingers of 1 um, L = 0.35
     - 35.939
   * - ``bdpfet_w1_l0p35_f1``
     - pfet form, 1 finger of 1 um, L = 0.35
     - 30.793

The well test in ``tests/test_primitives.py`` reads the drawn GDS of all six pair cells and requires exactly two
bulk wells, each holding the gates of one device only. The same test run on a copy whose wells were joined reports
the shared well (design review finding 9). Another test reads back one-, two- and three-finger pairs of both forms,
and eight more pairs of sizes drawn with a fixed seed, and requires a via on the source bus of each device, held by
met1 and by met2 with the enclosures above.

mim_array
---------

An array of ``cap_mim_m3_1`` units with common plates. Units stand in columns. The met3 bottom plates of a column
merge into one strip, the met4 top plates join in one strip or in two rails, and these join in a met3 bus and a met4
bus. The top plate (``c0``, met4 side) is the terminal that faces a switching node. The bottom plate sees only the
substrate, because nothing is drawn under the array. Units stand 1.6 um apart across columns and 1 um within a
column.

A split array gives alternate columns to halves A and B. A's buses lie above the array and B's below, so the two
halves are one drawing turned by 180 degrees and carry the same wiring. The optional dummy ring places a unit at
every place around the array and its buses, with both plates of each dummy tied to one net, DUM. The dummies are
shorted devices, which LVS drops.

The via3 between capm and the met4 plate either fills the capm or lines its edge in a band of a few rows. With a
full fill the met4 covers each capm and the met4 of a column is one strip. With a band the met4 of each unit is a
frame over the band alone, reaching 65 nm (met4.3) beyond its outer and inner cuts, which makes it 0.73 um wide for
two rows. Two met4 rails over the sides of the frames join the frames of a column and run on to the bus. The met4
is left off the rest of the capm, where it would carry no current, because Magic's sky130A technology counts met4
over capm as met4-to-met3 overlap at 84.03 aF/um2. Its extraction section orders capm's plane, cap1, after all the
metals, so capm never shields met4 from met3, and a full met4 plate adds that overlap between the two plates over
the whole capm area. A full-fill array still carries it. In the run of 2026-12-23 it was 0.34 pF on each half of
``mim_array``, equally, so it leaves the half match alone.

The band also keeps the cut count of a large array down. On two cores, ``signoff extract`` of a 2 nF array (100
units of 100 x 100 um) took 128.8 s and 2.1 GB with a full via3 fill (``make time-mim``, 2026-12-22). With a band of
two rows and the met4 frames it took 2.9 s and 150 MB in one run of ``taskset -c 0,1 /usr/bin/time -f "%e s, %M kB"
signoff extract signoff/timing/mim_extract.toml mim_u100_r10_c10_band`` on 2026-12-23. Two repeats took 2.8 s each.
The flying-capacitor arrays therefore use the band.

.. list-table:: Parameters
   :header-rows: 1

   * - name
     - meaning
     - range
   * - ``unit``
     - side of one square capm unit
     - at least 1 (capm.1), on the 5 nm grid
   * - ``rows``, ``columns``
     - units in each column, and columns
     - at least 1; an even column count when split
   * - ``split``
     - two matched halves on alternate columns
     - default off
   * - ``dummies``
     - ring of dummy units
     - default off
   * - ``band``
     - rows of via3 along each capm edge
     - default none, a full fill
   * - ``name``
     - cell name
     - default from the parameters

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - TOP, BOT
     - met4, met3
     - top and bottom plate (not split)
   * - TA, BA, TB, BB
     - met4, met3
     - top and bottom plate of half A and of half B (split)
   * - DUM
     - met3
     - both plates of every dummy

The subcircuit lists the units as kit devices with the unit count as the multiplier, one line for each half when
split, and the dummies as one shorted line.

.. list-table:: Signed-off cells
   :header-rows: 1

   * - cell
     - content
     - capacitance
     - area (um2)
   * - ``mim_array``
     - split, 2 rows of 4 columns of 30 um units, dummy ring, full via3
     - 7.61 pF per half
     - 24898
   * - ``mim_u100_r5_c5``
     - 5 x 5 units of 100 um, via3 band of two rows, met4 frames
     - 503.2 pF
     - 259160

The benches run on the extracted netlists. ``benches/mim.sp`` drives each half's top plate and reads its
capacitance from the current into its own bottom plate, then drives all four plates together, so that the bottom
plates' current is what they see of substrate and dummies. ``benches/mim_fly.sp`` does the same for the flying
array and compares its capacitance with the drawn capm area times the typical 2 fF/um2 (500 pF).

.. list-table:: Figures of the run ``signoff run signoff/primitives.toml`` of 2026-12-23
   :header-rows: 1

   * - row
     - limit
     - worst
     - corner
   * - ``mim_half_match``
     - at most 0.5 %
     - 0 %
     - all five
   * - ``mim_bottom_plate``
     - at most 5 %
     - 0.925 %
     - fs_cold
   * - ``mim_fly_bottom_plate`` (own row)
     - at most 5 %
     - 0.731 %
     - fs_cold
   * - ``mim_fly_hand_match`` (own row)
     - -2 to 2 %
     - +0.634 %
     - tt

The capacitances in the table of signed-off cells are the ``c_a_pf`` and ``c_pf`` figures at tt of
``signoff sim signoff/primitives.toml mim --corner tt`` and ``signoff sim signoff/primitives.toml mimfly --corner tt``
of 2026-12-23. Of the flying array's 503.2 pF, the 25 extracted devices give 501.5 pF, which is
25 x 2 fF/um2 x 100.15 x 100.15 um2 with the model's 0.15 um width offset, and the wiring between the plates gives
1.67 pF. With a met4 plate over the whole capm that wiring was 21.3 pF and the array read +4.56 % in the run
``signoff run signoff/primitives.toml`` of 2026-12-22. The figure ``mim_u100_r5_c5.wiring_fF`` of the run of
2026-12-23 sums all the extracted wiring of the array, 5183 fF.

.. list-table:: Extracted wiring of ``mim_u100_r5_c5`` in the run ``signoff run signoff/primitives.toml`` of 2026-12-23
   :header-rows: 1

   * - between
     - capacitance
   * - TOP and BOT
     - 1668 fF
   * - BOT and substrate
     - 3267 fF
   * - TOP and substrate
     - 249 fF

df_pair
-------

A matched pair of ``nfet_01v8_lvt`` or ``pfet_01v8_lvt`` in one diffusion row with a common source, dummy fingers
at both ends and a p-tap or n-tap guard ring tied to B. Each drain column sits between two fingers of the same
device, so the pattern is laid out in units of two fingers: ABAB for ``interdigitated`` and ABBA ABBA for
``centroid``, a one-dimensional common centroid. The gates of A meet in poly heads above the row on the G1 bus and
those of B below on the G2 bus. Each end's dummies share one poly head tied to the outer source column, so every
dummy is a shorted device with gate, drain and source on S, and LVS drops it. D1, S and D2 are met2 bars across the
row. The schematic holds the two devices only.

The split form (``wells="split"``) serves a pair whose inputs are its bulks, such as the monitor's comparator, where
each device needs a well of its own. Device A stands in one row on the left and B in another on the right, each row
with the same dummies at both ends and in its own ring, B1 for A and B2 for B. In the nfet form the two rings are
p-tap rings of two isolated p-wells in one ``dnw_wrap`` tied to DNW, and in the pfet form they are n-tap rings of two
n-wells 1.5 um apart. The gates of A meet above their row and those of B below theirs, with each row's dummy heads
on the other side, so the two rows have one outline. Each gate bus stands far enough from the bars for a met2 jog
of one via2's height along it, which is how a block drawn from its netlist leaves a gate, so a narrow row is a little
taller than its shared form. The D1 bar of A, the source bars and the D2 bar of B lie at three different heights,
and the source bars are joined on met2 across both rings. The schematic holds the two
devices, each on the bulk of its own well, and the DNW pin joins no device. Its name ends in ``_split_d`` and the
dummy count, for example ``dfnfet_w4_l1_f4_split_d2``.

.. list-table:: Parameters
   :header-rows: 1

   * - name
     - meaning
     - range
   * - ``kind``, ``w``, ``l``
     - device and finger size, as for ``mosfet``
     -
   * - ``fingers``
     - fingers of each device
     - a multiple of 2 (``interdigitated`` or split) or 4 (``centroid``)
   * - ``pattern``
     - ``interdigitated`` or ``centroid``, none in the split form
     - default ``centroid``
   * - ``dummies``
     - dummy fingers at each end of each row
     - at least 1, default 2
   * - ``wells``
     - ``shared`` (one row and one ring) or ``split`` (a row and a well for each device)
     - default ``shared``

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - D1, D2
     - met2
     - drains of A and B
   * - G1, G2
     - met1
     - gates of A and B
   * - S
     - met2
     - common source and the dummies
   * - B
     - met1
     - guard ring, the bulk of both devices (shared form)
   * - B1, B2
     - met1
     - rings of A and B, the bulk of each device (split form)
   * - DNW
     - met1
     - n-tap ring of the deep n-well (split nfet form)

.. list-table:: Signed-off cells
   :header-rows: 1

   * - cell
     - content
     - area (um2)
   * - ``df_pair``
     - nfet, W = 2, L = 2, 4 fingers each, centroid, 2 dummies per end
     - 136.83
   * - ``df_pair_pfet_interdigitated``
     - pfet, W = 1, L = 0.5, 4 fingers each, interdigitated, 1 dummy per end
     - 41.36
   * - ``dfnfet_w4_l1_f4_split_d2``
     - nfet, W = 4, L = 1, 4 fingers each, split wells, 2 dummies per end of each row
     - 307.55

The tests read back split pairs of both forms at several sizes and require two bulk wells, each holding the gates
of one device and its dummies inside a closed tap ring of its own, and a source bar that reaches into both wells.

``benches/pair_offset.sp`` biases ``df_pair`` as a differential stage at 10 nA per side, with a 20 nA tail, both
drains held at the corner's supply and the gates at a 0.4 V common mode, which keeps the tail node above ground at
the cold corners. It sweeps the differential gate voltage and prints the signed offset where the drain currents are
equal. In the run named above the offset over 20 mismatch samples at tt was 4.37 mV at three sigma, against the
stretch bar of 10 mV. L = 2 um was chosen over 1 um because, at the same gate area, the kit's mismatch falls faster
with L than with W; at L = 1 um the three-sigma offset on the same seeds was 9.58 mV.

Checks
------

``rules/guard_ring.py`` is the project's guard-ring rule deck. It reads a GDS and reports every deep n-well
without a closed n-tap ring around its p-wells (``dnw.ring``) and every isolated p-well without a closed p-tap ring
around its gates (``pwell.ring``), and the same for the li over each ring. A ring must be closed; a gap of one grid
step fails. A file that is missing or cannot be read, or a layout with nothing to judge, is an error unless
``--allow-empty`` is given. ``make rules`` runs it on every cell in ``build/gds/``.

The fault ``removed_guard_ring`` (``tests/faults/removed_guard_ring.patch``) drops the p-tap from both rings of
every nfet pair in a copy. In the run named above it failed LVS, and the rule deck reported ``pwell.ring`` for both
wells of each of the three nfet pairs.
