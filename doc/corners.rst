Corners
=======

The lane is signed off at the three locked corners: tt (0.7 V, 25 C), ss
(0.665 V, 125 C, resistors and capacitors 20 % high) and ff (0.735 V, -40 C,
resistors and capacitors 20 % low). The slow corner is hot and the fast corner
cold because on this kit a ring at ss runs slower at 125 C than at -40 C. This
document collects what was run beyond those three points: the leaf blocks at the
crossings of the specification's ranges, the lane at ss with every wire load
doubled, the lane from eight start phases, and the lane with the supply 2 % low
after training. None of these runs is part of CI. Each table below is written
by the command named in its first line, and its figures come from the schematic
unless the table says otherwise.

Crossed corners
---------------

Each crossing is a locked corner with some settings moved after its header
(``scripts/corner.py``):

================  ============  ==========================================
crossing          base corner   moved
================  ============  ==========================================
ss_cold           ss            -40 C
ff_hot_low        ff            125 C and 0.665 V
ss_passives_low   ss            resistors and capacitors 20 % low
ff_passives_high  ff            resistors and capacitors 20 % high
ss_wire2          ss            every wire load doubled
================  ============  ==========================================

``make crossed`` runs every leaf block's own bench at the locked corners and at
the crossings, and the offset bench's eight seeds at the crossings, and holds each
figure against the block's budget in the architecture. Power is judged at tt
only, where the budgets are set.

.. include:: corners_table.rst

The table is from a run on the junction-loaded circuits before the charge
pump moved to its larger currents and before the gear timer was added, so its
pump rows are of the earlier pump. Both blocks were run again by hand at every
case with ``scripts/crossed.py``, the gear timer on the circuits of commit
bb4b416 and the pump on those of commit 47dc9e5 (the pump's
pulse mismatch and power at tt, ss and ff as well by ``scripts/crossed.py
--benches pd_cp,pd_cp_pulse``), and their figures are below the list. ss_wire2
is not a crossing of the specification's ranges but its stretch point, run here
so that every block is seen there too. What missed, and what became of it:

* The CTLE's peaking leaves its 7 to 9 dB at four crossings (9.73 dB at
  ss_cold, 6.72 dB at ff_hot_low with a 0.42 V input, 5.01 dB at
  ss_passives_low, 11.61 dB at ff_passives_high), because at 4 GHz the boost is
  1 + gm*Rs/2 and gm*Rs follows process, temperature and the resistors. Three
  designs with a constant-gm or a shared tail were run at every point and none
  was kept (design notes, CTLE boost across the crossings). Listed.
* The detector and pump bench stopped at ff and at ss_cold in its static
  sweeps, which lost their operating point with the pump's new replica. Those
  sweeps were taken out after this run, because the pulse bench now judges the
  mismatch and the characterisation gives Icp, and the bench as committed ran at
  tt, ff and ss_cold in about a minute each with its power met.
* At ss_wire2 the slicer's clock to Q is 36.5 ps against 35 ps, and the
  divider's output delay 60.7 to 63.3 ps against the 10 to 60 ps window of the
  old deserialiser bench. The deserialiser on the real divider makes no error
  there. Listed. The earlier pump's mismatch with the pulse, 5.69 % there, is
  2.89 % with the pump at its new currents.

The gear timer at every case, with ``gear_at`` at its reset code 1:

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 15 15

   * - Case
     - ``track`` after the first edge, eight phases (UI)
     - Static 1, static 0, idle line, preamble in preset
     - ``track_force`` to ``track`` (ps)
     - Power (mW)
   * - tt
     - 10.36 to 12.11
     - no start in all four
     - 14.6
     - 0.0095
   * - ss
     - 10.57 to 12.32
     - the idle line starts it
     - 21.5
     -
   * - ff
     - 10.20 to 11.95
     - the idle line starts it
     - 10.4
     -
   * - ss_cold
     - 10.50 to 12.25
     - no start in all four
     - 18.5
     -
   * - ff_hot_low
     - 10.30 to 12.05
     - no start in all four
     - 12.9
     -
   * - ss_passives_low
     - 10.48 to 12.23
     - no start in all four
     - 18.5
     -
   * - ff_passives_high
     - 10.25 to 12.01
     - the idle line starts it
     - 11.7
     -
   * - ss_wire2
     - 10.58 to 12.33
     - the idle line starts it
     - 27.3
     -

A preamble with one doubled bit between the start and ``track``, at gear code
3, clears ``run`` at every case, and ``track`` then rises 8.0 UI later than on
the whole preamble (two half-rate cycles for the equal pair and two for the
new start).

On the idle line the bench's slicers, which carry no mismatch, alternate their
decisions every cycle, and where D0 and D180 alternate in antiphase the pattern
passes the start rule as the preamble does (design notes, Gear timer). Which
cases meet that pattern follows the slicers' metastable decisions: ss started
in this run and did not before the timer learnt to clear. The far end holds a
static level before the preamble, so this is not a condition of use, and it is
listed.

The charge pump at its new currents (44 + 3.5 x code uA, a third at tracking
gain) gives a worst pulse mismatch over codes 7 and 15 and tracking gain at
``ctrl`` 0.25 and 0.44 V of 2.68, 2.88 and 2.69 % at tt, ss and ff. At the crossings it is at most 4.37 %
(ss_passives_low, code 15 at 0.44 V) and 2.89 % at ss_wire2, from the pump's
own runs by hand before commit 77b6032.

The offset bench's eight seeds give 4.72, 5.13, 2.90, 1.38 and 4.83 mV at
ss_cold, ff_hot_low, ss_passives_low, ff_passives_high and ss_wire2, against
8 mV. The mismatch of the earlier charge pump, measured with the pulse at
``ctrl`` 0.25 V less and 0.44 V plus the pump's Icp*R jump, was at most 4.63 %
(ff_passives_high) at the corners and crossings. The earlier rows of this list
(the centring DAC at ss_cold, the slicer's trim range at ff_passives_high and the
offset bench at ss_cold) are met on this design.

Doubled wire loads
------------------

Nothing analog is drawn yet, so every wire load doubled stands in for the
layout. ``make wires`` runs the whole lane bench at ss twice, with the wire loads
as estimated and with every one doubled: characterisation, training on the
model, the model's lock sweep, and the transistor lane on the codes the logic
found.

.. include:: wires_table.rst

The table and the text below it are from the design before junction capacitance
was added, and ``make wires`` has not been run again. A lane bench run by hand
at ss with doubled wire loads on the junction-loaded circuits made no error in
160 bits, with the VCO 0.06 MHz off 4 GHz at ``preset``, a loop delay of
1.69 UI and the model's lock at 25.3 UI. The sign-off run's stretch row gives
the committed figure.

Doubling every wire load takes a quarter off the VCO's top frequency (6.12 to
4.56 GHz, band 15 at 0.55 V), moves the trained band from 9 to 14 and adds a
third of a UI to the loop delay (1.22 to 1.55 UI, over the plan's 1.5 UI). The
eye at the slicers hardly moves (281 and 280 mV, 0.85 UI both), and the model's
worst lock time over the phase steps rises from 23.7 to 24.5 UI. The lane locks
in 18.8 UI but loses 9 of 160 bits in the D180 deserialiser, whose C2MOS flops
race there, so the stretch row for doubled wire loads is not met. The design
notes record the five attempts (Deserialiser clocks at ss with doubled wire
loads). The lock times in this table were taken over the whole burst; judged
over the preamble only, as the lane bench now does, they are the same.

Start phase
-----------

CI's lane runs from one start phase a corner, set by its seed. ``make phases``
runs the transistor lane at tt and ss from eight start phases, with the first
preamble edge 0 to 1.75 UI after ``preset`` falls in steps of 0.25 UI, which
covers one period of the half-rate clock. The codes and ``track`` timing come
from the model as in CI.

.. include:: phases_table.rst

The table comes from ``make phases`` on commit 813c300, whose circuits,
model and lane bench are those of the sign-off run on commit a83b3c2: the
channel starts at the idle line's DC state and the gear timer clears on an
equal pair. No start phase gives an error at either corner. The eye barely
moves with the start (244 mV and 0.85 to 0.89 UI at tt, 275 mV and 0.83 to
0.86 UI at ss), and the lock takes 2.6 to 10.0 UI at tt and 0 to 13.0 UI at
ss. The start at -0.48 UI at ss, half a UI off, locks in 12.1 UI. Starts one
UI apart give the same phase error, because either data slicer may take the
first bit, and their lock times agree within 0.1 UI at tt, but at ss the start
at -0.23 UI locks in 6.3 UI from one and 13.0 UI from the other, so the lock
time depends on more than the start phase alone. On the earlier build before
the channel's settled start and the timer's clear the same sweep gave 2.7 to
11.6 UI at tt and 0 to 14.8 UI at ss. On the design before junction
capacitance and the gear timer the same sweep gave 12.5 to 23.1 UI at tt and
7.1 to 21.6 UI at ss. The worst pick in the last lines goes by errors and then
eye height.


Supply drift
------------

A lane trained at power-up may wake later at a lower supply. ``make drift``
trains on the model at tt, then runs the transistor lane at 0.686 V (2 % low),
once on the codes as trained and once on the centring code that one re-centring
count in sleep gives on the model at that supply.

.. include:: drift_table.rst

This table is from the design before junction capacitance was added, and
``make drift`` has not been run again.

On the codes as trained, a 2 % lower supply leaves the VCO about 87 MHz slow
(the model's supply slope at the trained point), 0.022 UI of phase a UI, which
the loop does not pull in within the burst: the phase wanders 1.27 UI over the
last PRBS7 period and the bench records no lock, eye or bit count. One
re-centring count on the model moves ``centre`` from 74 to 112 and leaves
+16.3 MHz there, because the count assumes the MHz per code measured at
training. On the transistor lane that code starts 4.8 MHz low, and the lane
locks in 13.2 UI with no error in 159 bits. A lane that wakes after such a
supply step without re-centring therefore loses the burst, which is why the
logic re-centres in sleep every ``recentre_period`` reference cycles.
