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
rise at every corner (design review finding 14).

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
from the layout. The schematic figures below are of ``python -m nukta_pump.blocks.driver --bench driver_edge --bench driver_bbm
--bench driver_power --bench driver_gate --jobs 4 --out build/driver_final`` of 2026-12-23, at the committed plate
load, and of the same command with ``--bench driver_hold --set t_hold=10m`` for the hold rows. Bold figures miss
their row.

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
     - 0.069
     - 0.704
     - 0.760
     - 0.053
   * - plate fall, 90 to 10 % (us)
     - at most 1
     - 0.221
     - 0.477
     - 0.677
     - 0.407
     - 0.185
   * - crossover current against the charging current (%)
     - at most 10
     - 0.00002
     - 0.00007
     - 0.00009
     - 0.0008
     - 0.023
   * - gate clock swing (VIN)
     - at least 1.5
     - 1.713
     - 1.679
     - 1.674
     - **1.415**
     - 1.534
   * - gate clock lead on its plate's fall (us)
     - at least 0
     - 0.281
     - 0.346
     - 0.108
     - **-1.673**
     - 0.276
   * - gate clock lag behind its plate's rise (us)
     - at least 0
     - 0.151
     - 0.551
     - 0.411
     - 0.146
     - 0.0089
   * - first plate edge after a 10 ms stop (us)
     - at most 1
     - 0.229
     - 0.734
     - 0.570
     - 0.630
     - **9,889**
   * - power drawn while stopped (nW)
     - at most 1,000 at ff_hot
     - 182
     - 619
     - 55
     - 55
     - **93,880**

The settled plate levels lie within 0.11 % of the rails at every corner. The driver's own power while running, over
the plates' C V^2 f, is 1.5 to 2.0 uW at the cold corners and tt and 12.4 uW at ff_hot.

On the extracted layout the front stages of each chain stall at the three cold corners, so no plate edge is made
there. The figures are those of ``taskset -c 4,5 signoff run signoff/pump.toml`` of 2026-12-23. A dash is a run in
which a measure found no edge. The crossover row cannot be measured on
the extracted netlist, because its bench probes the output devices by instance name. Bold figures miss their row.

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
     - 0.269
     - **-**
     - **-**
     - **-**
     - 0.081
   * - plate fall, 90 to 10 % (us)
     - at most 1
     - **4.34**
     - **-**
     - **-**
     - **-**
     - 0.336
   * - latency from the late phase to the plate (us)
     -
     - 17.5
     - -
     - -
     - -
     - 1.90
   * - gate clock swing (VIN)
     - at least 1.5
     - **-**
     - **-**
     - **-**
     - **-**
     - **1.007**
   * - gate clock lead on its plate's fall (us)
     - at least 0
     - **-**
     - **-**
     - **-**
     - **-**
     - 0.287
   * - gate clock lag behind its plate's rise (us)
     - at least 0
     - **-**
     - **-**
     - **-**
     - **-**
     - **-0.454**
   * - first plate edge after a 10 ms stop (us)
     - at most 1
     - **1.36**
     - **-**
     - **-**
     - **-**
     - **9,901**
   * - power drawn while stopped (nW)
     - at most 1,000 at ff_hot
     -
     -
     -
     -
     - **92,813**

At tt the plates follow their phases 17.5 us late, so the level rows sample each plate in the wrong state. The
cause is the capacitance of the nets between the chain's first stages (``a0`` to ``ob1`` of ``driver_chain`` and
the boosted nodes of ``driver_boost0`` and ``driver_boost1``). Their schematic loads are tens of fF, and the
extraction adds the following, as read from ``build/signoff/pump/netlists/driver.spice`` of the same run (chain
``XN``, summed over every capacitor on the net).

.. list-table::
   :header-rows: 1

   * - net
     - extracted wiring and well capacitance (fF)
     - schematic load it adds to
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

A large part of it belongs to the wells and rings that every device needs, which the schematic does not count.
The n-well of a pfet on a signal net (the inverters' bulks lie on each other's outputs) and its ntap ring load that
net, and the pfets of ``driver_boost0`` put two such wells on each boosted node. Routing cannot remove these.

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
     - ``mosfet`` in a ptap ``guard_ring`` on its bulk, in a ``dnw_wrap`` of its own whose deep n-well is tied to VIN
   * - pfet
     - ``mosfet`` in an ntap ``guard_ring`` on its bulk, in an n-well of its own
   * - instance of a subcircuit named ``mim_uU_rR_cC``
     - ``mim_array`` of R rows and C columns of U um units, with a band of two via3 rows, top plate on the first net
   * - instance of another subcircuit
     - the cell drawn for that subcircuit

The deep n-wells are tied to VIN because no isolated p-well of the driver holds a bulk above VIN, while a boosted
node would float a well up to 2 VIN. The substrate is tied only through the ptap rings on VSS. A device whose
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

VIN, VSS and every net on 1,000 um or more of device width get 2 um stripes and 3 um tracks with arrays of vias.
The other nets get 0.4 um stripes and 0.3 um tracks, spaced 0.8 and 1.2 um. Signoff extracts capacitance only
(``parasitics`` is left at ``c``), so the resistance of the mosfet primitive's 0.32 um drain bar and 0.34 um source
bus along the 22 um of an output piece is not in the figures above.

.. list-table:: Sign-off of the layout, ``taskset -c 4,5 signoff run signoff/pump.toml`` of 2026-12-23
   :header-rows: 1

   * - item
     - result
     - time on two cores
   * - size
     - 8,570.6 x 460.0 um, 3.94 mm2, of which 1.01 mm2 is MIM
     -
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
     - 179 s
   * - LVS
     - 156 devices and 10 ports match
     - 38 s
   * - extraction
     - 59.5 pF of wiring capacitance
     - 35 s
   * - fault ``unjoined_stripe`` (one stripe of each gate clock left off its track)
     - caught by LVS
     - 42 s
   * - ``make rules``
     - no guard-ring violation
     - 3 s for every GDS in ``build/gds/``

The whole run took 17 min 14 s on cores 4 and 5, of which 992 s were the rows at five corners.
``taskset -c 4,5 signoff extract signoff/pump.toml driver`` alone took 38 s and 288 MB.

Open items
----------

At sf_cold the weak pfets kick the gate clock rails slowly. The gate clocks then swing only 1.42 VIN and reach
their high level 1.7 us after the plate has begun to fall, against the bench's phase gap of 0.3 us. At ff_hot a stopped driver leaks once its boosted output gates decay towards VIN:
the output pfet gate falls to about 0.40 V within 100 us, that pfet alone carries 72 uA, and the held low plate
drifts to 80 % of VIN, so the first edge after a long stop is no edge at all. A slow refresh of the boosted gates
while stopped, or a held state that keeps the output devices off without them, is the next attempt. The lag at
ff_hot, 9 ns, is about one step of the bench. The driver's latency at sf_cold grew from 5.68 to 7.68 us with the
gate clocks. The start-up bench's conditions and the core's reruns take that latency and the plate edges of this
driver, but the bench still makes the gate clocks ideal, and the core has not yet run with the driver's schematic
in place of the bench's clocks. The drawn driver misses the edge and gate clock rows at every corner but ff_hot,
because the nets of its front stages carry more wiring and well capacitance than those stages can drive at 0.3 V
(see Rows). Their schematic needs margin for that capacitance before the cold corners can be met.
