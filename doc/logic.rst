Logic
=====

The logic ``rx_digital`` (``rtl/``) trains the lane, times each burst, keeps
the codes trained between bursts and checks the data. It runs on three clocks.
``ref_clk`` (250 MHz) is always present and clocks the APB registers, the
sequencer and the reference side of every count. ``clk_1g`` and ``clk_count``
come from the macro's divider and exist only while ``wake`` is high. ``clk_1g``
(VCO/4) clocks the input words, the replay of the macro's gear timer, the vote
count, the 1:2 word, the PRBS checker and the ones and dwell counts.
``clk_count`` (VCO/16) clocks the frequency count alone. Band search runs the
VCO in every band, up to about 9 GHz in band 15 at ff, which would take
``clk_1g`` to 2.3 GHz. On ``clk_count`` the count stays at or below the
frequency the flow times it at. Every crossing between the domains is in
``rx_cdc``, so the flow can constrain them in one place.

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
     - ``clk_1g`` side: slicer ones, dwell errors, vote sum
   * - ``rx_vco_count``
     - ``clk_count`` side: frequency count on both edges
   * - ``rx_cdc``, ``rx_sync2``
     - Every synchroniser and the resets of the ``clk_1g`` and ``clk_count`` domains
   * - ``rx_preamble``, ``rx_gear``
     - Preamble detector for status, and the replay of the gear timer that gives each vote its gain
   * - ``rx_votes``
     - Net Alexander votes of a burst
   * - ``rx_word``
     - Input registers, 1:2 word and ``word_clk``
   * - ``rx_prbs_check``
     - PRBS7 and PRBS31 checker
   * - ``rx_margin_scan``
     - Vertical margin scan on the two data slicers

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
     - 0x04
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
     - [0] done, [1] band time-out, [2] centring time-out, [3] offset time-out, [4] ``offset_range``, [5] ``scan_clipped``, [6] unreachable, [7] busy
     - RO
     - 0
   * - 0x30
     - ``errors``
     - [31:0] saturating PRBS error count, any write clears it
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
is asleep, and clears every status bit except ``scan_clipped``. ``busy`` is
high during bring-up, re-centring, a band walk, the hand-off at the end of a
burst and a margin scan. ``irq`` rises when bring-up ends (done or failed) and
when ``unreachable`` is set, and falls when ``status`` is read. Software may
write the codes at any time, but bring-up overwrites them. ``gear_at`` and
the self-test bits must be written while no burst is running, because they cross
into ``clk_1g`` bit by bit.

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
measurement waits at most 64 reference cycles for the other clock domain, so a
VCO that never starts or a stopped ``clk_1g`` or ``clk_count`` ends the step with its time-out
flag and ``irq``, never a hang. After a band or centre change, and after
``wake`` rises, we wait 256 reference cycles (1.02 us) before counting, which
covers the DAC's 200 ns settling with room for a 90 mV step.

1. Band search. ``wake`` rises and ``centre`` is 128. Each band from 0 to 15 is
   counted over 1024 cycles, and the band whose count is nearest 2048 is kept. If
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

Bring-up then sets ``done``, raises ``irq`` and puts the lane to sleep
(``wake`` low, ``preset`` high) until the first burst. On the model with the
characterised tt set it takes 184 us of simulated time (model bench, bring-up
mode).

The two data slicers are left 3 codes (about 5 mV) of threshold above their balance point,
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

The logic never sees ``track``, but the vote count must know the gain at which
each decision was taken (see Votes). ``rx_gear`` therefore replays the timer on
the ``clk_1g`` words, which hold exactly the decisions the timer saw. From the
start it finds in a word, it marks the D0 decision ``gear_at`` + 1 half-rate
cycles later as the first at tracking gain, which is the first decision the
pump takes after ``track`` rises as long as the timer's latency stays under
half a half-rate period (125 ps). A timer that adds whole half-rate cycles after
its last count needs them in ``rx_gear``'s ``PIPELINE`` constant, which is 3
for the macro's timer and the model that copies it. We chose the replay over a synchroniser on the
macro's ``track`` because it needs no further output of the macro and gives the
gain decision by decision, where a synchroniser would leave two or three words
(16 to 24 decisions) in doubt. The synchronised ``track_force`` marks every
decision as tracking. In the arrival sweep above the replay marked the same 11
or 12 transitions at acquisition gain as the model's pump took, burst by burst.

The replay clears asynchronously while ``preset`` is high. The release passes a
rising-edge and then a falling-edge flip-flop, so the replay is armed 1.5
``clk_1g`` cycles after ``preset`` falls. The words it looks at by then hold only
idle decisions for an arrival at or after E1, so it never misses a start that
the timer saw.

The preamble detector on the words stays for status. It works back from the
newest bit over the alternating run and takes the first 1 of that run as the
first preamble bit, provided that only zeros lie before the run apart from the
one stray bit next to it, and a run of sixteen alternating bits after idle
counts as well. ``gear`` bit 4 reads 1 when it found the preamble in the last
burst, and it clears when the next burst's ``preset`` falls.

When ``burst`` is sampled low, ``preset`` rises at once. The sequencer then
fetches the burst's final vote sum through the handshake, makes the last centre
move and only then drops ``wake``, about 28 reference cycles after ``burst``
fell. A burst that is sampled high during this hand-off is E0 all the same:
``wake`` is already high, and the next edge (E1) drops ``preset``. A final
move that is ready at E0 is still made, a band walk waits until after the burst,
and the rest of the hand-off is dropped, so the next burst starts from the centre that the
polls of the last one had reached (see Votes). For example, with ``burst`` low
for three reference edges between two bursts on the self-checking bench, the
second burst saw ``preset`` fall exactly one period after E0 and locked. With ``ctrl.sleep`` low the lane runs in continuous mode:
bring-up still leaves it asleep, but once a burst has started the lane stays
awake with the loop closed when ``burst`` falls, and no centre move or
re-centring is made. Setting ``ctrl.sleep`` ends it at the next sample of
``burst`` low, as at a normal burst end.

Votes
-----

In every ``clk_1g`` word the logic forms the eight Alexander decisions of the
serial order, the first pairing the last bit of the previous word with the
first of this one. Each decision adds a weight in 1/64 of a tracking vote, the
charge that the pump's characterisation gives for that kind of decision over
the mean of a late and an early one, and a decision that the replay marks as
taken before ``track`` rose counts three times, because the pump runs at three
times the tracking current then.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Decision
     - Charge at gain code 3, tracking (fC)
     - Weight (1/64 vote)
   * - late (UP)
     - 1.68
     - +63
   * - early (DN)
     - -1.73
     - -65
   * - late, right after a transition
     - 2.19
     - +82
   * - early, right after a transition
     - -2.23
     - -84
   * - no transition
     - -0.08
     - -3

A transition right after another one (as in 1010) takes about 30 % more
charge, because the detector's stale windows act differently there. Note that
on the lane's channel the locked loop votes mostly early on such transitions
and mostly late on those that end a run, so equal weights read a net late
count while C1 stays put. On the model at tt that was about +40 votes in a
1000-bit burst (10 MHz of false move), and bursts closer than the re-centring
period then corrected only 14 MHz of a 38 MHz drift step each. The small
charge on a decision with no transition is answered by the loop with extra
late votes on a long burst, so it must be counted too. The ratios are the same
at every gain code of the characterised tt set.

The replay marks the decisions of the same word that the vote count looks at,
so no delay has to be matched. The decisions are counted, weighed, netted and
added to the sum in five cycles, the sum's high half a cycle after its low half,
because the whole sum does not fit one cycle at 1 GHz at the slow corner. On overflow the sum holds at the end of its range. With the
weights and the earlier twofold gear, the sum matched the charge on C1 to within
0.7 mV (about half a DAC code) on every burst of the drift cases at tt. That
comparison has to be made again on a parameter set characterised with the
threefold pump, because the committed tt set still holds the old pump's charges.

The sum is kept in 1/64 votes and rounded to whole votes. It is cleared when
the pump starts and stops when ``preset`` rises, both seen through a
synchroniser, so it covers the same words as the pump to within a word at each
end.

The sum times the charge of one vote is the charge that C1 took in the burst.
With Kvco * Icp at its trained value, one vote at tracking gain moves the VCO by

   Kvco * Icp_track * t_vote / C1 = 2 GHz/V * 22.2 uA * 97 ps / 16 pF = 270 kHz,

with t_vote the charge per decision over the pump current. The loop
characterisation measures 95 to 98 ps of it at every corner (about 0.78 UI,
the charge per late or early decision on PRBS7 at gain code 7 over that code's
current). That is 17.7 units of 15.26 kHz, which we round to 18, so ``centre``
becomes the code it held when ``preset`` fell plus round(18 * votes / ``kvco``). Icp follows 1/R and C1
the capacitor spread, so at ss and ff one vote moves the VCO about 0.7 and 1.6
times as far as this, and each burst corrects that share of the drift it saw;
the next bursts take the rest.

We make that move from every poll of the sum during the burst as well as from
the final fetch. The centring DAC is off C1 while ``preset`` is low, so a move
during the burst only takes effect when ``preset`` rises, and by then ``centre``
already holds all but the last poll interval (about 10 reference cycles) of the
burst. This matters when the next burst arrives before the final fetch is done,
because C1 is then held near the voltage the loop left it at, and the next
burst's votes start from there. Polled moves stay inside 0 to 255, and only the
final move walks the band. In continuous mode no polled move is made.

Re-centring
-----------

With re-centring enabled and bring-up done, the sequencer counts reference
cycles in sleep, and every ``recentre_period`` of them it raises ``wake`` with
``preset`` high, waits 256 cycles and counts the VCO over 1024 cycles. One count
is 128 units of 15.26 kHz, so ``centre`` moves by
round(128 * (2048 - count) / ``kvco``) in one step. The logic bench's
drift_recentre case trains on the model at tt, then lowers the supply 2 % and
moves the temperature 40 C, and the burst after re-centring must lock with no
payload error. A burst that
arrives during the count aborts it and leaves every code as it was, and the
burst starts at once because ``wake`` is already high.

When a move from votes or from re-centring would take ``centre`` past 0 or 255,
``centre`` is held at that end and the sequencer walks to the adjacent band in
the direction of the move, and searches ``centre`` again there (binary search
and fine pick, as in bring-up). If the fine pick is still at the same end and
the VCO still short of 4 GHz, it walks on. Past band 0 or 15 it sets
``unreachable`` and raises ``irq``, leaving the end band and code. A burst during
a walk aborts it, restores the band and the end code, and the walk starts again
after the burst.

Self-test and margin scan
-------------------------

The 1:2 word holds two ``clk_1g`` words in serial order, ``word[0]`` the oldest.
``word_clk`` is ``clk_1g`` divided by two in the logic, and ``word`` changes on
the edge that takes ``word_clk`` low, so the receiver has a full ``clk_1g``
cycle of setup and hold at the rising edge. ``word_valid`` rises with the first
complete word after ``wake`` and falls with ``wake``.

The checker runs while self-test is enabled and the pump is running. It loads
its register from two words, then predicts the sequence itself
(b[n] = b[n-6] xor b[n-7] for PRBS7, b[n] = b[n-28] xor b[n-31] for PRBS31), so
an error counts once. Four clean words after seeding lock it, and a mismatch
before that seeds it again. Once locked it counts every mismatching bit until it
stops. The counts reach ``errors`` with every handshake, and the sequencer polls
the handshake continuously in a burst, so ``errors`` trails the checker by about
10 reference cycles and is complete after the burst ends.

The margin scan starts on ``ctrl`` bit 5 and waits for a burst. Both data trims
step together away from their calibrated codes, one code a step. Each step
settles 8 reference cycles and then dwells 64 words (1024 bits) with the
checker, a word of an unlocked checker counting as 16 errors. The scan goes up
until a dwell sees errors, then down from the calibrated codes, and reports the
last error-free offsets in ``scan_high`` and ``scan_low``, for example +20 and
-25. A step that would take either trim past +127 or -128 ends that direction
there, never wraps, and sets ``scan_clipped``. The calibrated codes come back
when the scan ends. A burst that ends during a scan abandons it and leaves the
previous results.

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
   * - Vote, in 15.26 kHz units
     - 18 at tracking gain, 54 at acquisition gain
   * - Margin-scan dwell
     - 64 words after an 8-cycle settle, within a 48-cycle window
   * - ``gear_at`` at reset, and ``track`` after the first preamble edge on the model
     - 4, 10.5 to 12.5 UI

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
   * - During sleep the sequencer re-centres the VCO against ``ref_clk`` with ``preset`` high, by the measured error over the frequency per code, and every burst moves ``centre`` by its net votes.
     - Re-centring moves ``centre`` by round(128 * (2048 - count) / ``kvco``) and a burst end by round(18 * votes / ``kvco``). A burst aborts a count and keeps the codes.
     - Drift after training, with and without bursts closer than the re-centring period.
   * - The gear timer in the macro shifts gear 10 to 13 UI after the first preamble edge, and the logic sets its code and can force tracking gain.
     - ``gear_at`` resets to 1, and ``track_force`` follows the margin scan and ``gear`` bit 3. The votes take their gain from the replay of the timer.
     - Preamble arrival swept over the eight slots of a word and a whole ``ref_clk`` period, checking the model's ``track``; ``track_force`` during the margin scan.
   * - ``track`` is low while ``preset`` is high, so it never stays high from the last burst.
     - The timer clears while ``preset`` is high, ``track_force`` is gated with ``preset``, and the replay clears with ``preset`` and is armed 1.5 ``clk_1g`` cycles after it falls.
     - Both synchroniser extremes and two consecutive bursts, with the model's assertion on ``track``.
   * - The charge pump is off while ``preset`` is high, which the circuit already does, so band search and centring on an idle line see no pump current.
     - Every count of bring-up and re-centring is made with ``preset`` high, and ``cal_short`` is never high with ``preset`` low.
     - Centring with the detector stuck at UP and at DN.
   * - Bring-up and every count end with a time-out, never a hang, when ``clk_1g`` stops or the VCO cannot reach 4 GHz.
     - Each bring-up step has a timer against ``timeout``, each handshake phase a 64-cycle limit, and band search fails when no band is within 8 % at mid-code.
     - A calibration that cannot succeed, on the model.
   * - The count never clocks the logic above its timed frequency (Design review, fourth review, finding 24).
     - The frequency count runs on ``clk_count`` (VCO/16), which the flow times at the fastest band of the characterised tables.
     - Band search with band 15 at 9 GHz at mid-scale, checking the band kept and the count of band 15.
   * - Kvco is measured to about 1 % and the pump current set within +-10 % of its target.
     - Counts over 2048 cycles 64 codes apart, and the 4-bit gain in 2 uA steps chosen by exact integer comparison.
     - The model's Kvco swept from 1.5 to 2.5 GHz/V, checking the trained step.
   * - A move past an end of the DAC walks to the adjacent band, and a drift that no band reaches is flagged.
     - The band walk, and ``unreachable`` with ``irq`` past band 0 or 15.
     - The model's VCO drifted past a band edge, and beyond every band.
   * - The margin scan stops at the ends of the trim range, never wraps, and sets ``status.scan_clipped``.
     - Each step is checked on both data slicers before it is taken.
     - A data slicer 60 mV off on the fast-corner eye, which must give either the flag or the right height.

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
16 reference cycles after it, and prints ``unknown_outputs``, which is 0.

``scripts/rtl_bench.py`` runs the self-checking bench, ``rx_digital`` closed
around the real-number model at the typical corner in Verilator, and prints one
line for each of its 22 cases. Its transmitter holds a run of zeros between
bursts. The gear-shift and burst figures above come from it. The Verilator
build checks the assertions of the logic and the model, and none fired. The bring-up and re-centring figures come from an earlier directed bench
with a behavioural stand-in for the macro.
