Logic
=====

The logic ``rx_digital`` (``rtl/``) trains the lane, times each burst, keeps
the codes trained between bursts and checks the data. It runs on four clocks.
``ref_clk`` (250 MHz) is always present and clocks the APB registers, the
sequencer and the reference side of every count. ``clk_1g`` and ``clk_count``
come from the macro's divider and exist only while ``wake`` is high. ``clk_1g``
(VCO/4) clocks the input words, the preamble flag and the ones, dwell and error
counts. ``word_clk`` is ``clk_1g`` divided by two in ``rx_word`` and leaves as
a port. The 1:2 word and the PRBS checker take ``clk_1g`` through clock gates
that pass every other edge in step with ``word_clk``, so they toggle at half the
rate on the ``clk_1g`` tree, and the checker's counts reach the ``clk_1g``
counter on timed paths, not through a synchroniser.
``clk_count`` (VCO/16) clocks the frequency count alone. Band search runs the
VCO in every band, up to about 9 GHz in band 15 at ff, which would take
``clk_1g`` to 2.3 GHz. On ``clk_count`` the count stays at or below the
frequency the flow times it at. Every crossing between ``ref_clk`` and the lane
clocks is in ``rx_cdc``, so the flow can constrain them in one place, and the
checker synchronises its own three controls from ``ref_clk``.

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Module
     - Contents
   * - ``rx_digital``
     - Top, with the ports of the shared interface
   * - ``rx_apb_regs``
     - APB slave, configuration, status, ``errors`` and ``irq``
   * - ``rx_sequencer``
     - Bring-up, burst timing, centre moves, re-centring and band walk, and the codes
   * - ``rx_divide``
     - Rounded division for the centre moves
   * - ``rx_measure``
     - Reference side of the measurement handshake, with its time-outs
   * - ``rx_freq_counter``
     - ``clk_1g`` side: slicer ones, dwell errors, checker errors since the last handshake
   * - ``rx_vco_count``
     - ``clk_count`` side: frequency count on both edges
   * - ``rx_cdc``, ``rx_sync2``
     - Every synchroniser and the resets of the ``clk_1g`` and ``clk_count`` domains
   * - ``rx_preamble``
     - Preamble detector for status
   * - ``rx_word``
     - Input registers and ``word_clk`` on ``clk_1g``, and the 1:2 word on the half-rate gated ``clk_1g``
   * - ``rx_prbs_check``
     - PRBS7 and PRBS31 checker on the half-rate gated ``clk_1g``
   * - ``rx_margin_scan``
     - Vertical margin scan on the two data slicers
   * - ``rx_clock_gate``
     - The kit's integrated clock gate (``ICGx1_ASAP7_75t_R``) in synthesis, a latch and an AND in simulation. It gates the APB registers, the sequencer's training, move and trim registers, the divider, the input registers, the counter's groups and the 1:2 word.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 8 50

   * - Port
     - Dir
     - Description
   * - ``ref_clk``, ``rst_n``
     - in
     - 250 MHz reference, and reset. ``rst_n`` asserts at once and releases on the second ``ref_clk`` edge after it rises.
   * - ``burst``
     - in
     - From the link layer, on ``ref_clk``, only while ``ready`` is high
   * - APB (``psel``, ``penable``, ``pwrite``, ``paddr[5:0]``, ``pwdata``, ``prdata``, ``pready``, ``pslverr``)
     - in/out
     - Registers
   * - ``word[15:0]``, ``word_valid``, ``word_clk``
     - out
     - Received data at 500 MHz, ``word[0]`` oldest
   * - ``irq``
     - out
     - Bring-up ended, or ``unreachable`` set
   * - ``ready``
     - out
     - The lane can take a burst. Low during bring-up, for 64 reference cycles after ``band`` changes or ``centre`` jumps by more than 4 codes, and through the gain counts after a band walk.
   * - Macro side
     - in/out
     - Every control and code input of ``narvo_rx``, and its ``data``, ``edges`` and ``clk_1g``

Registers
---------

The APB slave answers with zero wait states (``pready`` is tied high). Read
data and ``pslverr`` are loaded in the setup phase and shown in the access
phase. Any address that is not word-aligned, or above 0x38, gives ``pslverr``.
Writes to read-only registers are ignored.

.. list-table::
   :header-rows: 1
   :widths: 8 18 42 12 12

   * - Address
     - Name
     - Bits
     - Access
     - Reset
   * - 0x00
     - ``ctrl``
     - [0] start bring-up, [1] sleep, [2] self-test, [3] PRBS31 (else PRBS7), [4] re-centring enable, [5] margin scan start. Bits 0 and 5 clear themselves and read 0.
     - RW
     - 0x02
   * - 0x04
     - ``band``
     - [3:0]
     - RW
     - 8
   * - 0x08
     - ``centre``
     - [7:0]
     - RW
     - 128
   * - 0x0C
     - ``cp_gain``
     - [3:0], pump current 44 + 3.5 * code uA at acquisition gain
     - RW
     - 6
   * - 0x10
     - ``gear``
     - [2:0] ``gear_at``, half-rate cycles from the gear timer's start to ``track``; [3] ``track_force``; [4] preamble seen in the last burst (read-only)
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
   * - 0x1C to 0x28
     - ``trim_d0``, ``trim_d180``, ``trim_e90``, ``trim_e270``
     - [7:0] two's complement
     - RW
     - 0
   * - 0x2C
     - ``status``
     - [0] done, [1] band time-out, [2] centring time-out, [3] offset time-out, [4] ``offset_range``, [5] ``scan_clipped``, [6] unreachable, [7] busy, [8] ``scan_refused``, [9] ``scan_short``, [10] ``checker_locked`` (the PRBS checker's lock, synchronised to ``ref_clk``)
     - RO
     - 0
   * - 0x30
     - ``errors``
     - [31:0] saturating PRBS error count, any write clears it (an increment that lands in the cycle of the clearing write is kept)
     - RO/W
     - 0
   * - 0x34
     - ``scan_low``
     - [7:0] signed offset of the last error-free step downward
     - RO
     - 0
   * - 0x38
     - ``scan_high``
     - [7:0] signed offset of the last error-free step upward
     - RO
     - 0

A write of ``ctrl`` with bit 0 set starts bring-up at the next moment the lane
is asleep, and clears every status bit except the three scan bits, which the
next scan clears when it starts or is refused. ``busy`` is
high during bring-up, re-centring, a band walk, the hand-off and count at the end of a
burst and a margin scan. ``irq`` rises when bring-up ends (done or failed) and
when ``unreachable`` is set, and falls when ``status`` is read. Software may
write the codes at any time, but bring-up overwrites them. ``gear_at`` and
the self-test bits must be written while no burst is running, because they cross
into ``clk_1g`` bit by bit.

Measurement engine
------------------

Every count, trial, error fetch and dwell goes through one engine, ``rx_measure``
on ``ref_clk`` and ``rx_freq_counter`` on ``clk_1g``. A request waits its settle
time, raises ``req`` once ``ack`` is high, holds it for its window and until
``ack`` has gone low, drops it and waits for ``ack`` to rise with the result. The
clk_1g side idles with ``ack`` high, also in reset, so a high ``ack`` means that
the last handshake is closed. Each of the three waits on ``ack`` (before
``req`` rises, for ``ack`` low in the window, for ``ack`` high after it) is
limited to 64 reference cycles, and a request that runs out ends with ok low.
Only a handshake that the clk_1g side took up loads its result, so a stopped
clock never delivers the previous result twice. In the logic bench's
dwell_stall case ``clk_1g`` stops 10 cycles into a dwell inside a burst, where
the lane is not reset. The dwell ends with ok low 113 cycles after ``req`` rose
and fails the scan, the error fetches after it end with ok low within 66 cycles
each, and the first poll after the clock returns waits for ``ack`` and is
answered ok 11 cycles later.

Two clients share the engine, the sequencer and the margin scan. ``rx_digital``
grants the engine to one start at a time when it is idle, holds the other
client's start until the engine is free again, and passes done and abort only
to the client that owns the request. The scan wins a tie, so an error fetch can
wait one dwell (about 60 cycles). In the logic bench's scan_poll_tie case the
scan's first step meets a poll in the same cycle, the poll runs first, and all
410 polls and 114 dwells of the burst are answered in the mode they asked for.

Counts and their units
----------------------

Every frequency measurement counts both edges of ``clk_count`` over a window of
N reference cycles. ``clk_count`` is VCO/16, so each edge is one VCO/8 cycle and
one count is 8/(N * 4 ns) of VCO frequency. At 4 GHz the target is 2048 counts
over 1024 cycles (1.95 MHz a count), 8192 over 4096 cycles (0.49 MHz) and 4096
over 2048 cycles (0.98 MHz). Counting one edge only would halve every
resolution (Design review, review of the revised plan, finding 34).

The reference side starts and stops the count through a four-phase handshake.
In ``rx_cdc`` the request passes one synchroniser on the rising edge of
``clk_count`` and one on the falling edge, and ``rx_vco_count`` keeps a counter
for each edge. Two ``clk_count`` cycles after the rising-edge request falls, both
counters have stopped, and the sum is loaded with ``ack``. Each edge's counter
starts and stops on its own edges, so the count is exact to one VCO/8 cycle. For
example, in band 15 stretched to 9 GHz the logic bench counts 4608 over 1024
cycles, which is 9 GHz exactly. A frequency request never reaches the
``clk_1g`` side, and its capture loads no checker errors. Every other request
goes to ``clk_1g`` as before, and ``ack`` is taken from the domain of the
request's mode.

Kvco is kept as ``kvco``, the count difference over 2048 cycles between two
codes 64 apart. That is the VCO step of one DAC code in units of
1/(8 * 2048 * 4 ns) = 15.26 kHz. At 2 GHz/V and the design DAC step of
(0.55 - 0.2)/255 V = 1.373 mV, one code is 2.745 MHz, so ``kvco`` is 180, which is
also its reset value. Every centre move below divides by it.

Bring-up
--------

A start runs four steps with ``preset`` high, so the pump is off and C1 follows
the centring DAC. Each step has its own step timer against ``timeout``, and each
measurement waits at most 64 reference cycles at each of its three waits for the
other clock domain (see Measurement engine), so a VCO that never starts or a
stopped ``clk_1g`` or ``clk_count`` ends the step with its time-out flag and ``irq``, never a
hang. For example, the logic bench's measure_stall case stops ``clk_1g`` 300
cycles into the first band count. The count ends with ok low 1089 cycles after
``req`` rose (the 1024-cycle window and the 64-cycle wait for ``ack``), the
status reads 0x002 with band 0 and centre 128 left, and the next bring-up
counts band 0 to within a count of the model's VCO. With ``timeout`` at 4500
the band search instead ends in the count of band 3, 4502 cycles after
``wake`` rose, with status 0x002 and every other code at its reset value
(step_timeout case). After a band or centre change, and after
``wake`` rises, we wait 256 reference cycles (1.02 us) before counting, which
covers the DAC's 200 ns settling with room for a 90 mV step.

1. Band search. ``wake`` rises and ``centre`` is 128. Each band from 0 to 15 is
   counted over 1024 cycles, and the band whose count is nearest 2048 is kept.
   Each band's error is kept as well, for a later band walk. If
   even that band is more than 163 counts (8 %, about 320 MHz) off, the centring
   DAC cannot reach 4 GHz in it, and the step ends in band time-out.
2. Centring. A binary search of ``centre`` from the top bit down keeps each bit
   whose 1024-cycle count is still below 2048. The result and the next code up
   are then counted over 4096 cycles each, and the nearer to 8192 is kept.
3. Loop gain. Two codes 64 apart around the centred code (the lower one
   clamped to 0 to 191) are counted over 2048 cycles, which gives ``kvco``. The
   gain code is the one that brings Kvco * Icp nearest to 2 GHz/V * 66.7 uA, the
   acquisition current of a 0.04-UI step with R = 1.2 kohm. With
   Icp = 44 + 3.5 * g uA this is the g that brings ``kvco`` * (88 + 7 * g) nearest
   to 23999, since 2 * 66.7 * 2 GHz/V * 1.373 mV / 15.26 kHz = 23999. The step uses
   the centring time-out flag, and ``centre`` returns to the centred code.
4. Offset calibration. ``cal_short`` rises. Each slicer in turn (D0 from
   ``data[3:0]``, D180 from ``data[7:4]``, E90 from ``edges[3:0]``, E270 from
   ``edges[7:4]``) gets its trim by successive approximation on an offset-binary
   threshold code, which rises with the slicer's threshold. The slicer's trim
   lowers its threshold as its code rises, so the code sent is that threshold
   code with its low seven bits inverted (x ^ 0x7F). A trial counts the ones among
   the first 64 decisions of that slicer (16 ``clk_1g`` cycles) after an 8-cycle
   settle, and more than 32 ones keeps the trial bit. A slicer still high at the
   highest threshold (code -128), or still low at the lowest (code +127), sets
   ``offset_range`` and keeps that end code.

A start clears the status bits and the lane's trained state, so a bring-up that
fails leaves neither re-centring nor the count after a burst running on stale
codes. Bring-up then sets ``done``, raises ``irq`` and puts the lane to sleep
(``wake`` low, ``preset`` high) until the first burst. On the model with the
characterised tt set it takes 184 us of simulated time (model bench, bring-up
mode).

The two data slicers are left 3 codes of threshold above their balance point (2.9 to
7.2 mV over the offset bench's draws at tt, ss and ff),
so a line idling at 0 V differential reads 0 on both. Without it the residual
offsets can split D0 and D180 and make such a line look like 1010 to the gear
timer, which would then start before the preamble. The far end is meant to hold
zeros before a preamble, and this keeps the 0 V case quiet as well in most
lanes. The margin scan measures from these codes, so the eye height it reports
is unchanged.

Burst
-----

``burst`` is a level on ``ref_clk``. The edge that first samples it high (E0)
raises ``wake``, and the next edge (E1) drops ``preset`` and starts the pump.
The first preamble edge is due 0 to 32 UI after E1.

The gear shift is made in the macro. Its gear timer compares each D0
decision with the D180 decision that follows it, starts at the second
half-rate cycle in a row in which the two differ, and raises ``track``
``gear_at`` half-rate cycles (2 UI each) later, which divides the pump current
by three. A static line never starts it. ``preset`` clears it, so a burst
never starts at tracking gain, and ``track_force`` raises ``track`` at once. The
logic only drives these two inputs.

With the far end holding zeros until the preamble, the first sample that reads
the first preamble bit lies 0 to 1 UI after the first edge at the slicers, and
the timer starts 2 UI after that sample when it is a D180 decision and 3 UI
after it when it is a D0 decision. The timer's own pipeline adds three half-rate cycles and about 40 ps (787 ps in
all at tt, from its bench), so with the reset code 1 ``track`` rises 10.2 to
12.3 UI after the first edge over the gear timer bench's start phases, corners
and crossings. In the self-checking bench's arrival sweep (62 bursts over the
reference period) it rose 10.5 to 12.2 UI after the first edge.

A line that idles at 0 V differential is worse. The first step out of idle is
then only half a transition and crosses the threshold early, so the sample just
ahead of the first preamble bit often reads 1 as well. When that stray 1 falls
on D0, it equals the D180 decision after it and the start comes 2 UI late. The
same sweep on such a line saw 10.1 to 13.2 UI, with 8 of 62 bursts outside 10
to 13 UI.

``track_force`` is high while a margin scan runs and while ``gear`` bit 3 is
set, so a scan and any burst that software wants at tracking gain get it
whatever the timer did. It is gated with ``preset``, because the macro clears
``track`` while ``preset`` is high and the model checks that ``track`` is low
then.

The logic never sees ``track``. A preamble detector on the ``clk_1g`` words
serves status only. It works back from the
newest bit over the alternating run and takes the first 1 of that run as the
first preamble bit, provided that only zeros lie before the run apart from the
one stray bit next to it, and a run of sixteen alternating bits after idle
counts as well. ``gear`` bit 4 reads 1 when it found the preamble in the last
burst, and it clears when the next burst's ``preset`` falls. The detector is
cleared while ``preset`` is high and armed 1.5 ``clk_1g`` cycles after it
falls, through a rising-edge and then a falling-edge flip-flop.

Through a burst the sequencer fetches the checker's mismatches through the
handshake, one fetch after the other, so that they keep reaching ``errors``.
When ``burst`` is sampled low, ``preset`` rises at once and the sequencer fetches
the last of them. With bring-up done it then counts the VCO
at ``centre``, 64 reference cycles after ``preset`` rose (C1 is back on the DAC
after 12 time constants), over 4096 cycles, and moves ``centre`` by
round(32 * (8192 - count) / ``kvco``). Only then does ``wake`` fall, about 4250
reference cycles (17 us) after ``burst`` fell. In the logic bench's
drift_close_bursts case (model at tt) ``wake`` stayed high 16.78 to 16.79 us after
``preset`` rose at each of the eight bursts. A move that leaves codes 28 to 173
walks the band first, and then ``wake`` stays high until the walk ends, 63.2 us
after the burst in the same case run from a nominal lane. The count measures the code error
that the burst would have corrected, whatever the gains of its decisions and
whatever the pump's mismatch, so it never accumulates over bursts (Design
review, review of the revised plan, finding 33). The 100 bursts of the centre_update case, with
5 % pump mismatch and a 1 % supply step, left ``centre`` on the right code.

A burst that is sampled high during this hand-off or count is E0 all the same:
``wake`` is already high, and the next edge (E1) drops ``preset``. The count is
dropped and the codes stay as they were, so the move waits for the next gap that
is long enough. For example, with ``burst`` low for three reference edges between two
bursts on the self-checking bench, the second burst saw ``preset`` fall exactly
one period after E0 and locked.

We do not count before ``preset`` rises, as the plan first had it. With the line
idle and ``preset`` low the pump's charge on decisions without a transition moves
C1 by about 40 mV/us on the model, and with data still on the line the loop holds
the VCO at the data rate, which carries no news about the code.

With ``ctrl.sleep`` low the lane runs in continuous mode:
bring-up still leaves it asleep, but once a burst has started the lane stays
awake with the loop closed when ``burst`` falls, and no centre move or
re-centring is made. Setting ``ctrl.sleep`` ends it at the next sample of
``burst`` low, as at a normal burst end.

Re-centring
-----------

With re-centring enabled and bring-up done, the sequencer counts reference
cycles in sleep, and every ``recentre_period`` of them it raises ``wake`` with
``preset`` high, waits 256 cycles and counts the VCO over 1024 cycles. One count
is 128 units of 15.26 kHz, so ``centre`` moves by
round(128 * (2048 - count) / ``kvco``) in one step. The logic bench's
drift_recentre case trains on the model at tt, then lowers the supply 2 % and
moves the temperature 40 C the way that adds to the supply's drift (colder on
the present set, whose VCO speeds up with heat), and the burst after
re-centring must lock with no payload error. That drift is -152 MHz, which
would take ``centre`` from 144 to about 201, so the first count walks from
band 3 to band 4 (centre 123) and the burst starts 1.17 MHz off. A burst that
arrives during the count aborts it and leaves every code as it was, and the
burst starts at once because ``wake`` is already high.

Band walk
---------

``centre`` is kept between codes 28 and 173, where ``ctrl`` lies between 0.25 and
0.44 V on the tt DAC table, because beyond it the charge pump runs out of headroom
during an acquisition pulse (Design review, fourth review, finding 29, and review of
the revised plan, finding 31). A move after a burst or from re-centring that would leave that
span is not made. The sequencer walks to the adjacent band instead, up when the
move was upward.

A walk moves band and ``centre`` together. ``centre`` goes to the code that
bring-up or an earlier walk found for 4 GHz in the new band. For a band never
centred it goes to 128 + round(-128 * e / ``kvco``), with e the band's error in
counts of the bring-up band search at code 128, kept to the span. Coarse counts
(1024 cycles) then move ``centre`` until a move is within 2 codes, at most four
times, and one fine count (4096 cycles) makes the last move. The pump gain is
then trained again as in bring-up step 3, which leaves ``kvco`` and ``cp_gain`` for
the new band. A walk whose count would leave the span walks on in the same
direction, and one past band 0 or 15, or one that the new band sends back the
other way, sets ``unreachable``, raises ``irq`` and ends on the band and code
whose last count was nearest 4 GHz. The pending flag of a walk that must wait
for a burst clears when the walk starts or ends.

A walk is paused by a burst, not abandoned. The burst runs on the codes C1 has
settled to, because ``ready`` was high when the link layer raised it, and after the
burst the walk repeats the count it was in. No count after the burst is made
then. The gain counts sit 32 codes either side of the operating code, so ``ready``
stays low through them (about 4700 cycles) and the link layer holds any burst
until ``centre`` is back and settled. On the self-checking bench, with bursts
every 24 us, a walk from band 5 to 6 and one from 5 to 4 each took two bursts
as pauses and finished. Each walk was started once, and every burst after it
locked within 1.8 MHz of 4 GHz at ``preset`` fall.

``ready`` falls whenever ``band`` changes or ``centre`` differs by more than 4
codes from the code it last settled to, and rises 64 reference cycles (256 ns)
after the last such move, since a band step moves C1's target by up to 0.17 V and
the DAC follows in about 0.2 us. It is also low during bring-up and while a walk
moves the codes. It is low for 64 cycles after reset.

Self-test and margin scan
-------------------------

The 1:2 word holds two ``clk_1g`` words in serial order, ``word[0]`` the oldest.
``word_clk`` is ``clk_1g`` divided by two in the logic. The older half is taken
from the macro's ``data`` pins at the ``clk_1g`` edge at which ``word_clk``
rises and the whole word at the edge at which it falls, each through a clock
gate of its own, so ``word`` changes on the ``clk_1g`` edge that takes
``word_clk`` low and the receiver has a full ``clk_1g`` cycle of setup and hold
at the rising edge. The word flops sample the pins rather than ``data_q``,
because ``data_q`` changes at every ``clk_1g`` edge and is gated off once the
preamble flag has risen. ``word_valid``
rises with the second complete word after ``wake`` and falls with ``wake``.

The checker runs on the gated edge at which ``word_clk`` falls while self-test is enabled
and the pump is running. It loads its register from the received words, and
once two words have filled it with a history that is not all zero it predicts
the sequence itself (b[n] = b[n-6] xor b[n-7] for PRBS7, b[n] = b[n-28] xor
b[n-31] for PRBS31), so an error counts once. Four clean words after seeding
lock it, and a mismatch before that seeds it again. An idle line therefore never
seeds it, and a line stuck at one never qualifies, because an all-ones register
predicts zeros.

A locked checker counts every mismatching bit, and drops its lock and seeds
again in two cases:

- Two all-zero words in a row. PRBS7 never gives an all-zero word and PRBS31's
  longest run of zeros is 30 bits, so real data never gives two.
- More than 64 mismatches in a block of 16 words (256 bits), that is a rate above
  a quarter. The blocks are counted from the lock. A checker locked on the wrong
  data sees about half its bits wrong and drops within a block, while a
  marginal eye, whose error rate is orders of magnitude lower, stays locked.

The mismatches in the run of zeros at the newest end of a word, and in an
all-zero word after it, are held back until a word with a one arrives, and are
then counted. When the run reaches two whole words they are dropped with the
lock, and they are also dropped when the checker stops. The idle tail of a burst
is therefore not counted. For example, in the logic bench's checker_idle_tail
case (model at tt) a payload of 1016 bits with 5 flipped bits followed by 320 UI
of idle line read exactly 5, and the lock dropped 10.8 ns after the payload's
last bit. A dead lane, with
``data`` stuck at 0 or 1, reads as an unlocked checker that counts nothing.
``status`` bit 10 shows the lock, so software can tell a checked burst with no
error from a dead lane, which reads 0 with the bit low.

The checker's outputs change at the edge at which ``word_clk`` falls, and the
``clk_1g`` counter takes them once, in the cycle after that edge, where
``word_tick`` is high. The counts reach ``errors`` with every handshake, and the
sequencer polls the handshake continuously in a burst, so ``errors`` trails the
checker by about 10 reference cycles and is complete after the burst ends. A
write of ``errors`` clears it, and an increment that lands in the cycle of the
clearing write is kept, because it counts words after the read that the write
follows.

The margin scan starts on ``ctrl`` bit 5 and waits for a burst. Both data trims
step together away from their calibrated codes, one code a step. Each step
settles 8 reference cycles and then dwells 64 words (1024 bits) with the
checker, counting only words that the locked checker took. The scan goes up
until a dwell sees errors, then down from the calibrated codes, and reports the
last error-free offsets in ``scan_high`` and ``scan_low``, for example +20 and
-25. A step that would take either trim past +127 or -128 ends that direction
there, never wraps, and sets ``scan_clipped``. The calibrated codes come back
when the scan ends. On a nominal lane at tt the scan read -71 to +74 codes,
about 150 steps of 63 reference cycles each.

A scan needs a locked checker, whose lock flag reaches ``ref_clk`` through a
synchroniser. The checker locks within a few words of the preamble, so a scan
waits up to 64 reference cycles of the burst for it and is otherwise refused
with ``scan_refused`` and no trim moved. With self-test off that happens 66
cycles after the request on the logic bench (scan_refused case). A dwell that
checked fewer than 64 words, a dwell whose handshake failed and a burst that
ends during the scan all fail it with ``scan_short``. The trims then return to
their calibrated codes and ``scan_low`` and ``scan_high`` keep the previous
results. In the scan_short case a burst end and self-test switched off in the
middle of a scan (the scan failed 22 cycles later) both leave status 0x201.

Timing constants
----------------

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Constant
     - Value
   * - Settle after a band or centre change, after ``wake`` rises and after ``cal_short`` rises
     - 256 reference cycles
   * - Band search window, target and reach
     - 1024 cycles, 2048 counts, +-163 counts
   * - Centring: binary search, fine pick
     - 1024 cycles, then 4096 cycles with target 8192
   * - Loop gain window and code span
     - 2048 cycles, 64 codes
   * - Gain target, ``kvco`` * (88 + 7 * g)
     - 23999
   * - Offset trial: settle, window, decisions
     - 8 cycles, 32 cycles, first 64 decisions, majority above 32
   * - Idle squelch on the data slicers
     - 3 codes of threshold (the trim code 3 lower)
   * - Wait for the other clock domain, each phase
     - 64 reference cycles
   * - Count after a burst: settle, window, target
     - 64 cycles, 4096 cycles, 8192 counts
   * - ``centre`` span of a walk, move and re-centring
     - codes 28 to 173 (``ctrl`` 0.25 to 0.44 V)
   * - ``ready`` after a band change or a jump of more than 4 codes
     - 64 cycles
   * - Margin-scan dwell
     - 64 words after an 8-cycle settle, within a 48-cycle window
   * - Margin scan's wait for the checker's lock in a burst
     - 64 reference cycles
   * - Checker seed, qualify and drop
     - 2 words with a non-zero history, 4 clean words, 2 all-zero words or more than 64 mismatches in a 16-word block
   * - ``gear_at`` at reset, and ``track`` after the first preamble edge on the model
     - 1, 10.5 to 12.5 UI

Review rules
------------

The plan's reviews left these rules for the logic. The last column is the case
that the self-checking bench must run for each.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Rule
     - How the logic meets it
     - Bench case
   * - ``ref_clk`` is a permanent input. It clocks the sequencer, burst timing and registers at all times, and is the frequency reference only during bring-up and re-centring.
     - Everything outside the ``clk_1g`` and ``clk_count`` domains runs on ``ref_clk``, and no state on ``ref_clk`` waits for either longer than 64 cycles. Both domains are held in reset while ``wake`` is low.
     - Several sleep and wake bursts after bring-up, checking ``preset`` and ``track`` timing and reading back ``errors``.
   * - During sleep the sequencer re-centres the VCO against ``ref_clk`` with ``preset`` high, by the measured error over the frequency per code, and every burst updates ``centre`` without accumulating the gain or mismatch errors of its votes.
     - Re-centring moves ``centre`` by round(128 * (2048 - count) / ``kvco``), and a count at ``centre`` after each burst by round(32 * (8192 - count) / ``kvco``). A burst aborts a count and keeps the codes.
     - Drift after training, with and without bursts closer than the re-centring period; 100 bursts with 5 % pump mismatch.
   * - The gear timer in the macro shifts gear 10 to 13 UI after the first preamble edge from most start phases, and the logic sets its code and can force tracking gain.
     - ``gear_at`` resets to 1, and ``track_force`` follows the margin scan and ``gear`` bit 3.
     - Preamble arrival swept over the eight slots of a word and a whole ``ref_clk`` period, checking the model's ``track``; ``track_force`` during the margin scan.
   * - ``track`` is low while ``preset`` is high, so it never stays high from the last burst.
     - The timer clears while ``preset`` is high, and ``track_force`` is gated with ``preset``.
     - Both synchroniser extremes and two consecutive bursts, with the model's assertion on ``track``.
   * - The charge pump is off while ``preset`` is high, which the circuit already does, so band search and centring on an idle line see no pump current.
     - Every count of bring-up and re-centring is made with ``preset`` high, and ``cal_short`` is never high with ``preset`` low.
     - Centring with the detector stuck at UP and at DN.
   * - Bring-up and every count end with a time-out, never a hang, when ``clk_1g`` stops or the VCO cannot reach 4 GHz.
     - Each bring-up step has a timer against ``timeout``, each handshake phase a 64-cycle limit, and band search fails when no band is within 8 % at mid-code.
     - A calibration that cannot succeed, on the model. ``clk_1g`` stopped in a band count and in a dwell, and a band search held past a short ``timeout``.
   * - The count never clocks the logic above its timed frequency (Design review, fourth review, finding 24).
     - The frequency count runs on ``clk_count`` (VCO/16), which the flow times at the fastest band of the characterised tables.
     - Band search with band 15 at 9 GHz at mid-scale, checking the band kept and the count of band 15.
   * - Kvco is measured to about 1 % and the pump current set within +-10 % of its target.
     - Counts over 2048 cycles 64 codes apart, and the 4-bit gain in 2 uA steps chosen by exact integer comparison.
     - The model's Kvco swept from 1.5 to 2.5 GHz/V, checking the trained step.
   * - A move that would leave ``ctrl`` 0.25 to 0.44 V walks to the adjacent band, briefly and resumably under traffic, and a drift that no band reaches is flagged. The link layer holds ``burst`` while ``ready`` is low.
     - The band walk, ``ready``, and ``unreachable`` with ``irq`` past band 0 or 15.
     - Walks up and down with bursts every 24 us, a burst requested as a walk starts, re-centring that walks, no band in reach.
   * - The margin scan stops at the ends of the trim range, never wraps, and sets ``status.scan_clipped``.
     - Each step is checked on both data slicers before it is taken.
     - A data slicer 60 mV off on the fast-corner eye, which must give either the flag or the right height.
   * - A scan is refused unless the checker is locked, and a dwell that checked fewer than 64 words fails it (Design review, fourth review, finding 26).
     - The synchronised lock flag gates the start, and the clk_1g side returns a full-dwell flag with each dwell.
     - A scan with self-test off, and scans cut by a burst end and by self-test switched off.
   * - The PRBS checker never seeds or qualifies on an all-zero history, and drops its lock after two all-zero words or a mismatch rate above a quarter, so a dead or idle lane never reads as error-free.
     - Seeding waits for a non-zero history, the lock drops as above, and an idle tail's mismatches are held back and dropped with the lock.
     - A 160-UI lead, an idle tail after the payload and a lane with ``data`` stuck at 0 and at 1, each with its exact count, in both modes.

Layout and power
----------------

The logic goes through the kit's stock OpenROAD flow (``flow/``). Synthesis
runs at the slow corner, and timing is repaired at the slow and fast corners
once the clock tree and ``word_clk`` exist. Before placement the flow checks the
constraints on the synthesised netlist. Every port without a delay, every
unconstrained endpoint and every unclocked register that ``check_setup`` lists
counts, and the flow goes on so that the bench can report the count. After
routing, each corner is timed in a session of its own on the extracted
parasitics.

Power is taken at tt in two ways. OpenSTA's vectorless estimate lets every
input toggle in a tenth of its clock's cycles. The figure we judge comes from a
burst instead. The flow bench builds the logic bench in Verilator around the
routed netlist, with zero-delay models of the kit's cells written from their
Liberty (``scripts/cell_models.py``), runs the case ``prbs7_errors`` up to the
end of its first burst, and dumps that burst from ``burst`` rising to
``burst`` falling. OpenSTA reads the dump pin by pin, so the registers, the
clock tree and the gated clocks all carry the burst's own switching. The
burst must lock on the routed netlist, or the bench fails.

Registers that hold still sit behind clock gates (``rx_clock_gate``), which
also open in reset. The APB registers open only for a setup phase, a write or
an error count. The sequencer's move, walk, training, trim and request
registers open only in the states that write them, the divider from ``start``
until ``done`` falls, and the margin scan from its request until it ends. On
``clk_1g``, ``data_q`` runs until the preamble flag rises (and for a count of
slicer ones), ``edge_q`` only for such a count, and the counter's groups only
when they can change, so an error fetch in a burst clocks little more than the
handshake. The rising side of the frequency count runs only from a request
until its result is loaded. ``step_timer`` and ``recentre_timer`` count on
``ref_clk`` all the time.

The checker and the 1:2 word are clocked on ``word_gclk``, which passes every
other ``clk_1g`` edge, so the paths between their registers are timed in two
``clk_1g`` cycles, with hold at the launching edge.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Figure (flow bench on commit a078213, routed and extracted)
     - Value
     - Row
   * - Constraint items
     - 2 (``ready`` without an output delay), 0 once it was given one
     - at most 0
   * - Routing violations
     - 0
     - at most 0
   * - Setup and hold slack, slow corner
     - 72 ps, 69 ps
     - at least 0
   * - Setup and hold slack, fast corner
     - 427 ps, 18 ps
     - at least 0
   * - Vectorless power at tt
     - 4.02 mW
     -
   * - Power in a burst at tt
     - 776 uW (0.097 pJ/bit)
     - at most 1.2 mW
   * - Of which ``clk_1g``, ``clk_count`` and ``ref_clk`` registers, clock tree
     - 136 uW, 18 uW, 60 uW, 409 uW
     -

In a burst the clock tree (409 uW) leads, and among the blocks the checker
(60 uW), the word (44 uW), the synchronisers (35 uW) and the sequencer (33 uW).
The burst figure was 1.76 mW with the vote pipeline and without these gates
(flow bench on commit 4f370e8), and the design notes (Logic power and routing
time) give each step. After that run ``ready`` got its output delay, the
constraint check was rerun alone on the run's synthesized netlist and listed
nothing, and the slow corner timed again on its routed design gave the same
slacks. No whole flow has run since.

Verification so far
-------------------

``scripts/lint.sh`` runs ``verilator --lint-only -Wall`` on ``rtl/`` and fails on
any warning. Two waivers sit beside their lines: ``rst_n`` is read by the
assertions' ``disable iff``, and ``pwdata`` has no register wider than 16 bits.
The assertions cover the APB handshake, the measurement handshake and the
sequencer's states, inside ``ifndef SYNTHESIS``. Icarus Verilog 13 does not
parse concurrent assertions, so they are also left out under ``__ICARUS__``.
The model asserts that its ``track`` is low whenever ``preset`` is high.

``scripts/reset_bench.py`` compiles ``tb/reset_tb.sv`` with ``rtl/`` in Icarus
Verilog, drives every input unknown and then random (seed 1) through reset and
16 reference cycles after it, and prints ``unknown_outputs``, which is 0 with
``ready`` among the outputs.

``tests/test_prbs_check.py`` runs ``tb/prbs_check_tb.sv``, the checker alone in
Icarus Verilog fed word by word, and checks counts worked out by hand: an idle
line and a line stuck at one never lock, ten inverted words from the third
locked word drop the lock with exactly 80 counted, an idle tail counts nothing
and drops the lock at the second all-zero word, four lost bits and a lost word
followed by data count their 10 lost ones, and PRBS31 from an all-ones register,
whose single all-zero words reach the locked checker, counts nothing and keeps
the lock.

``scripts/rtl_bench.py`` runs the self-checking bench, ``rx_digital`` closed
around the real-number model at the typical corner in Verilator, and prints one
line for each of its cases. It reads the typical parameter set
``tests/cases/model_params_tt.txt``, which ``make params`` makes from a tt
characterisation. The set's header holds a digest of the netlists, decks and
scripts that the characterisation read (the list is ``SOURCES`` in
``scripts/params_digest.py``), and ``tests/test_params_digest.py`` fails and
names the files when the checkout's differ, so a change of a block means
running ``make params`` again. On copies of the logic with a walk that starts
over after each burst and a ``ready`` that ignores code jumps, walk_up_traffic
(17 walk starts) and burst_in_walk (a burst held 9 cycles, before C1 had
settled) failed, as did rerun_fail and reset_sync on copies without the clear
of ``trained`` and without the reset synchroniser. Its transmitter holds a run of zeros between
bursts. The gear-shift and burst figures above come from it. Its checker cases
were also run once on a copy with the earlier checker on ``clk_1g``, to see that
they catch it: the 160-UI lead read 563 (PRBS7) and 505 (PRBS31) instead of 5,
the idle tail 182 and 184, the lane stuck at 0 locked the checker, and the
clearing write lost an increment of 2 (3 instead of 5). The Verilator
build checks the assertions of the logic and the model, and none fired. The bring-up and re-centring figures come from an earlier directed bench
with a behavioural stand-in for the macro.
