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
================  ============  ==========================================

``make crossed`` runs every leaf block's own bench at the locked corners and at
the crossings, and the offset bench's eight seeds at the crossings, and holds each
figure against the block's budget in the architecture. Power is judged at tt
only, where the budgets are set.

.. include:: corners_table.rst

What missed, and what became of it:

* The centring DAC's buffer left C1 1.64 mV off 200 ns after ``preset`` at
  ss_cold, against 1 mV. It was mended (a 128-fin input pair, design notes,
  Centring DAC buffer at ss and -40 C) and now gives 0.45 mV there. The case
  stays as the row ``preset_cold`` of the sign-off, on the locked ss corner
  with the temperature moved to -40 C (``scripts/crossed_rows.py``).
* The deserialiser bench lost 24 of 432 bits at tt and ss, and 5 to 6 at two
  crossings, in a first version of this design with a faster sampling clock.
  It was mended before this table was made (design notes, Deserialiser clocks
  at ss with doubled wire loads) and gives 0 errors at all seven points. Its
  sign-off guard is the lane's PRBS row at every corner.
* The CTLE's peaking leaves its 7 to 9 dB at four crossings: 9.76 dB at
  ss_cold, 6.71 dB at ff_hot_low with a 0.42 V input, 5.00 dB at
  ss_passives_low and 11.64 dB at ff_passives_high. At tt the gain still rises
  4.8 dB from 1 to 4 GHz and peaks near 8 GHz, so 4 GHz sits on the slope of
  the boost, and its zero and pole move with the RC products and with gm. Not
  mended: the zero and the load pole would have to be placed again, which
  changes the line and every lane run. Listed on ``signoff/pending``.
* The charge pump's UP/DN mismatch is 5.30 % at ss_passives_low, code 15 at
  ``ctrl`` 0.55 V, against 5 %. Wider UP switches bring it to 2.87 % but add
  2.3 ps to the pump's delay at ss; wider sources move the track-mode mismatch
  to 4.5 to 5.05 %. Listed.
* The slicer's trim reaches only ±135.5 mV at ff_passives_high, against
  ±200 mV, because the trim currents scale with 1/R. The residual offset there
  still meets at 5.36 mV. A larger bias mirror gives ±213.7 mV but makes code
  +1 fall below code 0. Listed.
* The offset bench does not complete at ss_cold: two of its 240 transients lose
  their operating point at -40 C (ngspice's "timestep too small"), and the bench
  fails, as it must. Listed.

The offset bench's eight seeds give 4.60, 3.78 and 5.36 mV at ff_hot_low,
ss_passives_low and ff_passives_high, against 8 mV, and no result at ss_cold.

Doubled wire loads
------------------

Nothing analog is drawn yet, so every wire load doubled stands in for the
layout. ``make wires`` runs the whole lane bench at ss twice, with the wire loads
as estimated and with every one doubled: characterisation, training on the
model, the model's lock sweep, and the transistor lane on the codes the logic
found.

.. include:: wires_table.rst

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

No start phase gives an error, at either corner. The eye barely moves with the
start (248 mV and 0.85 to 0.89 UI at tt, 281 mV and 0.83 to 0.87 UI at ss), and
the lock time spans 12.5 to 23.1 UI at tt and 7.1 to 21.6 UI at ss, longest
from starts 0.16 UI (tt) and 0.38 UI (ss) off the settled phase. Starts one UI
apart give the same phase error, because either data slicer may take the first
bit, yet their lock times differ by up to 9 UI (23.1 and 14.8 UI at tt), so the
lock time depends on more than the start phase alone. The worst pick in the last
lines goes by errors and then eye height, which tie here.

Supply drift
------------

A lane trained at power-up may wake later at a lower supply. ``make drift``
trains on the model at tt, then runs the transistor lane at 0.686 V (2 % low),
once on the codes as trained and once on the centring code that one re-centring
count in sleep gives on the model at that supply.

.. include:: drift_table.rst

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
