Boosted driver
==============

The driver drives the bottom plates of every flying capacitor of one phase, PLATE and PLATEB, from 0 to VIN, and
makes the core's two gate clocks CKG and CKBG, from 0 to about 2 VIN. It follows the boosted driver of "Low-Voltage
DC-DC Converter for IoT and On-Chip Energy Harvester Applications", Section 2.2. Its schematic is written by
``nukta_pump/blocks/driver.py`` from the plate load and the gate clock load of ``sizes/pump.toml``. It has no
layout yet.

Each of its two chains turns one complementary pair of the clock path's break-before-make phases into the boosted
gates of one device of each output inverter, so that the nfet of one plate and the pfet of the other switch on the
same edge. A boost stage kicks one capacitor up and one down and switches its output onto the kicked node, so an
output gate swings from about -VIN to about 2 VIN. The boost capacitors are MIM arrays of three to ten times the
output gate they drive (design review finding 8). Each chain also kicks a rail capacitor of its own from VIN to
about 2 VIN, and a switch from that rail drives its gate clock high one inverter ahead of the plate's fall. The
gate clock falls through an nfet pair whose lower gate is kicked by the plate itself, so it waits for the plate's
rise at every corner (design review finding 14). The last boost stage restores its low nodes through 200 um pfets,
five times the width of the first attempt, because the low level of its outputs sets both the restore of the gate
clock rails and the kick of the last inverters at sf_cold.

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

The rows are the project's own, in ``signoff/pump.toml``. Signoff holds them to the schematic until the layout
exists. The benches drive the driver with ideal break-before-make phases of 25 kHz and a phase gap of 0.3 us, and
load each plate with the 6.72 nF and each gate clock with the 300 pF of boost MIM and 84 pF of pfet gates of
``sizes/pump.toml``. The edge and gate benches find the third period's edges from 85 us, so a latency of up to most
of a half period reads the same edges. The figures below are of ``python -m nukta_pump.blocks.driver --bench
driver_edge --bench driver_bbm --bench driver_power --bench driver_gate --jobs 3 --out build/driver_final`` of
2026-12-23, and of ``--bench driver_hold --set t_hold=100u`` (and ``1m``, ``10m``) for the hold rows. Bold figures miss their row.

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
     - 0.086
     - 0.074
     - 0.441
     - 0.694
     - 0.053
   * - plate fall, 90 to 10 % (us)
     - at most 1
     - 0.221
     - 0.477
     - 0.546
     - 0.428
     - 0.186
   * - settled low level, worse plate (% of VIN)
     - at most 5
     - 0.0001
     - 0.11
     - 0.25
     - 0.11
     - 0.11
   * - settled high level, worse plate (% of VIN)
     - at least 95
     - 99.99
     - 99.99
     - 99.90
     - 99.83
     - 100.0
   * - crossover current against the charging current (%)
     - at most 10
     - 0.00002
     - 0.0001
     - 0.00002
     - 0.0055
     - 0.024
   * - gate clock swing (VIN)
     - at least 1.5
     - 1.713
     - 1.670
     - 1.684
     - 1.548
     - 1.610
   * - gate clock lead on its plate's fall (us)
     - at least 0
     - 0.295
     - 0.351
     - 0.267
     - **-0.270**
     - 0.264
   * - gate clock lag behind its plate's rise (us)
     - at least 0
     - 0.151
     - 0.536
     - 0.401
     - 0.023
     - **-0.009**
   * - first plate edge after a 100 us stop (us)
     - at most 1
     - 0.220
     - 0.465
     - 0.578
     - 0.715
     - 0.266
   * - first plate edge after a 1 ms stop (us)
     - at most 1
     - 0.216
     - 0.736
     - 0.592
     - 0.613
     - **889**
   * - first plate edge after a 10 ms stop (us)
     - at most 1
     - 0.227
     - 0.778
     - 0.586
     - 0.552
     - **9,889**
   * - power drawn in the second half of a 10 ms stop (nW)
     - at most 1,000 at ff_hot
     - 177
     - 614
     - 55
     - 55
     - **93,920**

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
     - 0.42
     - 1.53
     - 3.06
     - 7.32
     - 0.28
   * - running overhead over the plates' C V^2 f (uW)
     - 
     - 2.01
     - 1.16
     - 1.74
     - 1.66
     - 12.52
   * - held pfet gate of the low plate at the end of a 10 ms stop (V)
     - 
     - 0.387
     - 0.393
     - 0.498
     - 0.498
     - 0.288

In the pump the phases come from the clock path, whose least gap between the phases of one plate is much smaller
than 0.3 us at ff_hot and much larger at the cold corners (``benches/clockgen_toggle.sp`` on the clock path
schematic, 2026-12-23). The gate bench was run again at each corner with that gap (``--corner CORNER --set
gap=GAP``), which shows where the gate clock rows stand in the pump.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - fs_cold
     - ss_cold
     - sf_cold
     - ff_hot
   * - clock path's least phase gap (us)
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

In the pump
-----------

The chosen core driven by this schematic from ideal phases with the 0.3 us gap (Sizing of the DT-CCCP core,
section Rerun with the driver's schematic) meets every row of the pump that its bench measures at all five
corners. There the gate clocks reach 0.391 V (1.30 VIN) at sf_cold, against 1.55 VIN on the gate bench, whose load
stands in for the core's boost nodes, and the driver draws 33.5 uW at ff_hot, most of it while held. The driver's
own benches start from an operating point at VIN = 0.3 V, so its start from a rising VIN is seen only in that
rerun, where a driver with 400 um restores in its last boost stage did not start at ss_cold.

Hand checks
-----------

``tests/test_driver_op.py`` compares two figures with a hand calculation at tt. The plate edges lie within a factor
of two of 0.8 C VIN over the current of each output device at the gate level that the edge bench saw, from
``benches/driver_op.sp``. The gate clock swing is 1.713 VIN against 1.714 VIN for the rail's share of the charge,
2 VIN times the rail capacitance over the rail capacitance plus the series load of boost MIM and pfet gates, with
the rail restored to VIN and kicked by VIN and the clock starting at 0.

Open items
----------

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

Two rows stay open on the second attempt. At sf_cold the gate clock's high level comes 0.27 us late at the bench's
gap, because the last inverter that kicks the rail also kicks the output pfet's boost capacitors and carries about
4.6 times the load of the inverter that turns the other plate's nfet on. In the pump the clock path's gap of 4.4 us
at sf_cold gives a lead of 0.26 us, but a swing of only 1.29 VIN, since the rail's restore window shortens by the
gap. At ff_hot the gate clock reaches 90 % of its fall 9 ns before the plate reaches 90 % of its rise, where both
edges take about 60 ns, and the clock path's 24 ns gap there makes the lead -0.02 us as well. A wider gap at ff_hot
from the clock path, or an interlock late in the chain, is the next step.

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
