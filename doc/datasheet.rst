Narvo receiver datasheet
========================

Narvo is a burst-mode NRZ receiver IP for 8 GBd chiplet links on an organic
package, in ASAP7 FinFETs at 0.7 V. It is a pre-layout design on the kit's
predictive models. The lane is half-rate. A 4 GHz ring VCO clocks two data and
two edge StrongARM slicers, an Alexander phase detector drives a charge pump
into a passive loop filter, and each slicer output is deserialised 1:4 in
transistors. The logic ``rx_digital`` trains the lane at power-up, times every
burst, keeps the codes trained between bursts and delivers a 16-bit word at
500 MHz.

A burst starts with a 32-UI 1010 preamble at an unknown phase. Three things let
the loop lock within that preamble at every corner. The loop filter is held at
its trained voltage through sleep by the centring DAC, so the loop starts at the
right frequency and only corrects phase. The charge-pump current is set from a
measured Kvco, so the loop gain is the same at every corner. And the pump runs
at three times its tracking current until a gear timer in the macro, started by
the preamble on the data slicers, raises ``track`` 10 to 13 UI after the first
preamble edge from most start phases, later from a start near half a UI (Known
limitations), so the loop slews fast on the preamble and still filters jitter
on the payload.

::

   bench TX --> channel -----> pad, ESD --> 50 ohm ----> CTLE --+--> slicer D0   --> deser 1:4 --+
   0.45 Vppd    25 mm          150 fF       to vterm            +--> slicer E90  --> deser 1:4 --+
   25 ps        8 dB at 4 GHz               cal_short           +--> slicer D180 --> deser 1:4 --+
                                                                +--> slicer E270 --> deser 1:4 --+
                                                                          |                      |  data[7:0], edge[7:0],
                                                                    Alexander PD                 |  clk_1g at 1 GHz
                                                                          |                      v
                         ring VCO 4 GHz <-- loop filter <-- charge pump <-+                  rx_digital
                          |    ^              ^                 ^                  1:2 word, 16 bits at 500 MHz,
                          |    band     centring DAC    cp_gain, gear timer        sequencer, PRBS checker,
                          |                   ^ preset                             margin scan, APB registers
                          v                                                                      |
            clock buffers 0/90/180/270 --> slicers, dividers /2 /4                               |
                                                                                                 |
     wake, preset, gear_at, track_force, cal_short, band, centre, cp_gain, trims <---------------+

Features
--------

* 8 GBd NRZ, half-rate, with a four-stage differential ring VCO at 4 GHz, a
  4-bit band code and an 8-bit centring DAC on the loop filter.
* Lock within the 32-UI preamble from any start phase, with the loop filter
  preset through sleep, a pump current trained from Kvco and a gear shift from
  acquisition to tracking gain.
* 50 ohm per side termination to ``vterm`` with a 150 fF pad and ESD, and
  switches that short the CTLE inputs for offset calibration.
* Source-degenerated CTLE with a fixed boost of 7 to 9 dB at 4 GHz.
* Four StrongARM slicers, each with an 8-bit signed current-DAC offset trim whose
  bits are resistors under one cascode a bank, so mismatch moves only a bank's gain.
* Alexander phase detector, charge pump with a 4-bit gain code, passive loop
  filter (R 1.2 kohm, C1 16 pF).
* 1:4 deserialiser per slicer in transistors, then 1:2 in the logic to a 16-bit
  word at 500 MHz.
* Bring-up against a 250 MHz reference (band search, centring, loop gain from
  Kvco, slicer offset calibration), each step with a time-out.
* Centre moves from the detector's net votes after every burst, re-centring
  in sleep, and a walk to the adjacent band at the end of the DAC range.
* PRBS7 and PRBS31 checker with a saturating 32-bit error counter, and a
  vertical margin scan through the data-slicer trims.
* APB register block, and an interrupt for the end of bring-up.
* A real-number model ``narvo_rx_model`` with the macro's logic-side ports,
  parameterised from transistor runs of the blocks at the same corner.

Pins
----

Analog macro ``narvo_rx``
~~~~~~~~~~~~~~~~~~~~~~~~~

The macro is the subcircuit ``narvo_rx`` in ``spice/narvo_rx.sp``. Buses are
written bit by bit in the netlist, bit 0 being the least significant.

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - Pin
     - Dir
     - Description
   * - ``rxp``, ``rxn``
     - in
     - Line inputs at the pads, 50 ohm per side to ``vterm`` (0.45 V)
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5 %
   * - ``wake``
     - in
     - Powers the bias, CTLE, VCO and dividers
   * - ``preset``
     - in
     - High: the centring DAC holds C1, and the pump current is steered to its dumps
   * - ``gear_at0`` to ``gear_at2``
     - in
     - Gear timer code: ``track`` rises ``gear_at`` + 3 half-rate cycles after D0 and D180 first differ on two cycles in a row; an equal pair in between starts the count again
   * - ``track_force``
     - in
     - High: tracking gain at once
   * - ``cal_short``
     - in
     - Ties the CTLE inputs to ``vterm`` for offset calibration
   * - ``band0`` to ``band3``
     - in
     - VCO band code
   * - ``centre0`` to ``centre7``
     - in
     - Centring DAC code, 0.2 to 0.55 V at 0.7 V
   * - ``cp_gain0`` to ``cp_gain3``
     - in
     - Charge-pump gain code, 44 + 3.5 * code uA at acquisition gain and a third of that at tracking gain
   * - ``trim_d0_0`` to ``trim_d0_7``, and the same for ``d180``, ``e90``, ``e270``
     - in
     - Slicer offset trims, two's complement. A positive code lowers the slicer's threshold
   * - ``data0`` to ``data7``
     - out
     - 1:4 outputs of the data slicers, ``data0`` to ``data3`` from D0 and ``data4`` to ``data7`` from D180, the lowest bit of each group the oldest
   * - ``edge0`` to ``edge7``
     - out
     - 1:4 outputs of the edge slicers, ``edge0`` to ``edge3`` from E90 and ``edge4`` to ``edge7`` from E270
   * - ``clk_1g``
     - out
     - 1 GHz clock from the dividers. ``data`` and ``edge`` settle within 140 ps of its rising edge
   * - ``clk_count``
     - out
     - VCO/16 from the divider for the frequency count, low while ``wake`` is low

Logic ``rx_digital``
~~~~~~~~~~~~~~~~~~~~

The macro side of ``rx_digital`` connects pin for pin to ``narvo_rx``. Its
edge input is named ``edges`` because ``edge`` is a SystemVerilog keyword.

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - Port
     - Dir
     - Description
   * - ``ref_clk``
     - in
     - 250 MHz reference, always present
   * - ``rst_n``
     - in
     - Asynchronous reset, active low
   * - ``burst``
     - in
     - Level on ``ref_clk``. The edge that first samples it high raises ``wake``, the next drops ``preset``, and the first preamble edge is due 0 to 32 UI later
   * - ``psel``, ``penable``, ``pwrite``
     - in
     - APB control on ``ref_clk``
   * - ``paddr[5:0]``, ``pwdata[31:0]``
     - in
     - APB address and write data
   * - ``prdata[31:0]``
     - out
     - APB read data
   * - ``pready``
     - out
     - Tied high (zero wait states)
   * - ``pslverr``
     - out
     - High in the access phase of an unmapped or unaligned address
   * - ``word[15:0]``
     - out
     - Received data, ``word[0]`` the oldest bit
   * - ``word_clk``
     - out
     - 500 MHz, ``clk_1g`` divided by two. ``word`` changes on its falling edge. Inside the logic the word and the PRBS checker take every other ``clk_1g`` edge through clock gates in step with it
   * - ``word_valid``
     - out
     - High from the first complete word after ``wake`` rises until ``wake`` falls
   * - ``irq``
     - out
     - End of bring-up (done or failed), or ``unreachable`` set. Cleared by reading ``status``
   * - ``ready``
     - out
     - Low from a move of ``band`` or of ``centre`` by more than four codes until C1 has settled (64 reference cycles), and during bring-up. The link layer holds ``burst`` while it is low
   * - ``wake``, ``preset``, ``gear_at[2:0]``, ``track_force``, ``cal_short``
     - out
     - Macro controls
   * - ``band[3:0]``, ``centre[7:0]``, ``cp_gain[3:0]``
     - out
     - VCO and loop codes
   * - ``trim_d0[7:0]``, ``trim_d180[7:0]``, ``trim_e90[7:0]``, ``trim_e270[7:0]``
     - out
     - Slicer trims
   * - ``data[7:0]``, ``edges[7:0]``
     - in
     - Macro outputs ``data0`` to ``data7`` and ``edge0`` to ``edge7``
   * - ``clk_1g``
     - in
     - Macro clock output, present only while ``wake`` is high
   * - ``clk_count``
     - in
     - Macro counting clock (VCO/16), present only while ``wake`` is high

Registers
---------

The registers sit on an APB slave on ``ref_clk`` with 32-bit data, one register
a word. Any address that is not word-aligned, or above 0x38, gives
``pslverr``. Writes to read-only registers are ignored. The codes (``band`` to
``trim_e270``) are held by the sequencer, so a read returns the code in use,
and bring-up overwrites them. The Logic document, section Registers, describes
each field's use.

.. list-table::
   :header-rows: 1
   :widths: 9 16 51 10 14

   * - Address
     - Name
     - Fields
     - Access
     - Reset
   * - 0x00
     - ``ctrl``
     - [0] start bring-up, [1] sleep, [2] self-test, [3] PRBS31 (PRBS7 when low), [4] re-centring enable, [5] margin scan start. Bits 0 and 5 clear themselves and read 0
     - RW
     - 0x02
   * - 0x04
     - ``band``
     - [3:0] VCO band
     - RW
     - 0x8
   * - 0x08
     - ``centre``
     - [7:0] centring DAC code
     - RW
     - 0x80
   * - 0x0C
     - ``cp_gain``
     - [3:0] pump gain code
     - RW
     - 0x6
   * - 0x10
     - ``gear``
     - [2:0] ``gear_at``, [3] ``track_force``, [4] preamble seen in the last burst (read only)
     - RW
     - 0x01
   * - 0x14
     - ``recentre_period``
     - [15:0] reference cycles of sleep between re-centring counts
     - RW
     - 0xFFFF
   * - 0x18
     - ``timeout``
     - [15:0] reference cycles allowed for each bring-up step
     - RW
     - 0x8000
   * - 0x1C
     - ``trim_d0``
     - [7:0] trim of slicer D0, two's complement
     - RW
     - 0x00
   * - 0x20
     - ``trim_d180``
     - [7:0] trim of slicer D180
     - RW
     - 0x00
   * - 0x24
     - ``trim_e90``
     - [7:0] trim of slicer E90
     - RW
     - 0x00
   * - 0x28
     - ``trim_e270``
     - [7:0] trim of slicer E270
     - RW
     - 0x00
   * - 0x2C
     - ``status``
     - [0] done, [1] band time-out, [2] centring time-out, [3] offset time-out, [4] ``offset_range``, [5] ``scan_clipped``, [6] ``unreachable``, [7] busy, [8] ``scan_refused`` (a margin scan asked without a locked checker), [9] ``scan_short`` (a dwell of fewer than 64 checked words), [10] ``checker_locked`` (the PRBS checker is locked now). A read clears ``irq``
     - RO
     - 0x00
   * - 0x30
     - ``errors``
     - [31:0] PRBS error count, saturating. Any write clears it
     - RO, write clears
     - 0x00000000
   * - 0x34
     - ``scan_low``
     - [7:0] signed offset of the last error-free margin-scan step downward
     - RO
     - 0x00
   * - 0x38
     - ``scan_high``
     - [7:0] signed offset of the last error-free margin-scan step upward
     - RO
     - 0x00

``gear`` and the self-test bits of ``ctrl`` must be written while no burst is
running, because they cross into the ``clk_1g`` domain bit by bit.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Supply ``vdd``
     - 0.7 V ±5 % (0.665 to 0.735 V)
   * - Temperature
     - -40 to 125 C
   * - Resistors and capacitors
     - Ideal elements with a 20 % spread either way over the corners
   * - Wire loads
     - 0.15 fF on each local net and 2 fF on each clock net, estimated
   * - Data rate
     - 8 GBd NRZ (UI 125 ps), half-rate clock at 4 GHz
   * - Reference clock ``ref_clk``
     - 250 MHz (8 GBd / 32)
   * - Burst
     - 32-UI 1010 preamble at an unknown phase, payload from UI 33
   * - Line before the preamble
     - The far end holds a static level (a run of zeros) through sleep and until the preamble
   * - Slicer mismatch
     - Threshold offset of 15 mV sigma on every device, fixed seeds

The receiver has no signal detect, so it relies on that static level. A line idling
at zero differential would let the residual offsets of the two data slicers, where
they differ in sign, read as the 1010 preamble, and the loop would then pump C1 on
false votes before the burst.

The sign-off configuration defines three corners. The slow corner is hot and
the fast corner cold because on this kit a ring at ss runs slower at 125 C than
at -40 C. Every resistor is scaled by ``res_scale``, every capacitor by
``cap_scale`` and every wire load also by ``wire_scale``.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 16 16 16

   * - Corner
     - Process
     - ``vdd`` (V)
     - Temp (C)
     - ``res_scale``
     - ``cap_scale``
     - ``wire_scale``
   * - tt
     - tt
     - 0.7
     - 25
     - 1.0
     - 1.0
     - 1.0
   * - ss
     - ss
     - 0.665
     - 125
     - 1.2
     - 1.2
     - 1.0
   * - ff
     - ff
     - 0.735
     - -40
     - 0.8
     - 0.8
     - 1.0

The stretch point is ss with ``wire_scale`` 2, which stands in for the layout
until the analog blocks are drawn.

The lane is driven through the project's own channel and bench transmitter
models, which take no corner spread, and no compliance with a standard is
claimed.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Model
   * - Channel
     - 25 mm of differential organic-package stripline with a via pair at each end, an RLGC ladder with skin and dielectric loss. Differential S21 at 4 GHz is -8.00 dB between 50-ohm ports from via to via, and -8.30 dB with both 150 fF pads
   * - Bench transmitter
     - 0.45 Vppd, 50 ohm per side, 25 ps edges, 150 fF pad, common mode 0.45 V at every corner
   * - Pattern
     - The 32-UI preamble, then PRBS7

Electrical characteristics
--------------------------

Every row below is a row of the sign-off configuration, with its limit as the
specification or our own configuration sets it. The source column says where a
figure comes from. Schematic figures are ngspice runs of the hand-written
transistor netlists with their estimated wire loads, either the whole lane from
the bench transmitter through the channel and every block of the macro, or a
block's own bench. Model figures come from the real-number model, parameterised
from transistor runs of the blocks at the same corner. RTL figures come from
simulations of the logic. The layout rows of the logic come from the routed and
extracted layout of the OpenROAD flow, which times its own slow and fast corners
in one run, so their figures stand in the tt column.

The table is generated from the sign-off run of the ``.ci/run`` on commit
15ee8ac by ``doc/datasheet_table.py``. The transistor lane runs on the band,
centring, gain and trim codes that the logic found on the model at the same
corner, and ``track`` comes from the macro's gear timer. ngspice's devices are
silent in transient, so a PRBS row shows that the eye and the lock hold over the
bits compared (158 to 160 a corner), not a bit error rate. The jitter tolerance
is an estimate from the model over 8 amplitudes of 4000 bits each, with 0.02 UI
rms random jitter on the transmitter, no other noise and zero errors as the pass
mark.

.. include:: datasheet_table.rst

The same run gives these figures beyond the rows. The lock time is counted from
the first preamble edge at the slicers until the recovered clock stays within
0.05 UI of its settled phase.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (transistor lane unless marked)
     - tt
     - ss
     - ff
     - ss, wire loads doubled
     - Plan
   * - Lock time (UI)
     - 14.3
     - 12.1
     - 0.0
     - 12.0
     -
   * - ``track`` after the first preamble edge (UI)
     - 10.7
     - 12.0
     - 10.6
     - 12.1
     - 10 to 13
   * - Wander on the payload, no random jitter (UIpp)
     - 0.081
     - 0.068
     - 0.064
     - 0.070
     -
   * - VCO error when ``preset`` falls (MHz)
     - 0.90
     - 0.68
     - -0.66
     - 0.22
     - 5
   * - Lock over start phases across the UI, data slicers 8 mV off in opposite directions (UI, model)
     - 19.1
     - 18.3
     - 19.8
     - 22.6
     -
   * - Line idle at 0 V with those offsets, lock (UI, model)
     - 24.8
     - 29.9
     - 22.4
     - 27.6
     - stated limit
   * - Loop delay, data edge to VCO phase slope (UI, characterisation benches)
     - 1.20
     - 1.37
     - 1.15
     - 1.63
     - 1.5 at ss
   * - Kvco measured by the logic on the model (GHz/V)
     - 2.04
     - 1.83
     - 2.14
     - 1.52
     - 1.5 to 2.5
   * - Acquisition step from its 0.04-UI target (%, model)
     - 5.5
     - 7.4
     - 7.7
     - 4.7
     - 10
   * - Codes the logic found on the model (band, centre, ``cp_gain``)
     - 3, 144, 7
     - 8, 111, 10
     - 0, 77, 5
     - 14, 147, 15
     -

Plots
-----

.. figure:: plots/channel_loss.png

   Differential S21 of the channel, via to via and with both pads, from the channel's AC bench at tt by ``doc/plots/plot_channel.py`` (bench models, no corner spread).

.. figure:: plots/eye_tt.png

   Eye at the data-slicer inputs at tt, transistor lane (schematic), from the lane bench at tt of the ``.ci/run`` on commit a83b3c2.

.. figure:: plots/eye_ss.png

   Eye at the data-slicer inputs at ss, transistor lane (schematic), from the lane bench at ss of the same run.

.. figure:: plots/eye_ff.png

   Eye at the data-slicer inputs at ff, transistor lane (schematic), from the lane bench at ff of the same run.

.. figure:: plots/eye_ss_wire2.png

   Eye at the data-slicer inputs at ss with every wire load doubled, transistor lane (schematic), from the doubled-wire lane bench of the same run.

.. figure:: plots/margin_ss.png

   Margin-scan limits of the model at ss drawn on the model's eye and on the transistor eye, from the lane bench at ss of the same run.

.. figure:: plots/lock_tt.png

   Recovered-clock phase at tt on the transistor lane and on the model from the same start phase and codes, from the lane bench at tt of the same run.

.. figure:: plots/training_tt.png

   Bring-up on the model at tt (band, centring, loop gain and offset trims against time) from the lane bench at tt of the same run, beside the lock trajectory of a burst on the model and on the transistor lane.

.. figure:: plots/transfer.png

   Jitter transfer of the model at tt, ss and ff with the -3 dB bandwidth and the peaking marked, from the model runs of the lane benches of the same run.

Jitter tolerance and bathtub
----------------------------

Both figures come from the real-number model at tracking gain on PRBS7 data,
run by ``make jitter`` on the parameter sets of the lane benches of the
``.ci/run`` on commit a83b3c2. The transmitter puts 0.02 UI rms of random
jitter on every bit boundary, drawn from a fixed seed. The model carries no
other noise: its slicers, pump and VCO are noiseless, and the channel's ISI and
the loop's own dither and wander are deterministic. Each point starts a burst
of its own, so a failure never carries over into the next point.

The tolerance is swept at 13 frequencies spaced logarithmically from 10 MHz to
2 GHz. At each frequency the amplitude of the sinusoidal jitter is bisected to
0.02 UIpp between 0 and a bound of 5.12 UIpp. An amplitude passes with zero
errors over 20000 bits, counted by a PRBS7 check after a 512-UI settle, so the
figure is a pass mark rather than a bit error ratio. A frequency that passes
the bound is shown at the bound, because its tolerance lies above it (none
does in this run). Below about 50 MHz the loop follows the jitter, and the
tolerance rises to 1.9 to 2.5 UIpp at 10 MHz. From about 60 MHz up the loop no
longer follows it, and 0.56 to 0.76 UIpp is tolerated, close to the width of
the eye that the bathtub counts free of errors (0.69 to 0.74 UI).

.. figure:: plots/tolerance.png

   Sinusoidal jitter tolerance of the model at tt, ss and ff against its frequency, with zero errors in 20000 bits as the pass.

For the bathtub, the two data slicers hand on a read of the line taken at an
offset from the recovered clock, while the detector keeps the reads at the
clock's own instant, so the clock is recovered as in normal operation. The
offset steps across the whole UI in 101 points, and each point counts errors
over 30000 bits against the transmitted bits. On each side the counted ratio
is turned into Q for a Gaussian tail, with the error ratio equal to the PRBS7
transition density (64/127) times the tail probability, and Q is fitted as a
straight line against the offset. Only points with at least 10 errors, a ratio
of at most 1e-2 and every sample matched to a sent bit enter the fit, which
leaves 3 to 4 points a side. The lines then give the edges and the opening at
1e-6 and 1e-12.

The opening at 1e-12 is 0.55 UI at tt, 0.49 UI at ss and 0.61 UI at ff. The
extrapolation assumes that the tail stays Gaussian from the counted range
(about 3e-4 to 1e-2, Q of 2.1 to 3.2) down to 1e-12 (Q of 6.9). The fitted
sigma of 0.025 to 0.036 UI is wider than the 0.02 UI of the random jitter,
because it also takes in the channel's ISI and the loop's wander. Those are
bounded, so the real tail should fall off faster and the figure should be on
the safe side. On silicon, noise in the slicers and the VCO would widen the
tails, and the model has neither.

.. figure:: plots/bathtub.png

   Horizontal bathtub of the model at tt, ss and ff: the counted error ratio against the data slicers' offset from the recovered clock, the Gaussian tails fitted on the filled points, and the 1e-12 line.

.. include:: jitter_table.rst

Logic implementation
--------------------

``rx_digital`` goes through the kit's stock OpenROAD flow (``flow/run.sh``,
platform ``asap7``) with its configuration and constraints beside the script.
Synthesis is at the slow corner, and the flow repairs timing at the slow and
fast corners together. Each corner is then timed alone on the extracted
parasitics of the routed block, with a 5 % derate (0.95 early, 1.05 late) and
20 ps of clock uncertainty, because several corners in one session mix their
clock latencies. Right after synthesis the script checks the constraints
against the netlist for any port without a delay or register left unclocked.
The bench counts what the check lists, and an own row holds that count at 0,
so the flow goes on and a slip of the constraints fails a row.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Constraint
     - Value
   * - ``ref_clk``
     - 4000 ps
   * - ``clk_1g``
     - 1000 ps, asynchronous to ``ref_clk``, every crossing synchronised in the RTL
   * - ``clk_count``
     - 1710 ps, band 15 at the top of the characterised ff table (9.347 GHz over 16), asynchronous to the other clocks
   * - ``word_clk``
     - ``clk_1g`` divided by two in the logic, created on the divider flop once the clock tree is built. The word and the checker behind the clock gates have two ``clk_1g`` cycles between their registers
   * - APB, ``burst``, ``rst_n``, ``irq`` and the macro's codes
     - 800 ps of the reference period outside the block
   * - ``data`` and ``edges`` from the macro
     - 150 ps after ``clk_1g`` at most, 20 ps at least (the deserialiser's capture flop, not measured)
   * - ``word`` and ``word_valid``
     - 100 ps setup and hold at the receiver, against ``word_clk``

The flow figures below come from the ``flow`` bench of the sign-off run of the
``.ci/run`` on commit 15ee8ac (``make flow`` runs the same), on the routed
and extracted layout of the logic. The bench reads them from the flow's own
reports. The burst power comes from one PRBS7 burst of the logic bench
simulated on the routed netlist, whose switching activity OpenSTA reads for
every pin.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Ports and registers the constraint check lists
     - 0
     - 0 (own row)
   * - Routing violations (DRC and antenna)
     - 0
     - 0
   * - Setup slack, slow corner
     - 0.072 ns
     - at least 0
   * - Hold slack, slow corner
     - 0.069 ns
     - at least 0
   * - Setup slack, fast corner
     - 0.428 ns
     - at least 0
   * - Hold slack, fast corner
     - 0.019 ns
     - at least 0
   * - Power of the logic at tt in a PRBS7 burst, from its activity
     - 0.767 mW
     - at most 1.2 mW (own row)
   * - Power of the logic at tt, vectorless
     - 3.78 mW
     -
   * - Energy per bit of the whole IP at tt, lane and logic
     - 0.275 pJ/bit
     -

In the burst the clock tree draws 0.405 mW, the registers 0.211 mW
(``clk_1g`` 0.136, ``ref_clk`` 0.060, ``clk_count`` 0.018) and the
combinational logic 0.151 mW. At 8 Gb/s the logic's 0.767 mW is 0.096 pJ/bit,
which with the transistor lane's 0.179 pJ/bit at tt from the same run gives
0.275 pJ/bit for the whole IP. The specification's energy row stays the lane's.
Neither figure includes the time the lane stays awake after a burst for the
count at ``centre``. The vectorless estimate lets every input and gate enable
toggle in a tenth of its clock's cycles with ``clk_1g`` running throughout, so
it bounds a lane that is awake and says little of a burst.

.. figure:: plots/layout.png

   Routing metals (M2 to M7) of the routed ``rx_digital``, from the flow bench
   of the ``.ci/run`` on commit 15ee8ac by ``doc/plots/plot_layout.py`` (65.7 um square).

Link budget
-----------

``budget/link_budget.py`` recomputes from the design's own figures the
channel loss, the eye at the data-slicer inputs, the loop numbers and the
energy, and prints them beside the measured ones. Its full table is in the
Link budget document, generated from the sign-off run of the ``.ci/run`` on
commit a83b3c2, the channel bench, the block benches that it reads (front end,
CTLE, slicer, detector and pump, clock buffers, divider, deserialiser and bias
at tt, ss and ff, run by ``scripts/crossed.py`` on that commit, and the gear
timer's on commit bb4b416, whose timer is the same), and the bathtub of
``make jitter`` on that run's parameter sets.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Recomputed
     - Measured
   * - Channel loss at 4 GHz, via to via and with both pads
     - 8.00 and 8.30 dB
     - 8.00 and 8.30 dB (channel bench)
   * - Eye height over PRBS7, tt, ss, ff
     - 227, 266, 179 mV
     - 244, 275, 200 mV (schematic lane)
   * - Eye width over PRBS7, tt, ss, ff
     - 0.89, 0.83, 0.93 UI
     - 0.87, 0.84, 0.91 UI (schematic lane)
   * - Jitter peaking, tt, ss, ff
     - 0.26, 0.18, 0.40 dB by the formula
     - 0.48, 0.28, 0.62 dB (model, simulated)
   * - Loop bandwidth, tt, ss, ff
     - 139, 131, 230 MHz (Kpd over the whole phase error, with the loop delay)
     - 136, 144, 225 MHz (model)
   * - Horizontal opening at 1e-12, tt, ss, ff
     - 0.59, 0.51, 0.61 UI (model bathtub, Gaussian tails)
     -
   * - Energy per bit at tt
     - 0.606 pJ/bit from the block budgets, 0.164 from the block benches
     - 0.178 pJ/bit (schematic lane)

The eye comes out 3 to 10 % low because the pole-zero CTLE of the budget leaves
out the pair's output resistance and the load pole. The bandwidth takes the
detector's gain linearised over the whole phase error it sees (the 0.02 UI rms
random jitter, the channel's data-dependent jitter, the loop's settled dither
and the transfer's sinusoidal jitter) and the loop delay, and then lands within
9 % of the model's at every corner. From the random jitter alone it would be
270 to 281 MHz.
The block budgets add up to more than three times the energy that the lane
draws.

Further results
---------------

Runs kept out of CI are recorded in the Corners document, each table written by
its make target on the schematic.

Every leaf block's own bench was run at the three corners, at four crossings of
the ranges (ss at -40 C, ff at 125 C and 0.665 V, and ss and ff with resistors
and capacitors 20 % low and high) and at ss with every wire load doubled
(Corners, section Crossed corners, where the table is from the run before the pump's new currents and the gear timer, and those two blocks were run again by hand at every point; the misses are listed under Known limitations). The deserialiser makes no error in 432 bits at every
point on a bench that takes its clocks from the macro's own clock buffers and
divider. The gear timer raises ``track`` 10.2 to 12.3 UI after the first
preamble edge over eight start phases at every point, and never starts on a
static line or while ``preset`` is high.

The start-phase sweep of the Corners document ran the transistor lane from
eight start phases at tt and ss (``make phases`` on commit 813c300, whose
circuits, model and lane bench are those of the sign-off run): no errors. Its
eight arrivals repeat four start phases a corner, two UI apart, and the lock
took at most 10.0 UI at tt and 13.0 UI at ss from those four. A start near
half a UI locks later than that (Known limitations). Its
doubled-wire and supply-drift sweeps are from an earlier design and have not
been run again.

Known limitations
-----------------

The design is pre-layout, and no analog block is drawn yet. Only the logic has
a layout. Every device carries its junction geometry by the rule of the
architecture, and every local and clock net an estimated wire load. These
budgets and rows are not met:

* The recovered clock wanders 0.129, 0.116 and 0.095 UIpp at tt, ss and ff on a
  PRBS7 payload with 0.02 UI rms random jitter at the transmitter (model),
  against the 0.1 UIpp of the own row. The figure is the peak to peak of a
  jitter-driven walk over 1016 bits, and three recorded changes of the pump's
  model, the line step and the detector did not bring every corner under the
  row (design notes, Payload wander).
* The pump fault aimed at the lock row (a base unit at half its fins) is not
  caught, because the gear timer shifts gain at a fixed time and the lock no
  longer depends much on the acquisition step. The loop gain error moves from
  5.5 to 21.6 % at tt with the fault, and the trim is not a row of its own.
* A line idling at 0 V differential is not a condition of use. With the data
  slicers' offsets of opposite sign it starts the gear timer before the
  preamble (the model's idle-line case locks in 22.4 to 29.9 UI), and the gear
  timer bench starts on such a line at four of its eight points, where its
  slicers alternate in antiphase. The design has no signal detect.
* Near a start phase of half a UI the two data slicers can read the same level
  on the preamble. The detector's breaker then lets UP fire alone after about a
  half-rate cycle, so the loop leaves that start, but the gear timer still
  starts late there, so ``track`` rises later than 13 UI after the first edge.
  The model's start-phase sweep shows it, and so does the transistor lane at
  every corner with nominal wire loads. The lane still locks within the
  preamble there.
* The CTLE compresses 1.97, 2.01 and 1.42 dB at tt, ss and ff on a 0.5 Vppd
  4 GHz sine against its 1 dB budget, although on the channel's PRBS7 output its
  eye height stays within 0.17 dB of the linear prediction at ss. Its peaking at
  4 GHz leaves 7 to 9 dB at four crossings (9.73 dB at ss and -40 C, 6.72 dB at
  ff, 125 C and 0.665 V with a 0.42 V input, 5.01 dB at ss with passives 20 %
  low and 11.61 dB at ff with passives 20 % high). Three designs were tried.
* The centring DAC follows the supply and reaches only 0.521 V at ss against the
  0.55 V planned, and the logic still finds 4 GHz inside the 0.25 to 0.44 V
  window the pump's headroom allows.
* The slicer's trim transfer is convex, 1.18, 1.61 and 0.96 mV a code near zero
  at tt, ss and ff against the 1.8 mV planned, so that it still reaches ±279 mV
  at ff with passives 20 % high (threshold bisections by hand on this design).
* ``track`` divides the pump current by 3.04, 2.94 and 2.84 at codes 0, 7 and
  15 at tt rather than by exactly three.
* At ss with every wire load doubled, the slicer's clock to Q is 36.4 ps
  against 35 ps and the divider's delay 60.7 to 63.3 ps.
* The transistor lane, the characterisation for the model, the model's line step
  and CI's time miss their budgets (``signoff/pending`` gives the figures).
* After every burst the lane stays awake for about 16.8 us while the logic
  counts the VCO at ``centre``, and up to 63 us when that count walks the band.
  No energy figure here includes that time.
* The band walk keeps ``centre`` inside codes 28 to 173, which map to ``ctrl``
  0.25 to 0.44 V on the typical centring DAC table rather than on a table taken
  at bring-up.
* The one-tap DFE and the multi-lane macro are later work and not built.
* The lane bench starts its static blocks from their operating point with the
  devices' internal nodes at zero, which lifts C1 0.5 to 3.6 mV over the DAC's
  output during the first nanoseconds. The model's VCO table is taken from the
  same start, so the lane's VCO error at ``preset`` is that of the testbench,
  which a chip that sleeps with ``preset`` high does not have.

The stretch row ``lock_fast`` is also unmet, at 19.1 to 21.8 UI against 16 UI
(16.09 UI at best at tt over three recorded attempts on the model before the
pump was refitted).
