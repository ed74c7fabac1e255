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

The rows are the project's own, in ``signoff/pump.toml``. Signoff holds them to the schematic until the layout
exists. The figures below are of ``python -m nukta_pump.blocks.driver --bench driver_edge --bench driver_bbm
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

Open items
----------

At sf_cold the weak pfets kick the gate clock rails slowly. The gate clocks then swing only 1.42 VIN and reach
their high level 1.7 us after the plate has begun to fall, against the bench's phase gap of 0.3 us. At ff_hot a stopped driver leaks once its boosted output gates decay towards VIN:
the output pfet gate falls to about 0.40 V within 100 us, that pfet alone carries 72 uA, and the held low plate
drifts to 80 % of VIN, so the first edge after a long stop is no edge at all. A slow refresh of the boosted gates
while stopped, or a held state that keeps the output devices off without them, is the next attempt. The lag at
ff_hot, 9 ns, is about one step of the bench. The driver's latency at sf_cold grew from 5.68 to 7.68 us with the
gate clocks. The start-up bench's conditions and the core's reruns take that latency and the plate edges of this
driver, but that bench still makes the gate clocks ideal. The core driven by this schematic is given in Sizing of
the DT-CCCP core, section Rerun with the driver's schematic. It meets every row of the pump that its bench
measures, while its gate clocks reach only 1.10 VIN at sf_cold and its held leakage takes the input power at ff_hot
to 34.7 uW.
