Boosted driver
==============

The driver drives the bottom plates of every flying capacitor of one phase, PLATE and PLATEB, from 0 to VIN, and
makes the core's two gate clocks CKG and CKBG, from 0 to about 2 VIN. It follows the boosted driver of "Low-Voltage
DC-DC Converter for IoT and On-Chip Energy Harvester Applications", Section 2.2. Its schematic is written by
``nukta_pump/blocks/driver.py`` from the plate load and the gate clock load of ``sizes/pump.toml``, and its
layout is drawn from that netlist (see Layout).

Each of its two chains turns one complementary pair of the clock path's break-before-make phases into the boosted
gates of one device of each output inverter, so that the nfet of one plate and the pfet of the other switch on the
same edge. A boost stage kicks one capacitor up and one down and switches its output onto the kicked node, so an
output gate swings from about -VIN to about 2 VIN. The boost capacitors are MIM arrays of three to ten times the
output gate they drive (design review finding 8). Each chain also kicks a rail capacitor of its own from VIN to
about 2 VIN, and a switch from that rail drives its gate clock high one inverter ahead of the plate's fall. The
gate clock falls through an nfet pair whose lower gate is kicked by the plate itself, so it waits for the plate's
rise at every corner (design review finding 14). The last boost stage restores its low nodes through 200 um pfets,
five times the width of the first attempt, because the low level of its outputs sets both the restore of the gate
clock rails and the kick of the last inverters at sf_cold. The front stages are sized for the wiring and well
capacitance that extraction adds to their nets (section Front stages against the extracted nets).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - meaning
   * - CKP, CKN
     - input
     - 0 to VIN
     - plate PLATE's pfet and nfet phases from the clock path, with break-before-make
   * - CKBP, CKBN
     - input
     - 0 to VIN
     - the same for PLATEB
   * - PLATE, PLATEB
     - output
     - 0 to VIN
     - plate drives, 6.72 nF each at the committed sizes
   * - CKG, CKBG
     - output
     - 0 to about 2 VIN
     - gate clocks, CKG high while PLATE is low and CKBG while PLATEB is low; each loads 300 pF of boost MIM with
       the core's pfet gates behind it
   * - VIN
     - supply
     - 0.3 V
     - power path supply
   * - VSS
     - supply
     - 0 V
     - ground

Rows
----

The rows are the project's own, in ``signoff/pump.toml``. Signoff judges them on the netlist that it extracts
from the layout (section Layout). The benches drive the driver with ideal break-before-make phases of 25 kHz and a
phase gap of 0.3 us, and load each plate with the 6.72 nF and each gate clock with the 300 pF of boost MIM and 84 pF
of pfet gates of ``sizes/pump.toml``. The edge, gate and crossover benches find the third period's edges from
85 us, so a latency of up to most of a half period reads the same edges. The schematic figures below are of the
driver with its resized front stages (section Front stages against the extracted nets), from ``python -m
nukta_pump.blocks.driver --bench driver_edge --bench driver_bbm --bench driver_power --bench driver_gate --jobs 2
--out build/driver_final`` of 2026-12-23, and of ``--bench driver_hold --set t_hold=100u`` (and ``1m``, ``10m``) for
the hold rows. The crossover figures are from the bench before its window followed the latency. Bold figures miss
their row.

Every run through ``nukta_pump.sim`` starts ngspice with the settings that signoff's own runs start with, HSPICE
compatibility among them, since the first extracted driver ran differently at ff_hot without them. With them the
project's runner and signoff agree on the extracted driver, for example on a plate rise at sf_cold of 0.9952 us
from ``nukta_pump.sim.run`` and 0.9951507 us from ``signoff run`` of the same day.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - fs_cold
     - ss_cold
     - sf_cold
     - ff_hot
   * - plate rise, 10 to 90 % (us)
     - at most 1
     - 0.084
     - 0.063
     - 0.436
     - 0.597
     - 0.047
   * - plate fall, 90 to 10 % (us)
     - at most 1
     - 0.214
     - 0.444
     - 0.554
     - 0.341
     - 0.188
   * - settled low level, worse plate (% of VIN)
     - at most 5
     - 0.0001
     - 0.13
     - 0.22
     - 0.022
     - 0.11
   * - settled high level, worse plate (% of VIN)
     - at least 95
     - 100.0
     - 100.0
     - 99.86
     - 99.97
     - 100.0
   * - crossover current against the charging current (%)
     - at most 10
     - 0.00002
     - 0.00004
     - 0.0000001
     - 0.0018
     - 0.016
   * - gate clock swing (VIN)
     - at least 1.5
     - 1.713
     - 1.678
     - 1.684
     - 1.587
     - 1.634
   * - gate clock lead on its plate's fall (us)
     - at least 0
     - 0.317
     - 0.298
     - 0.342
     - **-0.213**
     - 0.313
   * - gate clock lag behind its plate's rise (us)
     - at least 0
     - 0.147
     - 0.524
     - 0.409
     - 0.055
     - 0.022
   * - first plate edge after a 100 us stop (us)
     - at most 1
     - 0.208
     - 0.498
     - 0.573
     - 0.563
     - 0.266
   * - first plate edge after a 1 ms stop (us)
     - at most 1
     - 0.218
     - 0.506
     - 0.588
     - 0.555
     - **889**
   * - first plate edge after a 10 ms stop (us)
     - at most 1
     - 0.230
     - 0.815
     - 0.582
     - 0.528
     - **9,889**
   * - power drawn in the second half of a 10 ms stop (nW)
     - at most 1,000 at ff_hot
     - 188
     - 649
     - 57
     - 57
     - **92,240**

The same runs give these figures, which no row limits.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - fs_cold
     - ss_cold
     - sf_cold
     - ff_hot
   * - driver latency, late phase to plate (us)
     - 
     - 0.26
     - 0.79
     - 1.65
     - 3.64
     - 0.16
   * - running overhead over the plates' C V^2 f (uW)
     - 
     - 2.11
     - 2.25
     - 1.79
     - 1.62
     - 11.41
   * - held pfet gate of the low plate at the end of a 10 ms stop (V)
     - 
     - 0.379
     - 0.381
     - 0.497
     - 0.498
     - 0.287

In the pump the phases come from the clock path. With one minimal gate-tied-bulk inverter and 5 fF on each phase,
far lighter than this driver's input, the clock path's least gap between the phases of one plate is much smaller
than 0.3 us at ff_hot and much larger at the cold corners (``benches/clockgen_toggle.sp`` on the clock path
schematic, 2026-12-23). The gate bench was run again at each corner with that gap (``--corner CORNER --set
gap=GAP``). With the extracted driver as its load the clock path does not divide at fs_cold or sf_cold, and at
ss_cold only CKN swings fully while CKP, CKBP and CKBN do not, so the table does not show the pump at the cold
corners. At tt and ff_hot it divides, and at ff_hot it draws more than the 200 nW of ``clockgen_power``. These
findings come from runs of 2026-12-24 through ``nukta_pump.sim.run`` of a copy of ``benches/clockgen_toggle.sp``
in which the extracted driver of ``signoff extract signoff/pump.toml driver`` replaces the four inverters and the
wiring capacitors, on a 0.3 V VIN of its own, with its plates and gate clocks loaded as in its own benches. The copy
is not kept in the tree.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - fs_cold
     - ss_cold
     - sf_cold
     - ff_hot
   * - clock path's least phase gap with the light load (us)
     - 
     - 0.14
     - 0.70
     - 2.59
     - 4.40
     - 0.024
   * - gate clock swing (VIN)
     - at least 1.5
     - 1.713
     - 1.666
     - 1.683
     - **1.286**
     - 1.613
   * - gate clock lead on its plate's fall (us)
     - at least 0
     - 0.143
     - 0.743
     - 2.463
     - 0.256
     - **-0.023**
   * - gate clock lag behind its plate's rise (us)
     - at least 0
     - 0.150
     - 0.537
     - 0.445
     - 0.431
     - **-0.011**

Crossover bench
---------------

The crossover bench reads no device of the driver, because signoff runs it on the extracted driver, which keeps
the names of the nets but numbers the devices and draws each output device as several parallel pieces. Instead
the bench copies the output gates GP, GN, GPB and GNB and both plates with voltage-controlled sources, and drives
with the copies four kit devices of the output devices' model, finger width, length and finger count, each with
its bulk on the copy of the other plate as in the driver. Each replica carries the current of the device it copies
without loading the driver, and the bench takes the replicas' channel currents. A 0 V source in a replica's drain
would also carry the displacement current of its junction and gate overlap on every plate edge, 3 to 120 uA on the
schematic against a crossover of 0.001 to 9 uA. The replica sizes are defaults of the deck for the plate load of
``sizes/pump.toml``, ``driver.characterise`` sets them for any other load, and ``tests/test_driver.py`` fails when
they differ from the output devices of ``driver.sizing``. A run in which an output gate does not cross VIN/2 both
ways in the measured period fails, and so does a run on a netlist that lacks one of the gate nets.

The table compares the former bench, which read the output devices' drain currents by instance name, with the
replica bench. Both ran through ``nukta_pump.sim.run`` with the defaults of the deck on 2026-12-23, on the
schematic of ``driver.netlist`` and on the netlist of ``signoff extract signoff/pump.toml driver`` of the same
day. The last two rows are the sign-off tool's own runs of the replica bench on the same day, ``signoff sim
signoff/pump.toml driver_bbm`` with ``--schematic``, with ``--corner tt,ff_hot`` and with ``--corner
fs_cold,ss_cold,sf_cold``. ``nukta_pump.sim.run`` was not run on the extracted driver at the cold corners. In the
sign-off tool's runs there, no output gate crosses VIN/2 in the measured period, so they give no figure and the row
fails. A dash is such a run and an empty cell a run not made. Bold figures miss the row's limit of 10 %.

.. list-table:: Crossover current against the charging current (%)
   :header-rows: 1

   * - bench and netlist
     - tt
     - fs_cold
     - ss_cold
     - sf_cold
     - ff_hot
   * - former bench, schematic
     - 1.90e-5
     - 1.06e-4
     - 2.21e-5
     - 0.00552
     - 0.0237
   * - replica bench, schematic
     - 1.93e-5
     - 1.06e-4
     - 2.27e-5
     - 0.00608
     - 0.0240
   * - replica bench, extracted
     - 1.81
     -
     -
     -
     - 3.62
   * - ``signoff sim``, schematic
     - 1.82e-5
     - 1.06e-4
     - 2.02e-5
     - 0.00608
     - 0.0245
   * - ``signoff sim``, extracted
     - 1.86
     - **-**
     - **-**
     - **-**
     - **107**

On the schematic the two benches agree within 2 % of each other at tt, fs_cold and ff_hot, 3 % at ss_cold and
10 % at sf_cold. A copy of the deck that read the probed drain currents, the replicas' channel currents and the
currents of 0 V sources in the replicas' drains in one run, on the schematic at all five corners on the same day,
gave equal figures from the first two to every printed digit, so the differences come from ngspice's time steps,
which the replicas change. The crossover and the charging current are peaks that the bench samples at steps of up
to 20 ns. With steps of up to 4 ns the two benches agree within 0.5 % except at sf_cold, where they give 0.00706
and 0.00658 %, and the charging current at ff_hot rises from 39 to 52 mA, so the 20 ns steps overstate the row's
figure there.

On the extracted driver at ff_hot the output gates swing only between about -0.1 and 0.34 V in the sign-off
tool's run, against about -VIN to 2 VIN on the schematic. Both devices of each inverter then conduct through most
of the period, and PLATE moves only between 0.22 and 0.30 V. The worse inverter's crossover, 307 uA, exceeds the
slower plate's largest charging current, 286 uA. ``nukta_pump.sim.run`` gives 3.62 % on the same deck and netlist,
and there PLATE falls to 0.02 V. The sign-off tool starts ngspice with settings of its own, among them HSPICE
compatibility, and a driver that only half switches settles differently under the two.

The extracted rows of this table and the two paragraphs above are of the first layout, before its front stages were
sized again. The project's runner now starts with signoff's settings. The resized driver's extracted figures,
0.015 % at sf_cold and 0.020 % at ff_hot among them, are with the other extracted rows in section Hand checks.

In the pump
-----------

The chosen core driven by this schematic from ideal phases with the 0.3 us gap (Sizing of the DT-CCCP core,
section Rerun with the driver's schematic) meets every row of the pump that its bench measures at tt, fs_cold,
sf_cold and ff_hot, but does not start at ss_cold. There the last stage settles after the rise of VIN in a state in
which neither plate swings fully. The former front stages started the pump at all five corners, so the resized ones
set this, and it is the first open item below. The driver's own benches start from an operating point at
VIN = 0.3 V and do not see it. On its own the extracted driver does not start from a rising VIN at more corners
than ss_cold, and with the clock path's phases the blocks connected as the pump do not start in the cold (section
Open items). At ff_hot the driver draws 31.5 uW, most of it while held.

Hand checks
-----------

``tests/test_driver_op.py`` compares two figures with a hand calculation at tt. The plate edges lie within a factor
of two of 0.8 C VIN over the current of each output device at the gate level that the edge bench saw, from
``benches/driver_op.sp``. The gate clock swing is 1.713 VIN against 1.714 VIN for the rail's share of the charge,
2 VIN times the rail capacitance over the rail capacitance plus the series load of boost MIM and pfet gates, with
the rail restored to VIN and kicked by VIN and the clock starting at 0.

On the extracted layout every plate edge row is met at all five corners. The figures are those of
``taskset -c 0-3 signoff run signoff/pump.toml`` of 2026-12-23 (1,061 s on four cores), except the crossover row.
That run measured it in a fixed window that ended at 125 us, before the output gates' fall at sf_cold, where the
plates follow their phases about 16 us late, so it gave no figure there. The window now starts at the first output
gate edge after 85 us, and the row's figures are from ``signoff sim signoff/pump.toml driver_bbm --corner
tt,fs_cold,ss_cold,sf_cold,ff_hot`` of the same day, which met the row at all five corners. Bold figures miss their
row.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - fs_cold
     - ss_cold
     - sf_cold
     - ff_hot
   * - plate rise, 10 to 90 % (us)
     - at most 1
     - 0.092
     - 0.113
     - 0.549
     - 0.995
     - 0.048
   * - plate fall, 90 to 10 % (us)
     - at most 1
     - 0.265
     - 0.638
     - 0.775
     - 0.557
     - 0.219
   * - settled low level, worse plate (% of VIN)
     - at most 5
     - 0.0001
     - 0.18
     - **23.6**
     - **9.17**
     - 0.15
   * - settled high level, worse plate (% of VIN)
     - at least 95
     - 99.99
     - 99.92
     - **94.68**
     - 98.51
     - 99.99
   * - crossover current against the charging current (%)
     - at most 10
     - 0.00004
     - 0.0004
     - 0.0000005
     - 0.015
     - 0.020
   * - gate clock swing (VIN)
     - at least 1.5
     - 1.708
     - **1.353**
     - 1.671
     - 1.514
     - 1.615
   * - gate clock lead on its plate's fall (us)
     - at least 0
     - 0.337
     - 0.440
     - 0.492
     - **-0.788**
     - 0.320
   * - gate clock lag behind its plate's rise (us)
     - at least 0
     - 0.179
     - 0.347
     - 0.704
     - 0.120
     - 0.020
   * - first plate edge after a 10 ms stop (us)
     - at most 1
     - 0.276
     - **1.10**
     - 0.799
     - 0.689
     - **9,892**
   * - power drawn while stopped (nW)
     - at most 1,000 at ff_hot
     - 
     - 
     - 
     - 
     - **91,738**

The level rows miss at ss_cold and sf_cold because a plate has already left its level half a microsecond before
the middle of its edge there, by 71 mV at ss_cold. The gate clock lead at sf_cold and the hold rows at ff_hot
are the schematic's misses, larger after extraction (section Open items). The gate clock swing at fs_cold,
1.353 VIN against 1.678 VIN on the schematic, is new with the layout and has not been studied yet.

Front stages against the extracted nets
---------------------------------------

The first layout of this driver stalled at fs_cold, ss_cold and sf_cold, and at tt its plates followed their
phases 17.5 us late. Its front stages had been sized on the schematic, where their nets carry tens of fF, and
extraction added 40 to 90 fF of wiring and well capacitance to each of them, as read from the extracted netlist of
``signoff extract signoff/pump.toml driver`` of 2026-12-23 (chain ``XN``, every capacitor on the net summed).

.. list-table::
   :header-rows: 1

   * - net
     - extracted wiring and well capacitance (fF)
     - schematic load of the first front stages
   * - ``a0``, ``b0``
     - 43.6, 50.7
     - two 30 fF boost capacitors and two switch gates of ``driver_boost0``
   * - ``oa0``, ``ob0``
     - 41.7, 44.0
     - the 2 um gates of ``driver_inverters0``
   * - ``a1``, ``b1``
     - 88.4, 82.6
     - two 0.30 pF boost capacitors of ``driver_boost1``
   * - ``oa1``, ``ob1``
     - 51.0, 51.6
     - the 20 um gates of ``driver_inverters1``
   * - boosted nodes of ``driver_boost0``
     - 22.6 to 24.7
     - its 30 fF boost capacitors
   * - boosted nodes of ``driver_boost1``
     - 36.9 to 41.2
     - its 0.30 pF boost capacitors

Much of it belongs to the wells and rings that every device needs, which routing cannot remove. A boost stage
shares its kicked capacitor with the node it switches onto, so a 30 fF capacitor against some 60 fF of gate and
wiring gave no boost at all, and the first inverters then ran on rail-level gates. In the extracted run at
sf_cold, the boosted nodes of ``driver_boost0`` followed their kick by only a third of it, and the front stage's
outputs swung between 0.05 and 0.25 V.

The front stages were sized again on the extracted netlist. Each attempt was laid out, extracted with ``signoff
extract`` and run with the edge and gate benches through ``nukta_pump.sim.run`` at the five corners on
2026-12-23. The attempts before the runner took over signoff's ngspice settings (section Rows) ran without them.

.. list-table:: Front-stage attempts on the extracted driver
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - boost capacitors of 0.2 and 1.0 pF, inverters of 4 and 40 um, input inverters of 40 and 20 um, restores
       of 1 um
     - edges at tt, fs_cold and ff_hot, none at ss_cold and sf_cold, where the first inverter stalled on
       boosted levels that decayed from period to period
   * - 2
     - boost capacitors of 0.8 and 1.5 pF, inverters of 10 and 60 um, input pfet of 200 um at L = 0.35 um,
       high-node restores gated by the same side's low node
     - edges at ss_cold and sf_cold, none at fs_cold, where the fast pfets leak the input inverters' output and
       the restores bleed each kick back to VIN before the switch opens
   * - 3
     - as 2 with restores gated by the output again, input inverters of 160 and 80 um at L = 0.5 um
     - no edge at fs_cold; at sf_cold the low node of the last stage's nfet side stopped reaching VSS, which
       weakened the other chain's pfet gates period by period
   * - 4
     - restores of the front high nodes at L = 1 um, the last stage's low-node restore on the nfet side four
       times wider, input inverters of 160 and 120 um
     - edges at all five corners, sf_cold rise 1.11 us and gate clock bench without a third edge there
   * - 5 (kept)
     - as 4 with input inverters of 160 um each and a cross-coupled nfet restore on each front high node
     - edges at all five corners, sf_cold rise 0.995 us, gate clocks at sf_cold swing 1.51 VIN
   * - rejected
     - as 4 with the last stage's high-node restores at L = 0.5 um, or the front restores at L = 0.5 um
     - no better at sf_cold, a negative gate clock lag at ff_hot, or no edge at fs_cold

Some twenty sizings between and around these were run as well. The input inverters are 160 um each because the nfet must switch a boost stage about as soon as the pfet kicks it
at fs_cold. A high-node restore still on while its capacitor is kicked returns the kick to VIN, so the restores
are long, and the cross-coupled nfet, gated by the other side's high node, refills each node at sf_cold, where the
pfets are slowest, and is off once its own side is kicked. The last stage's nfet side restores its low node
through a pfet to VSS gated by the other low node, which is weakest at sf_cold, so it is four times its former
width. Each input inverter now drives 1.6 pF of boost capacitors, and each phase input carries about 1.5 pF of
gate (160 um of each device at L = 0.5 um, by the oxide figures of ``driver.py``) and 0.38 to 0.78 pF of extracted
wiring and well capacitance, against 0.14 pF and 0.16 to 0.55 pF before. The clock path must drive that load.

Layout
------

The layout is drawn by ``nukta_pump/blocks/assembly.py`` from the text that ``driver.netlist(sizes)`` returns, so
a change to the schematic changes the layout with it and LVS holds the two together. ``make all`` writes it to
``build/gds/driver.gds``. Each subcircuit is drawn once, as a cell of the same name, and the level above places
its instances.

.. list-table:: Device mapping
   :header-rows: 1

   * - in the netlist
     - in the layout
   * - nfet with its bulk on VSS
     - ``mosfet`` in a ptap ``guard_ring`` on VSS
   * - nfet with any other bulk
     - ``mosfet`` in a ptap ``guard_ring`` on its bulk, in a ``dnw_wrap`` of its own whose deep n-well is tied to the
       block's deep n-well net (VIN here)
   * - pfet
     - ``mosfet`` in an ntap ``guard_ring`` on its bulk, in an n-well of its own
   * - instance of a subcircuit named ``mim_uU_rR_cC``
     - ``mim_array`` of R rows and C columns of U um units, with a band of two via3 rows, top plate on the first net
   * - instance of a subcircuit named like a split ``df_pair`` (``dfnfet_w4_l1_f4_split_d2``)
     - that ``df_pair``, with a terminal for each pin; the subcircuit must be the text that ``df_pair`` writes, and
       the DNW pin of the nfet form must be on the block's deep n-well net
   * - instance of another subcircuit
     - the cell drawn for that subcircuit

A block names its supplies and its deep n-well net in the call, ``assembly.build(text, top, supplies=("VIN",
"VSS"), deep_well="VIN")``, which ``nukta_pump/build.py`` makes from its ``DRAWN`` table, and these are also the
defaults. A block supplied from VSENSE passes ``supplies=("VSENSE", "VSS"), deep_well="VSENSE"``. A subcircuit that
holds a deep n-well must have the deep n-well net as a pin. The driver's deep n-wells are tied to VIN because no
isolated p-well of the driver holds a bulk above VIN, while a boosted node would float a well up to 2 VIN. The substrate is tied only through the ptap rings on VSS. A device whose
fingers would span more than 24 um is drawn as parallel pieces, each in its own ring, so that no diffusion lies
further from a tap than LU.2 and LU.3 allow. LVS merges the pieces again. The output pfets are drawn as five pieces
of 35 fingers and the output nfets as two of 25.

The devices and instances of a cell stand in a row of columns. Devices and MIM arrays are stacked in a column up
to the height, among one to four times the tallest element, that gives the smallest area, and an instance of a
subcircuit stands alone in its column. The order is improved by moves and swaps of elements while one shortens the
narrow nets. Each terminal runs right on met2, or on its own plate metal for a MIM, to a vertical met3 stripe of
its own beside the column. The stripe rises to a horizontal met2 track of its net, with via2 only where it meets
that track. A track lies just above the columns it spans and clear of every other track, so that a net between
two short columns does not climb over the tallest one. Stripes never cross stripes and tracks never cross tracks.
The ports of a cell are the right-hand ends of their tracks, labelled on met2, and the level above treats them as
the terminals of the instance. No met3 and no met4 other than a MIM's own are drawn over it.

The supplies (VIN and VSS here) and every net on 1,000 um or more of device width get 2 um stripes and 3 um tracks with arrays of vias.
The other nets get 0.4 um stripes and 0.3 um tracks, spaced 0.8 and 1.2 um. Signoff extracts capacitance only
(``parasitics`` is left at ``c``), so the resistance of the mosfet primitive's 0.32 um drain bar and 0.34 um source
bus along the 22 um of an output piece is not in the figures above.

.. list-table:: Sign-off of the layout, ``taskset -c 0-3 signoff run signoff/pump.toml`` of 2026-12-23
   :header-rows: 1

   * - item
     - result
     - time on four cores
   * - size
     - 8,956.1 x 460.0 um, 4.12 mm2
     -
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
     - 300 s
   * - LVS
     - 164 devices and 10 ports match
     - 57 s
   * - extraction
     - 63.2 pF of wiring capacitance
     - 53 s
   * - fault ``unjoined_stripe`` (one stripe of each gate clock left off its track)
     - caught by LVS
     - 60 s
   * - ``make rules``
     - no guard-ring violation
     - 3 s for every GDS in ``build/gds/``

The whole run took 1,061 s on cores 0 to 3, of which 1,000 s were the rows at five corners. The first layout of the
same day took 17 min 14 s on two cores. ``taskset -c 0 signoff extract signoff/pump.toml driver`` alone took 46.5 s in a copy of the tree.

Open items
----------

The resized front stages stop the pump from starting at ss_cold in the driven rerun, from VIN rising to 0.3 V in
10 us with every node at 0 V. The last stage's pfet side then holds its high node below VSS and its nfet side's
low node above it, and the state persists for the whole 6 ms run. It was found on the last run of the day and has
had no attempt yet. On its own, from VIN rising in 10 us with every node at 0 V, the extracted driver does not
reach full plate swing at ss_cold, sf_cold or fs at 85 C, and at typical transistors and -20 C its plates swing but
its gate clocks miss edges. It reaches full swing at tt, fs_cold and ff_hot. These runs of 2026-12-24 used a deck
that is not kept in the tree, with the loads and ideal phases of the edge bench, VIN rising from 0 to 0.3 V in
10 us under ``uic``, and the plates and gate clocks judged from 120 to 200 us.

The blocks connected as the pump (the clock path, this driver extracted, the core with its output capacitor and the
extracted monitor, VINC a separate 0.3 V supply, VREF 0.25 V and a 5 uA load), from VIN and VINC rising in 10 us
with every node at 0 V, do not start at ss_cold, sf_cold or typical transistors at -20 C, and do not regulate at
fs_cold within 5 ms. That run's deck is not kept in the tree either. At fs_cold and sf_cold the clock path does
not divide into this driver's input (section Rows), and at ss_cold and sf_cold the driver alone does not start
from a rising VIN. A power-on start of the driver's own, on its benches as well as in the driven rerun, is the next
step, and the driver stays open until the pump starts at every corner.

The gate clock rows had three attempts. The first attempt swung 1.42 VIN at sf_cold and reached its high level
1.67 us after its plate began to fall. The second widened the low-node restores of the last boost stage from 40 to
200 um, which lifts the swing at sf_cold to 1.55 VIN and the lead to -0.27 us. A width of 400 um gave the same
swing and a lead of -0.13 us on the driver benches, but the core driven by that driver did not start at ss_cold
(``python -m nukta_pump.sizing.driven``), while 100 and 200 um started at both cold corners, so 200 um was kept. The
third held each chain's turn-on edge until the gate clock of its plate was up, through a NAND and a NOR at the
chain's input. That made the lead positive at every corner and for any phase gap, but the turn-on edge then waited
for the whole of the other chain, so the latency at sf_cold grew from 7.3 to 14.8 us, the gate clock's fall at
sf_cold outlasted the plate's high half, and after a 10 ms stop at ss_cold the first edge took 1.23 us and came 50 us
after the release. It was not kept. Sizes tried on the second attempt's circuit, each at sf_cold and ff_hot, did not
clear both rows either. A rail restore of 600 um slowed the plate edges at sf_cold to 1.8 us. A rail of eight
times its load with a longer and wider gate clock pull-down gave a lead of -0.20 us and a lag of -0.15 us at
sf_cold and slowed the plate rise there to 1.17 us. Together with the third attempt's interlock it cleared both
rows at the 0.3 us gap, with 3 ns of lag at ff_hot. A rail inverter of its own and a wider last inverter on the
kick both broke the sf_cold edges.

With the resized front stages the schematic's lag at ff_hot is 0.022 us and its lead at sf_cold -0.21 us, and on
the extracted layout the lead at sf_cold is -0.79 us. The figures below are of the second attempt's front stages.
Two rows stayed open on the second attempt. At sf_cold the gate clock's high level comes 0.27 us late at the bench's
gap, because the last inverter that kicks the rail also kicks the output pfet's boost capacitors and carries about
4.6 times the load of the inverter that turns the other plate's nfet on. The clock path's gap with the light load
of section Rows, 4.4 us at sf_cold, gives a lead of 0.26 us but a swing of only 1.29 VIN, since the rail's restore
window shortens by the gap. At ff_hot the gate clock reaches 90 % of its fall 9 ns before the plate reaches 90 % of
its rise, where both edges take about 60 ns, and the clock path's 24 ns gap there with the light load makes the lead
-0.02 us as well. A wider gap at ff_hot from the clock path, or an interlock late in the chain, is the next step.

The hold rows had three attempts, and are out of reach for this driver. While the pump is stopped every boosted
gate decays towards a rail, and at ff_hot a pfet_01v8_lvt with its gate at its source leaks 48 to 119 nA/um
(the architecture's device figures). After 10 ms the low plate's 8,700 um output pfet has its gate at 0.288 V,
12 mV under its source, where that leakage comes to 0.4 to 1 mA over its width, while the gate of its nfet has
decayed to 0.294 V. The held plate drifts to 80 % of VIN within 1 ms, and the driver draws 94 uW, 94 times the
row. A stop of 100 us still gives a clean first edge at ff_hot, with 46 uW. The first attempt
is the one described above. The second gave the output pfet's boosted gate a restore of L = 2 and 4 um, which left
the decay and the figures as they were (95 and 90 uW), because the boosted node also leaks through the switches
around it. The third put the output pfets' n-wells on the gate clocks, which are high while their plate is low,
for a reverse bulk bias in the held state. The gate clocks decay just as fast, the figures stayed at 94 uW and a
drifted plate, and the plate rise at sf_cold slowed to 3.2 us. Within 1 uW the whole driver may hold no more than
30 to 70 um of such a pfet at a rail, so a held state within the row needs every pfet gate kept beyond its rail
through the stop, which takes a clock. The clock path's divider keeps running on CLK_EXT while the phases are
held, so a refresh clock from it into a small charge pump that keeps the pfet gates boosted is the next attempt.
The running overhead at ff_hot, 12.5 uW, has the same cause.

On the extracted layout the level rows miss at ss_cold and sf_cold and the gate clock swing at fs_cold (section
Hand checks), and none of the three has had an attempt yet.
