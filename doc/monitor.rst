Supply monitor
==============

The monitor compares half of VSENSE with the external VREF of 0.25 V and raises PUMP_OFF while VSENSE is above its
rising trip, which stops the pump's clock. It follows the bulk-driven comparator with built-in hysteresis of "Low-Voltage
DC-DC Converter for IoT and On-Chip Energy Harvester Applications", Section 2.4. It is supplied from VSENSE, so it
is unpowered at start-up and PUMP_OFF is then low, which lets the clock run. Its schematic is written by
``nukta_pump/blocks/monitor.py`` from the ``[monitor.*]`` tables of ``sizes/pump.toml``, and its layout is drawn from
that netlist by ``nukta_pump/blocks/assembly.py`` (section Layout).

A divider of two equal nfet diodes, each with its gate, drain and bulk tied together in a p-well of its own, holds
VDIV at half of VSENSE, and two gate-tied-bulk pfet diodes beside them carry it at fs_cold. A MIM of 7.5 um by 7.5
um from VSENSE to VDIV evens the divider's capacitance, so that VDIV follows a step of the supply at once. VDIV and
VREF sit on the bulks of the input pair, an nfet pair with each device in its own p-well (``df_pair`` in its split
form), whose gates share node B and whose sources share a tail. A replica branch, a pfet diode over an nfet diode
with its bulk on VREF, sets B, and the loads and the pair are copies of that branch, so the drains D1 and D2 follow B
at every corner and the pfet loads sit between triode and starvation. nfets with their gates on VSENSE and L = 20
um, under the replica and under the pair, limit the current at ff_hot.

Every ratio is a count of equal fingers, because the kit's model bins differ in threshold by more than the
hysteresis: a mirror at fifteen sixteenths of its load's width per finger put the trips 22 mV above the middle of
the window. The load of the VREF side (D1, eighteen fingers) mirrors its current into the VDIV side (D2) through
seventeen, and while the output is low two switched fingers add theirs, so the trips lie one eighteenth either side
of the balance and the hysteresis is set by the finger count rather than by the match of a cross-coupled pair. A
second stage compares D2 against D1 through a copy of each side's load, four fingers each, the D1 copy into an nfet
mirror on VSS, so it balances where D2 meets D1 at every corner and its low level sits on VSS. Two inverters drive
PUMP_OFF, the last with a 60 um nfet against an 8 um by 6 um pfet, so that PUMP_OFF leans low while the supply is
low. While VSENSE is low, a detector (a leaking pfet against a long nfet) holds the second stage and the mirror
low.

Divider
-------

The divider is a static stack and needs no clock. The paper's switched-capacitor divider would need a clock from the
VINC domain and a booster into the VSENSE domain, and its ratio moved by 92 to 224 mV after extraction in the paper
(Section 2.3). A static stack of two equal diodes divides by two by symmetry at any current, so its accuracy rests on
matching, and its power at ff_hot and its settling at the cold corners follow from the diode form alone. The plan's
stack of long pfets cannot serve both: a pfet diode at 0.25 V carries 0.76 pA at sf_cold and 25.7 nA at ff_hot,
while the input well draws about 1 nA from VDIV at tt. The gate-tied-bulk nfet carries the least spread of the four
forms.

.. list-table:: Current of one diode at W = 4 um, L = 4 um and 0.25 V (pA), ``python -m nukta_pump.blocks.monitor
   --out build/divider --csv doc/runs/monitor_divider.csv`` of 2026-12-24
   :header-rows: 1

   * - form
     - tt
     - fs_cold
     - ss_cold
     - ff_hot
     - sf_cold
   * - nfet, bulk on the source
     - 1,570
     - 76.8
     - 103
     - 13,820
     - 616
   * - nfet, bulk on the gate (chosen)
     - 8,834
     - 761
     - 981
     - 53,360
     - 4,728
   * - pfet, bulk on the source
     - 1,557
     - 3,838
     - 6.85
     - 65,190
     - 1.35
   * - pfet, bulk on the gate
     - 7,857
     - 18,640
     - 129
     - 172,100
     - 61.6

The nfet stack draws 53 nA at ff_hot, 27 nW of the 300 nW budget, and carries 0.76 nA at fs_cold, where its
diodes present about 30 MOhm each to VDIV, so the pfet diodes of W = 1 um beside it carry VDIV there.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - meaning
   * - VSENSE
     - supply and input
     - 0 to 0.6 V
     - the sensed output VOUT, joined to it at the level above; also the monitor's supply
   * - VREF
     - input
     - 0.25 V
     - external reference; it drives bulks and gates only, and the p-wells on it draw tens of pA
   * - PUMP_OFF
     - output
     - 0 or VSENSE
     - high stops the pump's clock; drives the clock path's plain PUMP_OFF gate at 0.3 V
   * - VSS
     - supply
     - 0 V
     - ground and substrate

Conditions
----------

The benches are ``benches/monitor_trip.sp`` (bench ``trip``) and ``benches/monitor_delay.sp`` (bench ``delay``), on
the netlist that signoff extracts from the layout, at the five corners of ``signoff/monitor.limits.toml``. VREF is
0.25 V from a source. PUMP_OFF is loaded with the kit devices of the clock path's plain PUMP_OFF gate at the sizes
of ``[clockgen.plain]`` (an nfet of 4 um by 0.5 um and forty pfet fingers of 2 um by 0.5 um on a 0.3 V VINC), since
the clock path has no layout to extract yet. The trip bench ramps VSENSE from 0 V to 0.6 V and back to 0.4 V at 0.1
V/ms and reads PUMP_OFF crossing half of VSENSE. The delay bench finds the rising trip on a ramp, comes up again at
0.1 V/ms to 10 mV under it, holds 300 us and steps in 10 ns to 10 mV over it. A PUMP_OFF that is high before the
step gives no figure.

Rows
----

The first six rows are the specification's, the rest the project's own in ``signoff/monitor.toml``. The figures are
from ``signoff run signoff/monitor.toml`` of 2026-12-24 on the extracted monitor, mismatch rows over samples
1 to 20 at tt, and the delays at tt, fs_cold and ff_hot from the same run's logs, since the row gives no value while
ss_cold has none. Bold figures miss their row, and every miss stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - fs_cold
     - ss_cold
     - sf_cold
     - ff_hot
   * - rising trip (V)
     - at most 0.55
     - 0.515
     - 0.516
     - 0.433
     - 0.427
     - 0.518
   * - falling trip (V)
     - at least 0.45
     - 0.482
     - 0.484
     - **0.445**
     - **0.438**
     - 0.503
   * - hysteresis (mV)
     - 10 to 40
     - 33.0
     - 32.4
     - **-12.3**
     - **-11.1**
     - 14.7
   * - power at VSENSE = 0.5 V (nW)
     - at most 300
     - 62.0
     - 23.0
     - 2.6
     - 4.3
     - 260.2
   * - decision delay (us)
     - at most 5
     - **8.25**
     - **11.8**
     - **no edge**
     - **no edge**
     - 3.21
   * - PUMP_OFF before the falling trip on the way up (mV)
     - at most 30
     - 3.0
     - 24.6
     - **445**
     - **335**
     - 4.9
   * - VSENSE less PUMP_OFF while high (mV)
     - at most 50
     - 0.07
     - 0.01
     - 4.3
     - **167**
     - 0.29

.. list-table:: Mismatch at tt, 20 samples
   :header-rows: 1

   * - row
     - limit
     - least
     - greatest
   * - rising trip (V)
     - at most 0.55
     - 0.495
     - 0.528
   * - falling trip (V)
     - at least 0.45
     - 0.460
     - 0.496
   * - hysteresis (mV, design review case 13)
     - 10 to 40
     - 30.1
     - 36.4

The fault ``stuck_hysteresis_switch`` of ``signoff/monitor.toml`` ties the gate of the hysteresis switch to VSENSE.
In the same run it took the hysteresis over mismatch to 5.4 to 7.3 mV, which the row catches. That residue is the
comparator's lag on the 0.1 V/ms ramp.

Checks against a second simulation
----------------------------------

``tests/test_monitor.py`` runs the schematic at tt. Raising VREF from 0.25 to 0.26 V moves both trips by 20 mV
within 3 mV, twice the step, as the divide-by-two asks (19.9 mV each at the committed sizes). The trip bench's power
figure, 62.2 nW, agrees within 10 % with the supply current of an operating point at VSENSE = 0.5 V, 58.3 nW in
either state. The lower diode of the divider carries 8.80 nA in the monitor, within 5 % of the 8.83 nA that the
characterisation deck gives one diode of its size at 0.25 V.

Crossings
---------

The trip bench was run once at the crossings outside the five corners; ``doc/crossings.rst`` gives the table.

Layout
------

``python -m nukta_pump.build`` draws the monitor from its netlist with ``assembly.build(text, "monitor", ("VSENSE",
"VSS"), "VSENSE", ratio=3, weights=WEIGHTS)``: every nfet whose bulk moves sits in a p-well of its own inside a deep
n-well tied to VSENSE, its highest node, every pfet in an n-well of its own, and the input pair is drawn as a split
``df_pair``. Among column heights of one to twelve times the tallest element, the drawing of least area whose
outline is at most three times as long as it is wide is kept, and D2 and OUT weigh four times in the ordering, since
their capacitance sets the delay. In the signoff run above the monitor passed DRC in the kit's KLayout deck and in
Magic's full rules and LVS, and measured 390 by 151 um (58,710 um2, ratio 2.59). ``signoff extract`` of the same
layout gives 106 fF of wiring on D2, 115 fF on OUT and 79 fF on SENSE.

Open items
----------

- ss_cold and sf_cold. A pfet_01v8_lvt carries picoamperes below about 0.45 V of Vsg at -20 C there, so every pfet
  of the comparator but the output's is starved. While VSENSE is still low, VREF forward-biases the input and
  replica wells and lifts B, D1 and OUT, which the picoampere currents do not pull back, so PUMP_OFF rises near
  0.43 V on the way up and stays high until the falling trip. In a pump this would stop the clock at about 0.43 V
  until the output had drooped, so start-up at these corners waits on the monitor. The delay step gets no edge
  within 100 us, and at sf_cold the output pfet holds PUMP_OFF 167 mV under VSENSE.
- Delay at tt and fs_cold. After the step D2 reaches D1 in about 3 us, and OUT then slews on the second stage's
  small error current for another 5 us before the hysteresis switch turns and the decision regenerates. A second
  stage of twice the current gave 8.9 us, a weaker switch 10.1 us, and more current at tt is held back by the
  limiters, whose current at ff_hot, 260 of 300 nW, is about eleven times that at fs_cold.

Attempts
--------

Attempts 1 to 6 ran the schematic at the five corners through ``nukta_pump.sim`` with scripts kept outside the tree,
on 2026-12-23 and 2026-12-24; attempts 7 to 9 are ``signoff run signoff/monitor.toml`` on the extracted layout of
the day.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - nfet pair on VSENSE gates with a tail on VSENSE, gate-tied-bulk pfet mirror, second stage on VSS
     - tt only; the loads starve at sf_cold and sit in triode at ff_hot, where the first stage has no gain
   * - 2
     - second stage comparing D2 against D1, skewed output inverters
     - tt and fs_cold trip (0.523/0.483 and 0.529/0.491 V); ss, sf and ff_hot do not; PUMP_OFF glitches at
       start-up at every corner
   * - 3
     - pair without a tail, sources on VSS
     - 580 nA at ff_hot and no gain there
   * - 4
     - replica-biased pair and plain pfet loads, limiters on VSENSE, low-supply detector, one-sided hysteresis
     - schematic meets every row at tt and ff_hot; ss and sf_cold trip falsely near 0.38 V
   * - 5
     - symmetric hysteresis, a 128 um2 pair drawn as a split ``df_pair``, layout
     - the extracted monitor lags the ramp: 70.6 mV of hysteresis at tt (36 mV at 0.01 V/ms) and no delay edge
   * - 6
     - gate-tied-bulk pfets in place of the plain loads, on the schematic
     - tt delay 2.4 us, but fs_cold delay 6.0 us and ss and sf_cold still trip falsely
   * - 7
     - loads of eight 6.4 um fingers at L = 2 um, hysteresis set by width, second stage at a quarter of the replica,
       L = 20 um limiters
     - tt delay 8.37 us, fs_cold 15.8 us; one tt mismatch sample 0.4 mV over 0.55 V; copies in another model bin
       than their original had put 20 to 40 mV of offset into the comparator
   * - 8
     - pfet diodes beside the divider, replica at a quarter of a side, pair at L = 1.5 um, sixteen-finger loads,
       longer detector nfet and output pfet, D2 and OUT weighted in the layout
     - tt delay 5.68 us, fs_cold 7.85 us, fs_cold start-up 23.5 mV; rising trip over mismatch up to 0.556 V, the
       mirror at fifteen sixteenths of its load's width being in effect near one
   * - 9
     - second stage against D1 through a load copy and an nfet mirror on VSS, ratios by finger count, eighteen-finger
       loads, compensation MIM on the divider
     - the figures of section Rows: every row met at tt, fs_cold and ff_hot but the delay, every mismatch row met;
       sixteen-finger loads gave 41.1 mV of hysteresis in one sample, twenty 11.1 mV at ff_hot
