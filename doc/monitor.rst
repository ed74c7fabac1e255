Supply monitor
==============

The monitor compares half of VSENSE with the external VREF of 0.25 V and raises PUMP_OFF while VSENSE is above its
rising trip, which stops the pump's clock. It follows the bulk-driven comparator with built-in hysteresis of "Low-Voltage
DC-DC Converter for IoT and On-Chip Energy Harvester Applications", Section 2.4. It is supplied from VSENSE, so it
is unpowered at start-up and PUMP_OFF is then low, which lets the clock run. Its schematic is written by
``nukta_pump/blocks/monitor.py`` from the ``[monitor.*]`` tables of ``sizes/pump.toml``, and its layout is drawn from
that netlist by ``nukta_pump/blocks/assembly.py`` (section Layout).

A divider of two equal nfet diodes, each with its gate, drain and bulk tied together in a p-well of its own, holds
VDIV at half of VSENSE. VDIV and VREF sit on the bulks of the input pair, an nfet pair with each device in its own
p-well (``df_pair`` in its split form), whose gates share node B and whose sources share a tail. A replica branch, a
pfet diode over an nfet diode with its bulk on VREF, sets B, and the loads and the pair are copies of that branch, so
the drains D1 and D2 follow B at every corner and the pfet loads sit between triode and starvation. nfets with their
gates on VSENSE and L = 20 um, under the replica and under the pair, limit the current at ff_hot. The load of the
VREF side (D1) mirrors its current into the VDIV side (D2) at fifteen sixteenths of its width, and while the output
is low a switched finger of the load adds one eighth, so the trips lie one sixteenth either side of the balance and
the hysteresis is set by the ratio of widths rather than by the match of a cross-coupled pair. A second stage
compares D2 against a quarter of the replica current: its pfet is a copy of the load and its nfet the same copy of
the replica nfet, each at the L of the device it copies, so the stage balances where D2 meets D1. Copies keep their
original's width per finger, because the kit's model bins differ in threshold by more than the hysteresis. Two
inverters drive PUMP_OFF, the last with a 60 um nfet against an 8 um by 2 um pfet, so that PUMP_OFF leans low
while the supply is low. Below about 0.3 V of VSENSE a detector (a leaking pfet against a long nfet) holds the second
stage and the mirror low.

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
   --out build/divider --csv doc/runs/monitor_divider.csv`` of 2026-12-23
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

The chosen stack draws 53 nA at ff_hot, 27 nW of the 300 nW budget, and still carries 0.76 nA at fs_cold, where
its diodes present about 30 MOhm each to VDIV.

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
from ``signoff run signoff/monitor.toml`` of 2026-12-23 on the extracted monitor, mismatch rows over samples 1 to 20
at tt. Bold figures miss their row, and every miss stands in ``signoff/pending``.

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
     - 0.538
     - 0.540
     - **0.560**
     - **0.557**
     - 0.536
   * - falling trip (V)
     - at least 0.45
     - 0.506
     - 0.507
     - 0.480
     - 0.472
     - 0.515
   * - hysteresis (mV)
     - 10 to 40
     - 32.0
     - 32.7
     - **79.8**
     - **85.1**
     - 21.3
   * - power at VSENSE = 0.5 V (nW)
     - at most 300
     - 56.2
     - 20.3
     - 2.3
     - 4.0
     - 265.6
   * - decision delay (us)
     - at most 5
     - **8.37**
     - **15.8**
     - **no edge**
     - **no edge**
     - 2.29
   * - PUMP_OFF before the falling trip on the way up (mV)
     - at most 30
     - 3.4
     - **30.7**
     - **480**
     - **472**
     - 11.7
   * - VSENSE less PUMP_OFF while high (mV)
     - at most 50
     - 0.37
     - 1.10
     - 0.03
     - 0.05
     - 1.67

.. list-table:: Mismatch at tt, 20 samples
   :header-rows: 1

   * - row
     - limit
     - least
     - greatest
   * - rising trip (V)
     - at most 0.55
     - 0.521
     - **0.5504** (sample 17)
   * - falling trip (V)
     - at least 0.45
     - 0.488
     - 0.521
   * - hysteresis (mV, design review case 13)
     - 10 to 40
     - 27.4
     - 34.0

The fault ``stuck_hysteresis_switch`` of ``signoff/monitor.toml`` ties the gate of the hysteresis switch to VSENSE.
In ``signoff run signoff/monitor.toml --only faults`` of 2026-12-23 it took the hysteresis over mismatch to 5.9 to
7.9 mV, which the row catches. That residue is the comparator's lag on the 0.1 V/ms ramp.

Checks against a second simulation
----------------------------------

``tests/test_monitor.py`` runs the schematic at tt. Raising VREF from 0.25 to 0.26 V moves both trips by 20 mV
within 3 mV, twice the step, as the divide-by-two asks. The trip bench's power figure agrees within 10 % with the
supply current of an operating point at VSENSE = 0.5 V in either state (17.3 and 17.9 nW against 17.9 nW on the
ramp, at the first sizes of this block). The lower diode of the divider carries within 5 % of the current that the
characterisation deck gives one diode of its size at 0.25 V.

Crossings
---------

The trip bench was run once at the crossings outside the five corners; ``doc/crossings.rst`` gives the table.

Layout
------

``python -m nukta_pump.build`` draws the monitor from its netlist with ``assembly.build(text, "monitor", ("VSENSE",
"VSS"), "VSENSE", ratio=3)``: every nfet whose bulk moves sits in a p-well of its own inside a deep n-well tied to
VSENSE, its highest node, every pfet in an n-well of its own, and the input pair is drawn as a split ``df_pair``.
Among column heights of one to twelve times the tallest element, the drawing of least area whose outline is at most
three times as long as it is wide is kept. In the signoff run above the monitor passed DRC in the kit's KLayout deck
and in Magic's full rules and LVS, measured 382 by 149 um (56,859 um2, ratio 2.57) and carried 112 fF of wiring on
D2 and 125 fF on OUT.

Open items
----------

- ss_cold and sf_cold. A pfet_01v8_lvt carries picoamperes below about 0.45 V of Vsg at -20 C there, so every pfet
  of the comparator but the output's is starved. The comparator then lags the 0.1 V/ms ramp by tens of mV both ways,
  has no edge within 100 us of the delay step, and, while VSENSE is still low, VREF forward-biases the input and
  replica wells and lifts B, D1 and OUT, which the picoampere currents do not pull back before the trip.
- Delay at tt and fs_cold. D2 slews on the small error current of a 10 mV step while the limiters hold the current
  at tt and fs_cold to about a tenth of its ff_hot value, where the power row is close.
- The rising trip sits about 22 mV above the middle of the window at tt, so one mismatch sample in 20 lands 0.4 mV
  over 0.55 V.

Attempts
--------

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
     - the figures of section Rows; copies in another model bin than their original had put 20 to 40 mV of offset
       into the comparator
