Design notes
=====
Each design failure met on the way, with its cause and the fix. Figures are from
the block's own bench on the schematic, or on the RLGC model for the channel,
unless a note names the lane run.

Junction capacitance
--------------------

The kit's cards leave the junction section empty, so until every device carried
``asej``, ``adej``, ``psej`` and ``pdej`` the circuits had no drain or source
junction at all. With the geometry of the architecture on all 532 device lines,
the blocks ran slower and the slicer characterisation stopped. The table gives
the figures that moved: before (the block benches of the earlier ``make crossed``
and the sign-off run on commit 3580ee8), with junctions and the blocks unchanged
(block benches on this design, a run of ``scripts/crossed.py`` by hand), and
after the redesign (``make crossed`` as committed in the corners table, and lane
bench runs by hand on the committed circuits). All are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (tt / ss / ff)
     - Before
     - Junctions, blocks unchanged
     - After the redesign
   * - VCO band 15 at 0.44 V (GHz)
     - 8.37 / 6.18 at 0.55 V
     - 7.23 / 5.35 / 9.33
     - 7.11 / 5.51 / 8.87
   * - VCO band 0 at 0.25 V (GHz)
     - 2.68 / 2.08 / 3.37 at 0.2 V
     - 2.43 / 1.89 / 3.06
     - 3.18 / 2.62 / 3.84
   * - VCO at ss with doubled wires, band 15 at 0.44 V (GHz)
     - 4.56 at 0.55 V
     - 4.09
     - 4.22
   * - Kvco the logic measured (GHz/V)
     - 1.77 / 1.85 / 2.39
     - not run
     - 2.04 / 1.85 / 2.14
   * - Loop delay, end to end (UI)
     - 1.20 / 1.22 / 1.06
     - not run
     - 1.25 / 1.37 / 1.17
   * - Slicer clock to Q at 20 mV (ps)
     - 21.6 / 30.8 / 16.1
     - 33.3 / 45.9 / 24.9
     - 23.8 / 32.4 / 17.7
   * - Divider output delay (ps)
     - 31 / 44 / 23
     - 35.6-37.3 / 49.9-52.3 / 25.3-27.5
     - unchanged
   * - Deserialiser at ss with doubled wires
     - 0 errors on ideal clocks
     - 8 errors at 35 ps on ideal clocks
     - 0 in 432 bits on the macro's clocks
   * - Energy of the lane at tt (pJ/bit)
     - 0.158
     - not run
     - 0.177
   * - Control-node capacitance (fF)
     - 0.51
     - not run
     - 0.94 directly, 9 to 13 in all

The control node's total counts the 10 fF that the pump's replica amplifier
reads ``ctrl`` through (behind 500 kohm), which lies outside the loop's band.
The notes below give each block's change.

Lane bench
----------

Lane operating point does not converge
  The whole lane's DC operating point failed in gmin and source stepping, and so
  did the transient operating point. The deserialisers' dynamic flops have no DC
  path on their storage nodes with the clocks static, and the latches and the
  ring have no unique operating point. The lane now starts from zero state
  (``uic``). The static analog blocks (front end, bias, CTLE, charge pump, loop
  filter and centring DAC) get their operating point from a deck of their own with
  the same instance names, and that point is loaded as initial conditions, so the
  slow nodes (``vterm``, the DAC's ladder, C1) start settled.

Centring DAC too slow to sweep in time
  The DAC is a high-value R-2R ladder behind a unity-gain amplifier, so it takes
  hundreds of nanoseconds to settle after a code change. The VCO runs of the
  loop characterisation therefore drive ``ctrl`` from the bench through the DAC's
  output resistance, and take the DAC's transfer from operating points at all
  256 codes.

Payload shorter than the run
  The first bench sent 190 payload bits, so the last sampling instants fell past
  the sent bits and the eye came out closed. The transmitter now sends 210
  payload bits, more than the 200 UI that follow the preamble.

Lane run time
  At a 1-ps print step ngspice also capped its internal step at 1 ps, and the
  sparse solver was the default. With a 2-ps maximum step and KLU the clocking
  runs twice as fast, and the VCO frequency moves by 0.01 % (0.2 MHz at 2.3 GHz).
  The fine VCO runs of the characterisation, which set the 4 GHz point, and the
  lane use the same 2-ps step, so they agree with each other.

Transient run twice
  Under ``ngspice -b`` a deck whose ``.control`` block runs the transient runs it
  again in batch mode when the block ends, so the lane and VCO decks spent half
  their CPU time on a second, unused transient. Every control block now ends in
  ``quit``.

Lock agreement on the payload's wander
  With the new VCO, the model's burst from the tt lane's start phase took 69 UI
  to lock against the lane's 12 UI, although the two phase tracks lay within
  0.01 UI of each other: on PRBS7 both follow the pattern by up to 0.05 UI, and
  the model's track touched the window's edge at 65 UI where the lane's did
  not. A burst's lock, on the lane and on the model from the same start, is now
  judged over the 32-UI preamble against the settled phase of the payload, and
  the sign-off run gives 0.5, 3.7 and 1.9 UI of agreement. A span of 64 UI was
  tried first and still ended inside that wander.

Lock agreement at tt after the junctions
  On the junction-loaded circuits the model's burst from the tt lane's start
  phase and codes locks in 19.9 UI against the lane's 12.9 UI, over the 4 UI of
  the own row, while ss and ff agree within 1.3 UI. The two phase tracks lie
  within about 0.01 UI of each other over the whole burst. Just before ``track``
  rises at 19.8 UI the acquisition dither of the model touches +0.055 UI and that
  of the lane +0.045 UI, so only the model leaves the 0.05 UI window and its lock
  is counted from the end of that excursion. Taking the pump's charges through the
  loop resistor (so the replica sees the pulse's jump) moved the model's figure
  from 19.7 to 19.9 UI. With the gear timer in the macro, ``track`` rises 10.7
  UI after the first edge in the lane and 11.0 UI in the model, the dither ends
  there, and the tt lane locks in 13.8 UI against the model's 12.2 UI from the
  same start (1.6 UI apart, lane bench by hand on commit 09c1312).

Lock agreement at ff with the gear timer
  At ff the lane's burst starts 0.006 UI from its settled phase, and its phase
  stays within 0.006 UI through the whole preamble. The model from the same
  start dithers within 0.017 UI until about 9.5 UI, then runs one way by
  0.098 UI until 12.5 UI, and is back inside the 0.05 UI window at 16.3 UI
  (lane and model of the ff lane bench in the ``.ci/run`` on commit c33a50c).
  The lane's deserialised edge words read 0 through the whole preamble, so both
  edge slicers sit below the rising and the falling crossing alike and the
  votes alternate. The same holds in the model until its E270 sample, which
  rises with the line's baseline as it recovers from the idle run of zeros,
  crosses the threshold at 9.5 UI (-0.1 mV), and two votes of one sign at
  acquisition gain then move the clock 0.08 UI. The model's preamble sat 4 to
  8 mV below the lane's at all three corners. Part of that is the lane bench
  itself: it starts with ``uic`` from the operating point of the static blocks
  and the pads, and the channel's ladders and lines start from zero state, so
  the CTLE output is still creeping at the first edge (-137 mV at ff, against
  a DC level of -151 mV), while the model starts from a line idle for
  microseconds. An operating point of the whole lane without ``uic`` does not
  converge (gmin and source stepping fail), and initial conditions for the
  channel's inductors and lines are not built. With the model's line pinned to
  the DC level and the pump refitted, the model's burst from that start locked
  at 0 UI like the lane's (run by hand), but the first edge sample is within
  1 mV of the threshold there, so the figure at this start depends on
  sub-millivolt detail.

Lock agreement at tt after the pump refit
  In an earlier sign-off run of the pump refit and the detector's breaker (its
  commit was not kept; the circuits, model and lane bench are those of the
  following commits) the lane and the model from the same start followed the
  same phase within 0.007 UI through acquisition until 9 UI. The lane then ran
  0.078 UI past its settled phase and locked at 14.3 UI, while the model stopped
  on it and locked at 7.9 UI (6.4 UI against 4). In the run on commit c33a50c
  both overshot and agreed within 1.6 UI. What moved is where the edge slicers'
  dead band sits against the line's baseline, which the line step pinned to the
  DC level lowered in the model while the lane's line was still creeping from
  its zero-state start; ss and ff agreed within 0.1 and 0 UI.

Line at rest at the lane's start
  The lane starts from zero state, and only the nodes of the static blocks and
  the pads got their operating point, so the channel's inductors and T lines
  started at rest. The line then crept toward its DC level for some 100 ns
  (the slowest skin branch's L/R is 80 ns): in a run of the static blocks and
  the channel from the lane's initial state at tt (by hand), the CTLE output
  sat at -150.3 mV when ``preset`` fell and -158.0 mV at 20 ns, against its DC
  level of -161.8 mV. The channel now takes each side's DC current and the
  voltage at its input via from the idle operating point, which set every
  inductor's current and every T line's state, and its nodes get their
  operating point with the rest; the CTLE output then holds -161.84 mV from
  0.5 ns on, and a test runs the channel alone both ways. With this start the
  lane bench gives a lock agreement of 0.97, 0.02 and 0.08 UI at tt, ss and ss
  with doubled wire loads and 0 UI at ff (lane 13.1 against model 12.1 UI at
  tt; lane benches by hand at tt and ff and ``signoff sim`` at ss, and the same
  figures in the sign-off run on commit a83b3c2), against 6.4 UI at tt before,
  with 0 errors and eyes of 244, 275 and 200 mV at tt, ss and ff.

Lock within 16 UI
  The stretch row asks 16 UI. The model's lock sweep at tt on the tt
  characterisation of commit 09c1312 gave these, each a change of the loop
  against the design (code 7, ``gear_at`` 1):

  1. The design: 17.50 UI, worst at a +0.40 UI step and no offset.
  2. The acquisition step moved with the gain code: 16.84, 16.09 and 19.73 UI
     at codes 5, 6 and 9 (about -10, -5 and +10 % of step). A larger step
     dithers further at the shift, a smaller one slews longer.
  3. The shift one half-rate cycle earlier (``gear_at`` 0, which puts
     ``track`` 8.2 to 10.3 UI after the first edge, outside the 10 to 13 UI
     window): 16.17 UI at code 7 and 16.35 UI at code 9.

  The best is 16.09 UI, so the row stays printed as missed. The per-UI models
  of the plan gave 13 to 15 and 16 to 19 UI, and ours sits between them.

Lock at ss from a start 0.45 UI late
  The model's lock sweep at ss gave 28.98 UI against 28 on this design
  (``signoff sim`` of the lane bench at ss, and ``model_run.py`` by hand on
  its parameter set), where the earlier sign-off run of these circuits, on
  another machine, gave 17.8 UI (its parameter set was not kept, so the two
  were not compared). Its worst burst starts 0.455 UI late at -5 MHz, and the one at
  0 MHz takes 23.5 UI; every other burst locks within 18.5 UI. With the clock
  that far off, the data slicers sample within 0.05 UI of the preamble's
  crossings while the line still recovers from the run of zeros before it,
  so for the first 8.5 UI they read mostly equal bits: one early vote at
  1.6 UI, the breaker's UP at 6.6 UI, and votes of one sign only from 8.5 UI
  on. The gear timer had started at 3.6 UI on two differing pairs read before
  that stretch, so ``track`` rose at 12.5 UI with the phase still 0.3 UI off,
  and the rest slewed at a third of the step. The figure is chaotic in the
  start: the same parameter set with the line delay 0.03 ps longer gives
  17.79 UI, and with every VCO frequency 1e-5 higher 19.12 UI (runs by hand),
  so the sweep's 57 bursts sample a worst case that lies near 29 UI at ss.
  The gear timer now clears its count on an equal pair before ``track``
  rises (Gear timer, Equal pair before track), which keeps acquisition gain
  until the preamble reads as one: on the same parameter set the sweep gives
  20.95 UI at ss, and 19.11 and 21.76 UI at tt and ff as before (and 18.03 UI
  at ss with doubled wire loads; ``model_run.py`` by hand). The perturbed set
  gives 17.79 UI, as before.

Channel
-------

One T line behind the ladder
  A short ladder carrying the whole series resistance behaves like a lumped
  resistor, and lost 2.1 dB too little at 8 GHz and 4.2 dB too little at 12 GHz
  against a distributed line of the same RLGC. A lossless T line now follows each
  of the 12 sections, which keeps the ladder within 0.4 dB of the distributed line
  up to 12 GHz.

Pulse check blind to some elements
  Doubling the lowest skin inductance moved the pulse by only 0.01 %. The check
  now also compares the complex S21 down to 100 kHz, with a bound of 1e-4, which
  every doubled element breaks.

Effective skin coefficient
  Meeting 8 dB at 4 GHz with only 0.15 dB at DC needs a skin coefficient of about
  ten times that of smooth copper of the same DC resistance. It is an effective
  value for roughness and return path, and the netlist says so.

Front end, CTLE and bias
------------------------

Slow CTLE wake-up
  A 200 fF filter on the tail gate, fed only by the 20 uA of ``vbn``, left the
  tail at 0.17 V 5 ns after ``wake``. The cap was removed and the output common
  mode settles within 1.3 mV in 1 ns.

Peaking low at 0.42 V input common mode
  The tails run with about 0.13 V across them, and their output resistance
  shunts Rs at DC, so the peaking fell 0.6 dB. The zero moved to 0.55 GHz with
  Rs raised to 1150 ohm, which gives 7.7 to 8.9 dB over corners and common mode.

Bias spread and sleep current
  The (vdd - Vgs)/R reference was 6 % low at ss and 8 % high at ff, so it became a
  self-biased loop with a start-up kick. That loop stayed half on in sleep until
  the follower's gate was clamped as well, and its compensation cap was cut from
  60 to 10 fF so it settles within 1 ns of ``wake`` at ss.

CTLE compression at 4 GHz
  With a full 0.5 Vppd sine at 4 GHz on its inputs the CTLE compresses 1.4 to
  2.0 dB against the 1-dB budget, because 5 to 6 dB of gain at 4 GHz needs about
  1 Vppd of output and a 0.45 V output common mode leaves about 0.8 Vppd. A 40-fin
  input pair met it but lost 2 dB of peaking. On the channel's PRBS7 output the
  eye height compresses at most 0.18 dB (ss), and the long-run peaks 0.8 dB, so
  the budget row stays open and the model's CTLE must carry a cubic term.

CTLE boost across the crossings
  At 4 GHz the CTLE sits on the flat top of its response, where the boost is
  1 + gm*Rs/2, so it follows gm times Rs. With junctions in it gives 8.2 to
  8.9 dB at tt, ss and ff but 9.73 dB at ss and -40 C, 6.72 dB at ff, 125 C and
  0.665 V with a 0.42 V input, 5.01 dB at ss with passives 20 % low and 11.61 dB
  at ff with passives 20 % high. Three designs were run at all seven points
  (peaking at 0.45 and 0.42 V input common mode):

  1. A self-biased constant-gm reference inside the CTLE (Rref 3.3 kohm) and a
     48-fin pair at 8.7 uA a fin: 4.36 to 10.61 dB. The reference's gm*Rref
     moved from 0.39 to 0.79 over the cases, because its core sits in moderate
     inversion and its PMOS mirror errs by 10 % with drain voltage, and its
     current rose 1.5 times hot, which took the output common mode to 0.42 V.
  2. The same reference in weaker inversion with a 128-fin pair, Rs 400 ohm,
     Cs 700 fF and RL 300 ohm: 4.00 to 9.12 dB, 0.91 mW at tt and 2.86 dB of
     compression.
  3. The shared ``vbn`` tail with the 128-fin pair and Rs 400 ohm: 4.71 to
     8.75 dB, the narrowest spread, but 1.5 dB less gain at 4 GHz at ss and 3.2 to
     4.3 dB of compression.

  The tail with 0.10 to 0.16 V across it leaves saturation and shunts Rs at DC
  (0.45 to 2.8 mS against 1/(Rs/2)), and at a fixed current density the slvt
  pair's gm/I moves 1.7 times between -40 and 125 C, so a tail that follows only
  1/R cannot hold gm*Rs within the 20 % that 1 dB allows. The committed CTLE is
  unchanged, and the crossings stay listed. The next candidate is a pair in deep
  weak inversion (about 1 uA a fin) behind a constant-gm core, with PMOS bleed
  sources that hold the output common mode near 0.46 V, so the tail current is
  free to follow temperature. With resistor loads, 6 dB of gain at 4 GHz and a
  0.5 Vppd input ask 1 Vppd out, which a 0.50 V output common mode cannot give,
  so the compression budget and the present gain can only both be met with the
  output common mode held near 0.455 V at every corner.

StrongARM slicer
----------------

SR latch memory
  A NAND SR latch loaded the regenerating nodes differently depending on its
  held state, a hysteresis of over 20 mV. Inverters now isolate the latch, and the
  output stage drives ``q`` and ``qb`` with a weak keeper.

Trim too weak or non-monotonic
  Switches on the drain side dumped charge into the integrating nodes, and
  current that acted only during evaluation lost out to the input pair, giving
  about +-35 mV. The sinks were moved to act while ``clk`` is low, with the reset
  PMOS carrying their current. A plain two's complement DAC switched 255 units
  between codes -1 and 0, so the code is applied as sign and magnitude with a
  half unit on the active bank.

LSB over corners
  An lvt mirror for the trim tracked only the resistor while the input pair's gm
  moved with process and temperature, so the LSB spread about +-40 %. An rvt
  diode into slvt sources brought it to 1.68 to 2.13 mV averaged over the range.

Residual offset at ss
  With 15 mV sigma on every device, the first trim DAC left 15.2 mV after the trim
  search at ss on the worst of eight seeds, against 8 mV. Its low and high bits
  came from two bias chains in deep subthreshold without degeneration, so the
  hand-over to bit 3 was off by 30 to 40 %. The second DAC mirrored every bit
  from one slvt diode with about 0.1 V of degeneration under each source. That
  was not enough (see Trim steps at the binary carries).

Offset deck after a failed transient
  At ss and -40 C two of the offset bench's 240 transients lost their operating
  point. ``scripts/offset.py`` failed the run on ngspice's messages, but the
  deck's own count printed no failure, because a failed transient left the last
  decision in place. The deck now clears the decision and end time before each
  transient, so a failed one counts.

Trim DAC switches
  On the drain side, the idle bank's shared node floated to 0.48 V and emptied
  into the integrating node during evaluation (code 0 came out 50 to 120 mV off).
  On the source side with leakers, off bits' source nodes dumped charge late in
  evaluation (code 0 at -38 mV). The second DAC switched each bit at its gate,
  with a capacitor against the drain kick. With 0.25 V across its source
  resistors the charged source nodes flattened or reversed the small codes, so
  it used 0.1 V.

Clock to Q with junctions
  With junctions in, clock to Q at 20 mV rose from 21.6 to 33.3 ps at tt and
  from 30.8 to 45.9 ps at ss (53.6 ps at ss with doubled wires). Taking the
  junctions off group by group put about 5 ps at ss on the trim sources' drains
  (19 fins on each integrating node), 7 ps on the latch and input devices and
  3 ps on the SR stage. A 20-fin tail and an 8-fin input pair, 4-fin latch NMOS,
  2-fin latch PMOS and 3-fin reset PMOS give 23.8, 32.4 and 17.7 ps at tt, ss and
  ff and at most 31.1 ps at the crossings. At ss with doubled wires it was 36.5 ps,
  over the 35 ps planned, partly from the doubled clock wire's slower edge. The
  trim DAC that followed has only the 8-fin top switch of its bank on each
  integrating node (see Trim steps at the binary carries).

Trim range at ff with passives high
  The trim current of the second DAC followed the resistors while the pair's gm
  followed process and temperature, so the range at ff with passives 20 % high
  fell to +-152 mV. More bias current and a weaker reset PMOS gave +-239 mV there,
  at the price of a strongly convex transfer (1.2 mV a code near zero at tt,
  2.5 mV averaged over +-64 codes, 2.2 times less gain at ff with passives high
  than at tt).

Held decision in the offset deck
  The held ``q`` couples back into the latch, and on the trim DAC below the
  threshold with ``q`` held high and held low differed by 2.1 mV at ss. The
  offset deck let a plain operating point pick ``q``, so some bisections ended a
  few millivolts off. It now starts every transient with ``q`` and ``qb`` at
  mid-rail, as the characterisation does.

Trim steps at the binary carries
  The offset bench, once it ran the logic's own search and the data slicers'
  squelch, left seed 2 9.65, 10.25 and 10.05 mV from balance at tt, ss and ff,
  and the largest step between adjacent trim codes at the codes the search
  reached was 11.6 mV, from code 15 to 16 (bench runs by hand on the second
  DAC). Without mismatch the steps at tt were 1.0 to 1.4 mV a code, but 3.4 mV
  from code 7 to 8, 3.8 mV from 15 to 16 and 4.8 mV from 31 to 32. There were
  three causes. The source node of every bit discharged into the integrating
  node late in the decision, the same charge for a 1-fin bit 0 as for a 1-fin
  bit 3, which took about 0.6 mV off each of bits 0 to 2. The bias chain's
  PMOS mirror ran at 0.36 uA a fin, so a 21 mV draw on it raised its current by
  77 %, and bits 3 to 6, at the diode's density, followed while bits 0 to 2 and
  the half unit did not. And each bit's own source device set its weight, about
  10 % a device for 15 mV.

  The present DAC takes every bit as a resistor from one cascode source a bank,
  switched at its foot, so mismatch moves only the gain of a whole bank. Four
  versions were simulated on the way. With the cascode gate held at a divider
  of vdd, the cascode returned its source charge into the integrating node once
  that fell below it, and code 0 sat 29.5 mV below code -1. Switching the
  cascode gate from the divider with the clock sagged the divider by 36 mV under
  a running clock, so a single decision and a running slicer disagreed. A PMOS
  switch above the cascode held the range to 16 to 28 mV. With the gate switched
  to vdd the steps were even, but the gain spread four times between ss with
  passives low (2.6 mV a code) and ff with passives high (0.66 mV a code), and a
  data slicer trimmed near code 24 at ss with passives low would sit 9.4 mV from
  balance. So the bank is now cut from the integrating node by an NMOS on the
  inverse clock, the cascode gate is static, and the cascode source sits at
  Iref*Rreplica, where Iref comes from a PMOS with its gate near 0 V. The bit
  currents then follow the reset devices' drive and not the resistors, and the
  spread between those two crossings fell to about three times. The offset
  bench on this DAC gives 6.55, 5.65 and 5.75 mV at tt, ss and ff (the data
  slicers, with the squelch), at most 1.85 mV on the edge slicers and steps of
  0.95 to 2.45 mV (bench runs by hand). A data slicer whose balance falls just
  above a code is left three steps away, which is where those figures come
  from.

Operating points of the resistor trim DAC
  The first resistor trim DAC selected its bank with a 16-fin switch at the
  bank's foot. The idle bank's cascode source, bit nodes and foot then floated
  on leakage, and the characterisation's decks lost operating points: about six
  in 768 trim-current codes at tt, ss and ff (one for the second DAC), and 13 of
  51 threshold bisections over +-0.45 V at tt, ss and ff (none for the second
  DAC), so the characterisation stopped at tt and ff. A 2 Mohm keeper on each
  cascode source helped a little. The bank is now selected at its cascode gate,
  which the idle side holds at 0 V, so every node of the idle bank rests at
  ground, and the foot switches are gone. That left 4 of the 51 bisections
  losing an operating point and none of the five that had stopped the
  characterisation. The losses also depend on the operating points solved
  before them in the same run: a trim-current code lost in a group run
  converges in a run of its own. The script now solves each code of a group
  that failed plain and shunted in a run of its own, and reruns a threshold
  bisection that lost an operating point with the shunts.

Word loads in the deserialiser and gear timer benches
  With the resistor trim DAC, and equally with the second DAC and 2 fins of
  extra load on its clock pin, the deserialiser bench at ff and the gear timer
  bench at ff with passives high stopped with a time step too small, at the
  ``clk_1g`` edge where the word's logic-input stand-ins switch together. Their
  inverters drove nothing, so their outputs moved in well under a picosecond.
  Each now drives 1 fF, the next gate's input, and both benches run through.

Lost operating points in the slicer decks
  The benches feed the trim diode from an ideal 20 uA source, and an early Newton
  step with the diode off threw ``vbn`` to about 1e26 V, in about one operating
  point in a hundred and mostly at -40 C. This is why two of the offset bench's
  transients failed at ss and -40 C. A 1 Mohm across the source, standing for the
  bias mirror's output resistance, and a nodeset of 0.33 V on ``vbn`` cleared
  every failing case, and the offset bench completes there with 4.72 mV. A full
  nodeset on the slicer's nodes, ``rshunt`` and a supply ramp were tried first
  and either left failures or moved later operating points.

Trim current not monotonic at ss
  A plain operating point could leave the SR stage's keeper on its metastable
  point (``q`` near 0.3 V), where the slvt drivers leak 12 to 18 uA at ss, so
  the trim current measured by the characterisation stepped back between codes.
  The trim-current deck now holds ``q`` and ``qb`` through a 2 ps transient
  before each code's operating point, and codes 118 to 127 rise in steps of
  about 1 uA.

Trim-current operating points by corner
  After the slicer redesign, one group of the characterisation's trim-current
  deck still lost an operating point: code -89 at ff and -40 C, then, with
  1 Tohm shunts on every node, a code of the -64 group at tt, which had converged
  without them. More iterations alone cured the ff code in isolation but not
  inside the group. Each setting cures codes that the other loses, so the script
  now runs a failed group once more with the shunts and 500 iterations, and the
  groups converge at tt and ff in hand runs of the line characterisation.

Clocking
--------

No operating point in the clocking
  At ss and ff the device model returned NaN during gmin and source stepping of
  the divider, and the sleeping ring and buffers converged badly. Every ring node
  is clamped in sleep and the divider latches are forced through NAND gates on
  ``wake``, but the divider still needs a zero-state start, as the lane uses.

Band range and Kvco spread
  Explicit ring capacitors spread 20 % each way and the tuning fingers ran out of
  headroom, so ss band 15 reached only 3.3 GHz, and Kvco spread 2x between ss and
  ff with the fingers in triode. MOS gate loads, stronger fingers, a larger
  reference diode, an slvt control device and 470 ohm of degeneration give
  1.72 to 2.41 GHz/V and at least 40 % band overlap.

Slow clock edges
  4-fin buffer drivers gave 36 ps rise times at tt. 7 fins give 21 ps at tt, and
  35 ps at ss, which is slower than the 20 ps planned.

VCO range at ss with doubled wire loads
  With every wire load doubled, the ring at ss topped out at 3.52 GHz in band 15,
  and the stretch run lost 53 of 132 bits. The doubled 2-fF wires on the ring
  nodes took 20 % off the frequency at a fixed ring supply, more than the top
  band's 5 % of headroom, and binary-weighted fingers could not widen the range
  without a first step of 38 % at ff, where bands 0 and 1 then stopped
  overlapping. The ring now runs on slvt devices with half the gate load (100
  fins), so 4 GHz needs only 0.32 to 0.40 V of ring supply and the fingers keep
  their headroom, and the band code works on two levels: b3 and b2 switch the
  mirror's diode so that each coarse step multiplies the ring current by about
  1.58, and b1 and b0 add fingers in steps of 14, 12.5 and 11 %. The steps were
  placed again for the junctions and the narrower ``ctrl`` window (below).

Kvco rising steeply with ctrl
  With 470 ohm under a 4-fin control device, the device set the slope, and at
  ff Kvco rose from 0.4 GHz/V at 0.25 V to 3.1 GHz/V at 0.45 V. Training on the
  model measured 3.0 GHz/V there and left the gain code at 0, its lowest. A
  6-fin device over 2 kohm lets the resistor set the slope, so Kvco rises at
  most 1.4 times from 0.35 to 0.45 V, and in the last sign-off run's lane
  benches the logic measured 1.77, 1.85 and 2.39 GHz/V at tt, ss and ff and
  1.73 GHz/V at ss with doubled wires.

Ring supply lag
  The 200-fF decap on the ring supply, with the ring's own 1 kohm or so, lagged
  ``ctrl`` by about 0.25 ns at ss, two UI of loop delay. At 50 fF, with the
  control stage above, the loop delay that the lane bench's characterisation
  measures end to end at ss fell from 1.52 UI (a hand run of the lane bench
  before the change) to 1.22 UI in the last sign-off run.

VCO table against the lane's start
  The lane's VCO frequency at the moment ``preset`` falls read 3.0 to 3.5 MHz
  above the model's table at tt, 7.7 to 8.0 MHz at ff and 0.5 to 0.7 MHz at ss.
  Changing one thing at a time on a deck that starts like the lane showed that the
  slicers' and deserialisers' real clock pins move the frequency by under
  0.02 MHz against the table's linear loads, and the stepped fine runs by -0.8 to
  +1.0 MHz. The rest is the lane's start: it runs from zero state with the static
  blocks' nodes set from their operating point, but the devices' internal nodes
  start at zero, so the centring DAC's output jumps 1.5 to 2.5 mV within 20 ps and
  takes some 300 ns to return, and C1 follows it through the preset switch. Over
  the lane's 2.5 to 4 ns window ``ctrl`` sits 1.1 mV high at tt, 3.6 mV at ff and
  0.5 mV at ss. The table's fine bands are now read at the ``ctrl`` that the
  lane's start leaves (a run of the static blocks alone, at three codes) and scaled
  by one start like the lane's near 4 GHz, and they agree with the lane's start
  within 0.6 MHz at tt, ss, ff and ss with doubled wire loads, for 42 to 46 CPU
  seconds more a corner. The offset is an artefact of the testbench's start, which
  a chip that sleeps with ``preset`` high does not have, and the table now carries
  it so that the logic, trained on the model, centres the lane the testbench
  starts. A 1 ps step reads 0.94 MHz above 2 ps at tt, and the lane and the table
  both use 2 ps.

Band overlap lost in the narrower window
  With junctions in, the ring ran about 10 % slower (band 15 at 0.44 V: 7.23 GHz
  at tt, 5.35 at ss, 4.09 at ss with doubled wires), and with the pump's
  headroom the ``ctrl`` window shrank to 0.25 to 0.44 V. The old steps, 4 to 10 %
  of the frequency against bands 7 to 11 % wide, then overlapped by -11.5 % at
  ff, 6 % at tt and 15 % at ss. A coarse ratio of 1.42 (diode 60, 86, 122 and 173
  fins) with 10- and 21-fin fingers on a 118-fin base gives near-equal steps of
  4.5 to 6 % and at least 39.7 % overlap inside the window at the three corners,
  the four crossings and ss with doubled wires. 4 GHz now sits in band 0 at ff,
  3 or 4 at tt, 8 at ss and 14 or 15 at ss with doubled wires (VCO bench, bands
  stepped in one transient at 0.25, 0.345 and 0.44 V).

Kvco low at the bottom of the window
  On the shared foot the control device's source sat 0.09 V up, so at 0.25 V it
  was near threshold, the slope almost doubled across the window, and ff gave
  1.35 GHz/V at 4 GHz. The control device now has a foot of its own, 12 fins and
  3.3 kohm, which keep the slope within about 1.2 times across the window.

Kvco spread with process and resistors
  With the ``ctrl`` current set by a resistor and the fixed current by a device,
  the share of ``ctrl`` shrank at ff with passives high (overlap 30.0 %) and grew
  at ss and -40 C (2.64 GHz/V). The fixed path is now a 24-fin slvt device over
  1.3 kohm, so both currents follow the resistors. Kvco at the band that holds
  4 GHz is 2.00, 1.79 and 2.10 GHz/V at tt, ss and ff, 2.44 at ss and -40 C and
  1.54 at ss with doubled wires. The spread left is temperature: cold lowers the
  fixed current against the resistor-set one, and the top bands at ss compress
  the mirror's 0.25 V of headroom.

Loop blocks
-----------

UP/DN mismatch
  Plain mirrors for the UP sources gave 10 to 45 % mismatch at ``ctrl`` 0.55 V
  with 0.115 V of headroom at ss. A half-size replica of one pump half now holds
  its output equal to ``ctrl`` through an amplifier that sets the UP gate voltage,
  with slvt sources, switches and amplifier load, giving 2.4 % at worst.

Half-UI hang breaker
  With the clock half a UI off at the start of a burst, the data slicers sample
  the preamble's crossings and read the same level, while the edge slicers read
  the bit centres. UP and DN then fire together and cancel, and the loop stays
  there (Design review, review of the revised plan, finding 36). Each half of
  the detector now has a gate that sees equal data with the edge sample apart,
  behind 20 kohm into 10 fF and an inverter that holds DN low, so UP fires alone
  once the state has lasted 0.17, 0.29 and 0.46 ns at ff, tt and ss. It lets go
  0.11 to 0.25 ns after a valid state returns. On the bench's invalid state DN
  now carries 0.03 to 0.08 of UP's charge, against 0.96 to 0.98 before. Three
  designs were tried:

  1. DN gated directly by the data transition (one OAI33). In the stale
     windows a late decision after a run and an early one before a run look
     like the hang for 63 ps, so the gate dropped DN there or dropped the DN
     that had cancelled UP. On PRBS7 at tt a late decision rose from 5.66 to
     8.56 fC and an early one fell from -5.46 to -3.73 fC, so it was not kept.
  2. The filter with 1-fin devices, 20 kohm and 15 fF. ``hold`` needed about
     0.6 ns at tt, DN still carried 0.14 of UP's charge, and the release took
     0.35 ns. Two-fin breaker devices, 10 fF, a 2/6 inverter and a 4-fin
     release diode fixed that.
  3. The first resize left the DN fall about 3 ps slower, and the tracking
     charges at ss moved from 1.454 and -1.686 to 1.407 and -1.728 fC. A 6-fin
     hold PMOS with 2-fin lower PMOS and a 1-fin hold NMOS brought every charge
     class back within 1.3 % of the detector without the breaker.

  The loop delay grew by 0.009, 0.031 and 0.006 UI at tt, ss and ff (1.200,
  1.373 and 1.145 UI), and the detector's power from 0.0057 to 0.0090 mW at tt
  (pd_cp and char_loop runs by hand at tt, ss and ff; the crossings were not
  run).

Track gain and current level
  The reference rose in track mode, so ``track`` gave 0.54 of the acquisition
  current, and the current ran 10 to 16 % high. A 5-fin track diode and resized
  reference and base diodes give 0.48 and 30.7 to 58.5 uA over the codes at tt.

Preset settling at ss
  An 8-fin preset switch measured 1.2 to 1.7 kohm at ss, leaving 1.7 to 2.3 mV
  after 200 ns. At 32 fins it is under 0.42 kohm and the error is 0.48 mV.

Centring DAC buffer at ss and -40 C
  The crossed-corner run at ss and -40 C left C1 1.64 mV off 200 ns after
  ``preset``, against 1 mV. The buffer's 64-fin input pair left its tail only
  19 mV at a 0.2 V input there. At 128 fins the tail keeps 27 mV and C1 is
  0.45 mV off, and ss improves from 0.48 to 0.25 mV.

Centring DAC range at ss
  The DAC's output follows the supply, so at ss the top code reaches 0.521 V
  instead of 0.55 V. The lane finds 4 GHz inside the range at every corner.

Replica chasing each pulse
  Measured with the pulse, from the detector into the real loop filter with C1
  held at 0.25 or 0.44 V, the UP/DN mismatch was 6.5 to 20.3 % at tt, though the
  static figure was 0.4 %. Each pulse moves ``ctrl`` by Icp*R at once, the replica
  amplifier read ``ctrl`` directly and chased every jump, and the slow replica
  output left ``vbp`` about 11 mV low for a nanosecond after each UP edge, 10 to
  17 % more UP charge. The amplifier now reads ``ctrl`` through a 5-ns RC.

Pulse drains away from the replica point
  With the filter alone, UP at 0.44 V ran 5 % short at tt, because during a pulse
  the drains sit Icp*R above or below C1. Two resistors of 4 x 1.2 kohm in the
  replica, carrying a quarter of Icp, drop exactly Icp*R each, so the replica's
  UP switch sits where the UP drains sit in a pulse and its DN switch where the
  DN drains sit, and the drop follows the gain code, ``track`` and the resistor
  spread as the jump does. The static mismatch with both drains at ``ctrl`` is
  now large by design (1.3 to 3.5 % at 0.375 V, up to 51 % at 0.2 and 0.55 V),
  so the block bench judges the pulse.

Dump nodes swinging at the UP edge
  ``src0`` dumped at 0.32 V and had to rise 0.16 V at an UP edge near 0.44 V, so
  it conducted backwards and kicked ``vbp`` up by about 10 mV, -8 % at tracking
  gain at ss. 4-fin rvt UP dump diodes, slvt DN dump diodes and 4-fin UP
  switches (the replica now models their drop) give at most 4.32 % over codes 7
  and 15 and tracking gain, at ``ctrl`` 0.25 and 0.44 V, at the three corners and
  the four crossings. At ss with doubled wire loads it is 5.31 %, from the same
  swing. A 100 fF decap on ``vbp`` made it worse (-8.9 % at ss). Holding the dumps
  at ``ctrl`` with a class-AB buffer would remove it, and is not built. The
  filter first used 100 fF behind 50 kohm, which put 100 fF on ``ctrl`` at low
  frequency against the 30 fF budget, and now uses 10 fF behind 500 kohm.

Pump at the 0.04-UI acquisition step
  The acquisition current rose to 44 + 3.5 x code uA and ``track`` now divides
  it by three. Scaled straight up, with 44-fin sinks, a 40-fin source and the
  old dumps, the mismatch with the pulse at tracking gain was +8.8 % at 0.25 V
  and -2.9 % at 0.44 V at tt, and +7.9/-5.7 % at ss. At a third of the current
  the source and sink nodes swing by half the control window at each edge,
  because the dumps sit at fixed levels. We tried 12-fin sinks with diode and
  2R dumps on both sides (+4.1/-5.0 % at ss), and followers on filtered ``ctrl``
  at both dumps and then at the UP dumps only (+1.4/+2.9 % at ss, but +5.3/+7.3
  % at ff). The UP dumps now go into 16-fin pmos followers whose gates sit one
  Vgs below filtered ``ctrl``, so the two drops cancel over corners and
  temperature. The DN dumps are rvt diodes with 2R in series, so their level
  moves by Icp*R as the drains do.

Replica filter rising in a run
  With the 5-ns filter, ``ctrl_mean`` rose about 5 mV during a 1-ns UP run and
  the UP current rose 2 to 3 % at 0.44 V, where the source is near triode. The
  filter is 20 ns now (2 Mohm with the 10 fF).

Preset leakage through the followers
  Above the control window in preset the replica runs out of headroom, the
  followers lift the UP source nodes to about 0.65 V, and the UP switches
  leaked 185 nA at ss. ``preset`` now pulls the UP dumps down (19 nA worst, at
  ss with passives low). Pulling the follower gates down instead kicked the
  filter node when ``preset`` fell, and put ff with passives high at +6.4 %.

Track ratio
  A track diode beside the reference moved ``vref``, so the division drifted
  with the code. ``track`` now switches off two thirds of every sink (4 fins
  always on and 8 gated in each half, the replica split the same way), which
  fixes the ratio by fin count. The short sinks still run with their drains
  higher at the smaller jump, so acquisition over tracking is 3.04, 2.94 and
  2.84 at codes 0, 7 and 15 at tt. A cascoded sink would remove the rest but
  has no headroom at 0.25 V.

Pump currents at a static point
  The characterisation read the pump's current as the mean of UP and DN at a
  static operating point. There the replica's filtered ``ctrl`` equals ``ctrl``,
  the replica's UP side runs out of headroom, and the static UP current reads
  far high (101 against 57 uA at ss, code 7). The loop-gain code then came out
  one low. The characterisation now takes the DN current, which the replica
  makes the UP pulse's current equal.

With these, the worst pulse mismatch over codes 7 and 15 and tracking gain at
``ctrl`` 0.25 and 0.44 V is 2.68, 2.88 and 2.69 % at tt, ss and ff, at most
4.37 % at the crossings (ss with passives low, code 15 at 0.44 V) and 2.89 %
at ss with doubled wire loads (block benches run by hand on commit 77b6032).
The pump takes 0.113 mW at tt and adds 0.86 fF on ``ctrl``, and the loop delay
at ss is 1.34 UI.


Deserialiser
------------

No two-pin clocking
  Every 1 GHz edge follows a clk0 edge by the divider delay, so with one shift
  clock per instance the E90 and D180 captures had about 30 ps of margin. Each
  instance now samples its slicer on a clock of its own, shifts on clk180 and
  captures on ``clk_1g``.

Error check silently dead
  The deserialiser bench compared words inside ``if`` with vectors ngspice
  rejected with only a warning, so it never counted errors. It compares in
  ``let`` first, and a planted one-cycle misalignment gives 16 errors.

Hold margin at ss
  The instances sampled 187.5 ps after their own clock have 40 to 50 ps of hold
  margin at ss, against about 60 ps planned.

Divider delay against the deserialiser's capture
  The first divider made ``clk_1g`` with a second toggle clocked by ``clk2g``, so
  ``clk_1g`` rose 90, 138 and 61 ps after clk0 at tt, ss and ff in the lane, while
  the deserialisers' shift registers move about 145 to 160 ps after clk0 on
  clk180. At ss the words were captured only about 20 ps before the shift, and the
  slow corner with doubled wire loads lost 50 bits of 159. Both divided clocks are
  now made by flops clocked straight from clk0, so every divider output moves 22
  to 44 ps after a clk0 edge (53 to 56 ps at ss with doubled wires), inside the
  10 to 60 ps that the deserialiser was designed for.

Deserialiser clocks at ss with doubled wire loads
  The stretch row ``prbs_double_wire`` has had five recorded attempts, each a
  lane run at ss with every wire load doubled on the codes the logic found on
  the model there:

  1. With the VCO's new reach the lane locked and lost 11 of 153 bits, all on
     D0. Each local clock buffer's 1-fin first stage drove 4.8 fF of wire, so
     D0's sampling edge came 80 ps after clk270, 10 ps before D0 changed.
  2. A faster sampling buffer (2 and 4 fins) gave 0 errors in 153 bits, but the
     crossed-corner run of the deserialiser bench then found 24 errors in 432
     bits at tt and ss on E270, which samples and shifts on the same edge and
     lost that race to its faster sampling clock. That design was not kept.
  3. The same deserialiser with the VCO's linearised control stage lost 1 bit
     of 160.
  4. With the buffers back at 1 and 2 fins and D0 sampled on clk180, the lane
     lost 9 of 160 bits, now on D180, and the deserialiser bench at ss with
     doubled wires lost 5 bits of 432 on D180 too: the slow, unequal edges of
     the 1-fin shift buffer left master and slave of its C2MOS flops open
     together.
  5. All three local clock buffers at 2 and 4 fins, dummy gates for three flops
     on the sampling buffer so that it is exactly as slow as the shift buffer,
     D0 back on clk270 and E90 moved to clk270, 125 ps after its own clock. The
     bench gives 0 errors at tt, ss, ff and ss with doubled wires, but the lane
     still loses 9 of 160 bits on D180.

  The explanation given then, master and slave of the C2MOS flops conducting
  together, was wrong: in a non-inverting chain an early bit can only raise the
  next stage. The deserialiser bench now takes its clocks from the macro's own
  clock buffers, dummies and divider, driven by 4 GHz edges behind 1 kohm as the
  ring drives them, and its data from four real slicers wired as in the macro.
  On that bench the old flops lost 9 of 144 bits on D180 at ss with doubled
  wires, as the lane did. D180 is the only deserialiser whose sampling flop
  (clk0) hands its bit to the first shift stage (clk180) 125 ps later. The local
  buffers raised the sampling clock 86 ps after clk0 but closed the shift stage
  only 52 ps after clk180, and the bit, inverted once more on its way, reached
  the stage late: a falling bit left the first stage's master at 0.48 V when the
  stage closed (node ``stage1_master``, 1842 ps of that run). The inverter
  between the sampling flop and the first stage now sits at the flop's input, so
  each edge is launched and stopped by the same local clock phase. The bench
  gives 0 errors in 432 bits at tt, ss, ff, ss with doubled wires, ss at -40 C
  and ff at 125 C and 0.665 V, with 50 to 80 ps to spare at ss with doubled
  wires, and 0.134 mW for four at tt.

Gear timer
----------

The timer runs on clk0. It takes the held D0 decision on clk0's falling edge
and the D180 decision after it on the rising edge, each about half a period
from either end of its decision, and compares the pair on the next falling
edge. Every other flop runs on the falling edge. clk270 would sample D180 only
about 30 ps after it settles at ss. With the reset code 1, ``track`` rises
6 + 2 x ``gear_at`` UI after the clk180 edge of the D180 decision that
completes the start, plus a clock buffer, a flop and a gate, 10.20 to 12.33 UI
after the first preamble edge over eight start phases at the three corners and
the five crossings (gear timer bench, ``crossed.py`` run by hand on commit
47dc9e5). The model takes the latency beyond ``gear_at`` cycles from one start
phase of the same bench at each corner, 787 ps at tt, because it spreads by
under 0.2 ps over the phases.

Weak local clock
  With 2-fin drivers the local clock swung only 0.15 to 0.45 V at ss with
  doubled wire loads, the count went astray and ``track`` never rose. The clock
  is now a gate on clk0 and two 6-fin inverters, so clk0 sees only the gate.

Slow flops
  With lvt logic a flop took 150 to 200 ps from clock to Q at ss with doubled
  wire loads, and the ``track`` flop missed its set-up. The logic is slvt with
  2-fin stacks.

Late track
  A NOR and an inverter after the ``track`` flop added 47 ps at ss with doubled
  wire loads and put the latest start phase at 12.9 UI. ``track`` now comes from
  the flop's slave node through one NAND, 12.33 UI at worst there.

Equal pair before track
  ``run`` was sticky, so the timer counted on from two differing pairs however
  the preamble read after them. With the clock near half a UI off, the data
  slicers sample the preamble's crossings while the line recovers from the
  idle run of zeros, and read two differing pairs by chance before a stretch
  of equal ones; ``track`` then rose 12.5 UI after the first edge with the
  phase still 0.3 UI off, and the model's lock sweep at ss gave 28.98 UI
  (Model, Lock at ss from a start 0.45 UI late). ``run`` is now kept only
  while the pairs differ (run_next = differ and (previous or run), an OAI21 in
  place of the AOI21), so an equal pair among the ``gear_at`` pairs after the
  start clears ``run`` and the count, and the timer starts again on the next
  two differing pairs. A preamble with one doubled bit at gear code 3 now
  gives ``track`` 8.0 UI later than the whole preamble at every corner and
  crossing, and ``track`` on the whole preamble is where it was (10.20 to
  12.33 UI over eight start phases; ``crossed.py --benches gear_timer`` by
  hand on commit bb4b416). The model's timer, ``rxm_gear``, clears on the
  same pairs.

Idle line alternating in antiphase
  At zero differential input each slicer of the bench (no mismatch) alternates
  its decision every cycle. Where D0 and D180 alternate in antiphase, at ss,
  ff, ff with passives high and ss with doubled wire loads (ss joined them in
  the run on commit bb4b416, as the metastable decisions fell differently), the
  pattern passes the start rule exactly as the preamble does, every pair
  differs so the clear on an equal pair never acts, and the timer starts. The far
  end holds a static level before the preamble, so the lane never meets this,
  and the datasheet states the limit. Requiring each D180 decision to differ
  also from the next D0 would reject the antiphase pattern and start at the
  same instant on the preamble, at the cost of one flop, and is not built.

Bench run time
  The whole bench (eight start phases, the static lines and preset) takes 1250
  to 1335 CPU seconds a case, so the characterisation runs one start phase. The
  deserialisers on the slicers are stood in for by their input stages, which
  took a 3.8-ns run from 105 to 66 s.

Counting clock
--------------

The divider's ``clk_count`` is VCO/16 from two more toggle flops, the first
clocked by ``clk1g`` and the second by its own 500 MHz output, both the
divide-by-two flop with its ``wake`` clear. They ripple rather than retime to
clk0, because the logic only counts the edges. A 4-fin driver takes the output
through 2 fF of wire in the divider and 2 fF in the macro to the logic.

Count above its timed clock
  The frequency count ran on ``clk_1g``, which band search takes to 1.75 GHz in
  band 15 at tt and about 2.3 GHz at ff, against the 1 GHz the flow times it at
  (Design review, fourth review, finding 24). The count now runs on
  ``clk_count`` in a domain of its own, with its own reset while ``wake`` is
  low, and the flow times it at the fastest band of the characterised tables.

Half the resolution on VCO/16
  A count of ``clk_count`` cycles resolves 0.98 MHz over 4096 reference cycles,
  twice the 0.5 MHz that centring needs (Design review, review of the revised
  plan, finding 34). Both edges are counted, each on a synchroniser and counter
  of its own, so one count is again one VCO/8 cycle and the sequencer's targets
  hold. The logic bench's 21 earlier cases pass unchanged on it.

Half-cycle path into the sum
  The first edge count added the falling-edge counter straight into the result
  on the rising edge, which leaves the adder half a ``clk_count`` cycle (855 ps).
  The flow bench (by hand on commit e4ff57d) missed it by 146.3 ps at the slow
  corner, with 375.7 ps to spare at the fast one. The falling-edge count is now
  held on a rising-edge register first and the sum loaded a cycle later, so the
  adder has a whole cycle, and ``ack`` comes one ``clk_count`` cycle later.
  The flow bench on commit dd04dfe then gives ``clk_count`` 583.5 ps of setup
  slack at slow and 735.0 ps at fast, and 84.4 and 29.5 ps of hold slack.

Band search case on the typical table
  The first case for a top band at 9 GHz scaled the whole committed tt table by
  1.575. That table tops out at 6.1 GHz in band 15, so band 0 then ran at
  4.4 GHz at mid-scale and band search rightly timed out. The case now
  stretches the table about 4 GHz with the Kvco knob (2.92 times), which keeps
  band 5 within 116 MHz of 4 GHz and puts band 15 at 9 GHz.

Divider delay at ss with doubled wires
  The first ripple flop's clock pins load ``clk1g``, which moved the divider's
  worst output delay at ss with doubled wire loads from 63.3 to 63.5 ps (block
  bench by hand), against the old 10 to 60 ps window. At tt, ss and ff it
  moved by at most 0.2 ps, to 35.6 to 37.4, 49.9 to 52.5 and 25.3 to 27.6 ps.

Logic
-----

Margin scan height with unequal trims
  The logic bench's margin-scan case, whose D0 carries an offset and calibrates
  to trim +33 while D180 sits at -3, gave 201.0 mV against the model's 250.1 mV
  eye on the second trim DAC and 197.5 mV on the resistor DAC, against a 20 %
  bound. The scan steps both trims by the same codes and stops each direction
  at the first slicer to see errors, but the height was taken as the mean of the
  two slicers' spans. On a convex trim table the slicer at +33 moves further for
  the same codes, so it ends the upward scan and D180 ends the downward one, and
  the mean counts neither edge in full. The height now takes, in each
  direction, the slicer that moved furthest: 248.8 mV in that case (logic bench
  by hand). The model bench and the lane calibrate both data slicers to the same
  code, where the two rules agree.

Trim sign between the logic and the slicer
  The logic searched the trims as if a positive code raised the slicer's
  threshold, and the first model did the same. The slicer benches give the
  inn - inp at which q flips, which rises with the code, so a positive code
  lowers the input threshold and the transistor lane would have doubled each
  slicer's offset instead of cancelling it. The search now runs on a threshold
  code and sends its inverse (x ^ 0x7F), and the model takes the measured tables
  with their own sign.

Late gear shift from the first preamble bit
  The first step out of idle is half a transition, so on the model the sample
  just ahead of the first preamble bit read 1 (for example 0 0 1 1 0 1 0 1), and
  a detector that wanted an exact 1010 from the first 1 lost one or two words.
  ``track`` rose up to 28.7 UI after the first edge. The detector now takes the
  start from the alternating run and allows one stray bit ahead of it, which
  puts ``track`` 18.6 to 21.7 UI after the first edge over 62 arrivals.

Bursts in a row
  The sequencer ignored ``burst`` during the 26 reference cycles of its vote
  hand-off after a burst, so a burst raised then got ``preset`` late or never.
  Every hand-off state now arms on ``burst`` with the E0 and E1 timing, and
  ``centre`` follows the vote sum during the burst so a cut-short hand-off loses
  little.

Stale synchroniser across sleep
  A synchroniser on ``clk_1g`` keeps its last value when the VCO stops, and
  carried it into the next wake. The ``clk_1g`` domain is held in reset while
  ``wake`` is low, and ``wake`` falls only after the vote hand-off.

Vote sum and counts at 1 GHz
  The first pass of the logic through the OpenROAD flow missed 1 GHz at the
  slow corner by 1.66 ns in the vote sum, 0.29 ns in the gear count and
  0.22 ns in the measurement count. The vote sum now takes three ``clk_1g``
  cycles (weigh, net, add), saturates on the sign bits of the sum, and the
  measurement count adds an increment registered a cycle earlier. The flow's
  full-adder cells ripple, so
  the adders now go to ABC as gates, which closed the gear count without an RTL
  change. The sums and counts are the same as before, two and one cycles later,
  and the self-checking bench passes all 21 cases. A saturated vote sum also
  used to wrap to the most negative count in the rounding, and now holds at the
  top.

Acknowledge one cycle late
  The first registered count loaded its result and raised ``ack`` a cycle after
  ``req`` fell. That moved the sequencer's steps by up to a reference cycle, so
  a frequency count after a code change saw a slightly different settling time.
  At ss training then found centre 75 instead of 76, the lane started 0.6 UI
  from its settled phase and took 23.7 UI against the model's 6.8 UI, and the
  lock agreement failed at 16.9 UI in the sign-off run on commit 9129682. The
  count now loads in the same cycle as before, adding the last registered
  increment on the way, and bring-up on the model gives the earlier codes and
  Kvco at tt, ss and ff.

Routed delay of ``track``
  The RTL and the lane raise ``track`` on the ideal ``clk_1g`` edge. In the
  routed logic it leaves 0.34 ns after the edge at the ``clk_1g`` pin at the
  slow corner (tree, flop and output buffer, flow bench of the sign-off run on
  commit 3580ee8), which moves it 2.7 UI later. The gear table puts ``track``
  18.2 to 22.4 UI after the first edge, so at ss the late end reaches 25.1 UI
  against the 24 planned. ``track`` now comes from the gear timer in the macro,
  so the routed logic no longer times it.

Gear replay on a line idling at 0 V
  The logic replays the macro's gear timer on the ``clk_1g`` words to weigh
  each vote by the gain it was taken at. With the line idling at 0 V
  differential the first step is only half a transition and crosses the
  slicers' threshold early, so the sample before the first preamble bit read 1.
  Where that stray 1 landed on D0 it equalled the D180 after it and the timer
  started 2 UI late, 10.1 to 13.2 UI after the first edge, with 8 of 62 bursts
  of the logic bench outside 10 to 13 UI. The far end holds a run of zeros
  before the preamble, and the logic bench, the model bench and the lane now
  idle that way (10.8 to 12.2 UI in the logic bench).

Logic layout
------------

Vote sum at ss after the threefold weighting
  Acquisition votes now weigh three tracking votes. With the count and the
  constant multiply in one cycle, the floorplan repair left -186 ps on the
  registered late count. A register of its own for the counts moved the failure
  to the 26-bit accumulator, -50 ps after route. The accumulator is now split
  into two 13-bit halves with the high half one cycle later, which gives +59 ps
  of setup slack at ss (flow run by hand on two threads), and the sum is five
  cycles deep.

Word clock in the constraints
  With ``word_clk`` created on the output port, timing-driven placement stopped
  in an OpenSTA assertion while the resizer buffered that port's net, which also
  feeds logic inside the block. Created on the divider flop's output instead,
  the clock tree builder crashed. The clock is now created on the flop's output
  only once the tree is built (the post-tree step reads the constraints again
  and repairs against them), and until then the word is timed against
  ``clk_1g`` with the same budget.

A job server handed down
  ``make check`` runs the tests and the sign-off side by side with ``make -j2``,
  and the flow's own make inherited the job server, raced on its floorplan
  targets and stopped. The flow script now drops the surrounding make's flags.

A constraint slip that stops the flow is no catch
  The first layout fault (input delays that leave the ``edges`` inputs untimed)
  is stopped by the constraint check after synthesis, so the flow bench ends
  with no figure, and signoff counts a run with no value as not catching the
  slip. It stays listed as a miss. A cap on the router's iterations left in the
  configuration is the layout fault that the route row catches (175 violations).

PRBS checker and word clock
---------------------------

Checker locked on an idle line
  The checker seeded from an all-zero history, which predicts zeros, so six
  idle words seeded and qualified it, and its lock held until self-test
  stopped. On the logic bench with a 160-UI lead it then counted 563 (PRBS7) and
  505 (PRBS31) errors for a payload with 5 flips, an idle tail of 320 UI added
  about 180, and a lane with ``data`` stuck at 0 locked it with no errors. The
  checker now seeds only on a history that is not all zero, drops its lock after
  two all-zero words or more than 64 mismatches in a 16-word block, and holds
  back the mismatches of a trailing run of zeros until a one arrives, dropping
  them with the lock. The same cases read exactly 5, 5 and 0 with no lock.

Clearing write lost an increment
  The clearing write of ``errors`` had priority over the increment of a
  handshake in the same cycle, so that increment was lost. A write timed on the
  bench to meet an increment of 2 left 3 of 5 flips. The write now loads the
  increment, and the same case reads 5.

Word flops racing the input registers
  ``word_clk`` comes from a ``clk_1g`` flop, so its edges lag the ``clk_1g``
  edges at which ``data_q`` changes. A ``word_clk`` flop that sampled ``data_q``
  would take the new value in RTL simulation and, with hold met, the old one in
  silicon. The 1:2 word samples the ``data`` pins instead, like ``data_q``, the
  checker takes its controls through synchronisers of its own on ``word_clk``,
  and the ``clk_1g`` counter takes the checker's outputs one cycle after the
  ``word_clk`` edge that launched them.

Dead lane read as error-free
  With the checker's new rules a dead lane reads as an unlocked checker with
  ``errors`` at 0, but software saw only ``errors``, which reads 0 on a clean
  lane too. ``status`` bit 10 now shows the checker's lock, the flag that the
  margin scan already took through its synchroniser. The long-lead case reads
  it high during the burst and the dead-lane cases never do; with the bit tied
  low on a copy, the long-lead case failed.

Centre after a long lead
  With a 400-UI lead the bench's second burst started 15.2 MHz off at
  ``preset`` fall (centre 112 against 115 after training), on the earlier logic
  as on the new, and a PRBS31 burst that started that far off had 35 of 928 bits
  wrong. The centre move after the first burst came from its votes, which
  included the 400 UI of idle decisions. With the count at ``centre`` after
  every burst (Sequencer) the case long_lead_centre passes: the second burst
  starts 1.35 MHz off with ``centre`` back on its trained code 144 (logic bench
  on the merged logic, commit 82396b1).

Tree builder crash on word_clk
  With the 1:2 word and the checker clocked by ``word_clk`` itself, the flow's
  constraints put an ideal clock on the divider flop's output before the tree
  was built, and the tree builder then stopped with a segmentation fault on the
  merged logic (after ``Net "net2161" has 1 sinks``). The word and the checker
  now take ``clk_1g`` through two cells of the kit's clock gate in ``rx_word``,
  one passing the edge at which ``word_clk`` rises and one the edge at which it
  falls, so they still toggle at half the rate but hang off the ``clk_1g``
  tree. ``word_clk`` clocks nothing inside and is created as a generated clock
  on the flop once the tree is built, as before the move. STA cannot see that a
  gate passes every other edge, so the paths between the word's and the
  checker's registers are given two cycles (Logic power and routing time).

Logic power and routing time
----------------------------

A dump of the RTL names almost nothing in the netlist
  OpenSTA matches a dump by instance pin. In the synthesised netlist only
  183 of 8495 nets keep an RTL name, nearly all of them ports, because the
  kit's flops drive ``QN`` onto unnamed nets. A dump of the RTL bench would
  annotate the ports and leave every register and the clock tree to the
  vectorless guess. The flow bench now simulates one burst of the logic bench
  (the clean PRBS7 burst of ``prbs7_errors``) on the routed netlist, with
  zero-delay cell models written from the kit's Liberty, and OpenSTA annotates
  every pin from it (31906 of 31906 on the synthesised netlist, all pins on
  the routed one). The routed netlist's burst locks with 928 bits and no
  error. Built with ``-fno-inline`` the simulation took 231 CPU seconds, and
  without it 7 s, so the gate-level build inlines the cells.

Registers that missed their reset behind a clock gate
  With the APB registers behind gates opened only by an access, 9 of the 21
  cases of the logic bench failed on the first bring-up of each run with a band
  time-out. The bench starts with ``rst_n`` low, so Verilator sees no falling
  edge, and the gated registers never saw a clock edge in reset either.
  ``timeout`` then read 0. The gates now also open while ``rst_n`` is low, and
  all 21 cases pass.

The edge-input slip is now a figure
  The constraint check no longer stops the flow. The bench counts the ports,
  endpoints and registers that ``check_setup`` lists, and the ``constraints``
  row fails on any. With the slip on the edge inputs the check lists 8 input
  ports without a delay and 8 unconstrained endpoints, 16 in all (checked on
  the synthesised netlist of the first run below).

Detailed routing time
  Detailed routing of the 45 % floorplan took about 50 CPU minutes. Each later
  run below was a whole flow bench on three threads with nothing else of ours
  running, and each ended with no routing violation and every slack met.

  .. list-table::
     :header-rows: 1
     :widths: 40 15 15 15

     * - Floorplan and logic
       - Route CPU
       - Setup at slow
       - Hold at fast
     * - 45 % and 0.60 density, no clock gates (earlier runs)
       - about 3000 s
       -
       -
     * - 35 % and 0.50 density, no clock gates
       - 1536 s
       - 70 ps
       - 25 ps
     * - 35 % and 0.50 density, APB clock gates
       - 1329 s
       - 74 ps
       - 22 ps
     * - 30 % and 0.45 density, APB clock gates
       - 1343 s
       - 71 ps
       - 22 ps
     * - 35 % and 0.50 density, APB clock gates, M2 and M3 derated to 0.5 in global routing
       - 1352 s
       - 77 ps
       - 22 ps

  Most of the time goes to the first two passes, which start from about 2000
  violations on either floorplan, most of them end-of-line and spacing on M2.
  The 30 % floorplan saved no time and its longer wires cost 22 uW in the
  burst. Derating M2 and M3 further in global routing cut the first pass's
  violations from 1913 to 1645 but not the CPU. The flow therefore stays at
  35 % and 0.50 with the kit's own global routing. The route fault stops the
  router after the first pass, which leaves 1913 violations on that floorplan.
  The whole flow bench took 1789 CPU seconds, of which the gate-level burst
  and its power session took about 100.

Vote pipeline and gear replay removed
  Once ``centre`` moved by a count at ``centre`` after every burst (Design
  review, review of the revised plan, finding 33), nothing read the weighted vote
  sum, and the replay of the gear timer that marked each decision's gain fed only
  that sum (fifth review, finding 44). Both went, with ``rx_gear`` down to the
  preamble flag, which now sits in ``rx_preamble``. The sequencer's polls in a
  burst became error fetches (mode 3), which bring only the checker's mismatches
  and keep ``errors`` current as before. The logic bench's replay count went with
  them, and the arrival sweep keeps the model's own count (11 to 12 transitions
  at acquisition gain over 62 bursts).

Clock gates on registers that hold still
  The sequencer's groups now sit behind ``rx_clock_gate`` cells that open only
  in the states that write them, and in reset: the move and walk registers
  (``numerator``, ``centre_base``, ``moved``, ``last_error``, the walk's best
  band, code and error), the training registers (``count_first``,
  ``best_error``, ``best_band``, ``kvco``, the gain search, and each band's code
  and search error), the four trims, the codes ``ready`` compares against and
  the fields of each engine request. The divider is clocked from ``start`` until
  ``done`` falls, and the engine holds a request's mode and window on a gate
  that opens as it accepts one. ``step_timer`` and ``recentre_timer`` keep
  counting on ``ref_clk``. On ``clk_1g`` the input registers run only while
  something reads them (``data_q`` until the preamble flag rises or for a count
  of slicer ones, ``edge_q`` only for such a count), and the counter's count,
  mismatch and result groups only when they can change, so a fetch clocks
  nothing but the handshake. The margin scan is clocked only from its request
  until it ends, and the rising side of the frequency count on ``clk_count``
  only from a request until its result is loaded. The falling side stays
  ungated, because its gate would put an inverted clock into the tree.

  We checked each step against the logic before it in lockstep. A copy of the
  logic carried the ungated sequencer, divider and engine beside the gated ones,
  fed from the same inputs, and stopped on the first difference in any output or
  gated register. It ran all 42 cases of the logic bench (2132078 reference
  cycles) without one. The same check of the counter and the preamble flag
  against their ungated forms ran 8782670 ``clk_1g`` cycles, that of the margin
  scan 2132078 reference cycles and that of the frequency count 2195767
  ``clk_count`` cycles, and every case prints the same figures as before the
  change.

Checker paths timed in one ``clk_1g`` cycle
  With the checker and the 1:2 word on ``word_gclk``, which passes every other
  ``clk_1g`` edge, the flow still timed the paths between their registers in
  one 1-ns cycle. The checker's 16-step prediction takes about 1.2 ns at the
  slow corner, so setup failed by 292 ps on the merged logic (flow bench run on
  commit 4ffb1cc) and by 365 ps after the changes above (first flow run below).
  The constraints now give those paths two cycles, with hold at the launching
  edge. The checker's outputs still reach the ``clk_1g`` counter in one cycle.
  Read against the
  routed design of the merged logic, the slow corner's worst setup slack went
  from -292 ps to +71 ps with this change alone.

Logic power in a burst
  The table gives the power of one PRBS7 burst at tt on the routed and
  extracted logic (flow bench, three threads). The first row is the figure
  before the vote pipeline went. The flow bench run on the merged logic (commit
  4ffb1cc) ended in its gate-level build (see below) and gave no burst figure,
  only 6.06 mW vectorless and a slow-corner setup slack of -292 ps.

  .. list-table::
     :header-rows: 1
     :widths: 30 10 20 10 10 10 10

     * - Logic
       - Burst
       - ``clk_1g``, ``clk_count``, ``ref_clk`` registers
       - Clock tree
       - Vectorless
       - Setup at slow
       - Route CPU
     * - Vote pipeline, APB gates only (commit 4f370e8)
       - 1.76 mW
       - 604 uW, (not listed), 157 uW
       - 602 uW
       - 3.79 mW
       - 74 ps
       - 1329 s
     * - No vote pipeline, sequencer, divider, input and counter gates (commit b0c725e)
       - 842 uW
       - 129 uW, 56 uW, 78 uW
       - 409 uW
       - 2.41 mW
       - -365 ps
       - 2760 s
     * - Margin scan and frequency count gated, checker paths in two cycles (commit a078213)
       - 776 uW
       - 136 uW, 18 uW, 60 uW
       - 409 uW
       - 4.02 mW
       - 72 ps
       - 2850 s

  Removing the vote pipeline took ``u_votes``' 269 uW and about 170 ``clk_1g``
  flip-flops off the tree. In the second run the checker drew 60 uW, the word
  44 uW, the synchronisers 35 uW, the sequencer 33 uW, the counter 19 uW, the
  frequency count 14 uW, the engine 9 uW, and the preamble flag, the registers
  and the margin scan 2 uW or less each. The clock tree, at 409 uW, is now over
  half of the burst. The vectorless figure rose from 2.41 to 4.02 mW between
  the two runs; it lets every gate enable toggle in a tenth of the cycles, we
  did not trace the rise, and we judge only the burst figure.

  Both runs ended with no routing violation, and the second with every slack
  met. The second run's constraint check listed ``ready``, which had no output
  delay, twice (as a port and as an endpoint). The first run's check had read a
  draft of the constraints that already gave it one, while the rest of that run
  read the committed file. ``ready`` now has the 800-ps output delay of the
  other ``ref_clk`` outputs. The constraint check rerun alone on the second
  run's synthesized netlist then listed nothing, and the slow corner timed again
  on its routed design gave the same slacks.

  Detailed routing took about twice the CPU of the earlier runs. Its first pass
  left 2439 violations on the first run, against about 2000 before, and the
  machine carried other flow runs at the same time, which we did not separate
  out.

Gate-level bench stopped on names inside the logic
  The flow bench of the merged logic stopped in its gate-level build, because
  the scan, sequencer and checker cases and the top-band probe watch signals
  inside ``rx_digital`` that the routed netlist does not keep. Those cases and
  the probe are now left out when the bench is built on the netlist, which runs
  only ``prbs7_errors``.

Model
-----

Lock sweep started off frequency
  The sweep rewrote the trained ``centre`` in sleep before the logic's own vote
  hand-off had ended, which then moved it again, so some bursts started 20 MHz
  off and slipped cycles. The rewrite now waits for ``wake`` to fall.

Lock judged on the payload
  On PRBS7 the settled phase wanders with the pattern by about 0.04 UI, and the
  samples after the last bit drift with no transitions, so the lock time of a
  burst that had settled within 24 UI came out at 100 to 190 UI. The lock sweep
  now runs the 1010 pattern on for the whole burst, as the specification's
  phase steps are taken on the preamble, and judges the samples while data
  arrives. The single bursts that are compared with the transistor lane keep
  the PRBS7 payload and the lane's own definition.

Payload wander
  On a PRBS7 payload with 0.02 UI rms random jitter at the transmitter, the
  model's recovered clock wandered 0.105, 0.122 and 0.118 UIpp at tt, ss and
  ff against the 0.1 UIpp of its row (sign-off run on commit c33a50c). Inside
  any 64 UI of the payload the clock spans 0.06 to 0.09 UI, which is the
  bang-bang loop walking within about one sigma of the random jitter, and the
  rest is the move from the preamble's balance point to the payload's over the
  first few hundred UI. Scaling every tracking charge of that model by 0.3,
  0.45, 0.6, 0.75 and 1.33 (runs by hand) gave 0.112, 0.097, 0.113, 0.106 and
  0.126 UIpp at tt, 0.085, 0.084, 0.099, 0.105 and 0.142 at ss, and 0.239,
  0.131, 0.103, 0.110 and 0.128 at ff, so a smaller tracking step alone does not
  bring the wander under 0.1 UIpp at every corner. At 0.3 the ff burst, which
  starts half a UI off, overshoots by 0.2 UI and takes about 300 UI of the
  payload to settle.

  Three changes of the model and the detector were then recorded, each on the
  parameter sets of that run with the PRBS7 charges refitted from its own
  charge runs (runs by hand, tt, ss and ff):

  1. The pump's charges fitted apart for a transition after a transition
     (Charges of a transition after a transition, below): 0.105, 0.099 and
     0.390 UIpp. At ff the wander burst starts half a UI off and hangs there
     into the payload.
  2. With the line step pinned to the DC level as well (Line step pinned to the
     DC level, below): 0.112, 0.099 and 0.390 UIpp.
  3. With the detector's breaker for the half-UI hang as well (Half-UI hang
     breaker, below), modelled as UP alone from the second cycle of the
     state: 0.112, 0.099 and 0.082 UIpp, lock 19.1, 19.1 and 21.7 UI.

  The tt figure stays over the row because the first 64 UI of the payload
  still sit 0.02 UI below the rest. In an earlier sign-off run with the
  characterisation of the breaker design, on another machine (its commit was
  not kept), the model gave 0.129, 0.100 and 0.095 UIpp; at tt one excursion
  of the walk near bit 800 reaches 0.108 UI, so the figure moves by a few
  hundredths with small changes of the tables. In the sign-off run of the
  ``.ci/run`` on commit a83b3c2 it gives 0.129, 0.116 and 0.095 UIpp, the ss
  figure moved by a parameter set that differs in sub-picosecond detail (Lock
  at ss from a start 0.45 UI late). The row stays listed with that run's
  figures.

Charges of a transition after a transition
  The PRBS7 charge per decision was one fit for each kind, which already
  averages the larger charge that the detector's stale windows put into a
  transition after a transition, and the model then gave such a transition the
  preamble's charge on top (Design review, fourth review, finding 21).
  Refitting the charge runs of the sign-off run on commit c33a50c showed the
  model's mean PRBS7 charge 10 to 12 % hot for late decisions and 19 to 20 %
  for early ones at every corner. The fit now has five kinds on PRBS7 (late or
  early, alone or after a transition, and no transition), which halves its rms
  residual (1.09 to 0.59 fC at tt, acquisition gain). At tt, code 7 and
  acquisition gain a late decision alone takes 5.66 fC, after a transition
  7.67 fC, and on the preamble 8.63 fC. A preamble is recognised as a run of
  transitions after more than seven decisions without one, since the preamble
  table was fitted from the first edge of the 1010 stretch on. The fit of a
  decision without a transition fell from -0.10 to -0.02 fC, because the single
  fit had put part of the transitions' charge there, and that small drift was
  what had carried the old model off a start half a UI away.

Line step pinned to the DC level
  The step table continues the simulated 3 ns with the channel's analytic
  creep, scaled by the slope at the end of the simulated step. Operating
  points of the line with the transmitter held at either level give DC levels
  of 161.8, 162.4 and 151.0 mV at tt, ss and ff (char_line runs by hand), where
  the fitted creep ended at 159.9, 165.5 and 147.6 mV. The table now ends on
  the DC level, with the cubic taken into account. With the pump refitted as
  well, the model's eye height moved by 0.5 mV at most and its width by about
  0.01 UI (runs by hand).

Tolerance points on a shared burst
  The first tolerance sweep stepped every amplitude of a frequency on one long
  burst. A failing large amplitude pumped C1 far off, and the smaller amplitudes
  after it failed too, which gave dips such as 0.12 UIpp at 141 MHz at tt and
  0 UIpp at 827 MHz and 1.29 GHz at ss between neighbours of 0.54 to 0.64 UIpp.
  Each amplitude now runs on a burst of its own, and the curve is smooth.

Bathtub reads fed to the detector
  The first bathtub moved the data reads that the detector also used, so a
  crossing that passed a read dropped or flipped its vote, always toward the
  offset, and within about 0.1 UI of the crossing the clock ran off (the ratio
  jumped from 2e-3 to 0.2 within 0.01 UI, leaving 0 to 3 points a side to fit).
  The detector and the gear timer now keep the reads at the clock's own instant,
  and only the deserialiser takes the offset read. A point that waited for a
  count of matched samples never ended once the clock had run off, so every
  sample now counts and one without a sent bit counts as an error.

Simulator quirks
  Verilator dropped the fraction of ``$realtime`` times a constant, which
  rounded sample times to whole picoseconds, so each module copies
  ``$realtime`` to a variable first. A delay rounded to 1 fs stopped just short
  of its event, so an event within 2 fs is taken as reached.

Characterisation
----------------

Slicer memory in the threshold bisection
  The held q and qb moved the threshold by up to 0.9 mV at code 0 and 1.3 mV at
  code 64, so each bisection starts with q and qb at mid-rail. The model has no
  such memory term.

Compression fitted on steps
  The CTLE compresses at the peak of a step but expands by about 0.3 % once
  settled, so a cubic fitted on steps came out near zero. The cubic is fitted on
  a PRBS7 segment at half and full swing.

Charge per decision
  Charge taken in fixed windows after each decision depended on the window
  length. A least-squares fit in which each decision class puts its own charge
  into each of the four UIs after its edge sample gives a figure that does not.

VCO table settling
  Alternating the ctrl direction between bands left 10 to 20 MHz of unsettled
  error that flipped sign from band to band. The coarse bands are now stepped
  upward at a fixed ctrl, and the points either side of 4 GHz get a longer
  settle.

Aborted operating points
  ngspice can print "op simulation(s) aborted" and still exit 0, so the deck
  runner now fails on it.

Slicer operating points at ff
  The trim-current operating points failed from the latch's metastable state
  (q and qb both at 0.35 V), and every point needed gmin stepping. Each point
  now runs with KLU, no operating-point iteration and a nodeset on q and qb.

Time step in the pump and VCO runs
  Above a 5-ps maximum step the time step collapsed in the detector's stacks,
  and at ff the coarse VCO run collapsed at a band-code edge with 4 ps. The pump
  runs take 5 ps, and the coarse VCO run 3 ps with a retry at 2 ps.

Loop delay needs the quiet run
  Predicting the edge slicer's sampling instant from the clocking alone missed
  by 5 ps, as much as the data edge's offset from it, so the bench first runs
  with a quiet line to find the instant and then places the edge 5 ps either
  side of it.

Slow bands and the 4 GHz point off the grid
  At ss with doubled wire loads bands 0 and 1 run under 2 GHz, and the coarse
  table's 0.5-ns window held too few edges for a period. A window that fails is
  now measured again alone over 2 ns. At ff, 4 GHz in band 2 lies below the
  grid's lowest ``ctrl``, and the fine run then gave only one point the long
  window, too short for two ``clk_1g`` edges and the divider delay. The two
  points nearest 4 GHz now always take the long window.

Control lines in an included file
  ngspice took ``$`` in an included stimulus file as a comment, which dropped
  ``$&var`` from the slicer bisection. The control block now sits in the deck and
  takes its settings through ``.csparam``.

``edge`` as a port name
  ``edge`` is a SystemVerilog keyword, so the first logic and model had an
  escaped port name. The port is ``edges`` in the logic, the model and the
  benches.

Logic bench on the characterised set
  On the made-up nominal set every case passed. On the characterised tt set
  three failed, and it took five recorded attempts to mend them. First, one vote
  had been taken as 1.5 UI of pump current, while the characterisation gives
  0.78 UI (95 to 98 ps at every corner), so ``centre`` moved twice as far as the
  votes meant; a vote now counts 17 units of 15.26 kHz, not 33. Second, the pump
  leaves about -0.045 of a vote on C1 for each decision with no transition,
  which the loop answers with extra late votes, so ``centre`` crept up several
  MHz a burst and the PRBS31 case started 27 MHz off; such decisions now count
  -3/64. Third, a margin scan's wrong decisions voted too, and a 280,000-bit
  scan burst moved ``centre`` off the DAC; votes now hold while the scan runs.
  Last, drift_close_bursts still started 62 to 66 MHz off although one burst
  does pull in its 38 MHz step (C1 moved 15 to 16 mV). The pump puts about 30 %
  more charge on a transition that follows a transition, and on this channel
  those vote mostly early while transitions that end a run vote mostly late, so
  an equal count read about 40 late votes a 1000-bit burst while C1 stayed put.
  Each decision is now weighted by the pump's charge table (late +63, early -65,
  after a transition +82 and -84, in 1/64 of a tracking vote), and the doubling
  at acquisition gain uses ``track`` as the pump saw it, two ``clk_1g`` cycles
  before the sum. The vote sum then follows C1 to within 0.7 mV on every burst,
  and all 21 cases pass. The weights follow the model's pump, which takes the
  preamble figures for a transition after a transition and the PRBS7 figures
  otherwise; the PRBS7 figures already average over both, so the model may
  count part of that difference twice, and the weights are only as good as
  that split. They were derived at tt.

Margin scan and measurement engine
----------------------------------

Full-range eye without self-test
  A dwell with no checked word returned zero errors, so a scan with self-test
  off stepped both data trims from rail to rail in live traffic and reported
  -128 to +127 with ``scan_clipped`` (Design review, fourth review, finding 26).
  A scan now needs the checker's lock, brought to ``ref_clk`` through a
  synchroniser, within 64 reference cycles of the burst, or it is refused with
  ``scan_refused``. The clk_1g side counts only words that the locked checker
  took and returns a full-dwell flag with the count, and a dwell short of 64
  such words, a failed handshake or a burst end fails the scan with
  ``scan_short`` and the calibrated codes. An unlocked word no longer counts as
  16 errors, because that turned a checker that lost lock into an eye edge.

Scan and vote poll in the same cycle
  The engine's start was a mux on ``scan_active``, and the sequencer polled
  whenever the engine was idle. A scan request that was pending during a poll
  went active in the poll's done cycle, which is exactly when the sequencer
  asked for the next poll. That poll's start was dropped, and the sequencer then
  took the first dwell's error count as a vote sum. The logic bench's
  scan_poll_tie case failed this way ("asked for mode 3 and took the answer of
  mode 2") with the mux put back on a copy. ``rx_digital`` now grants one client
  at a time, holds the other's start until the engine is idle (the scan wins a
  tie), and gives done and abort only to the owner.

Stale handshake after a clk_1g stall
  With ``clk_1g`` stopped inside a burst, the clk_1g side keeps ``ack`` low
  from the request it was serving, and the lane is not reset because ``wake``
  stays high. The next request raised ``req`` at once, so when the clock came
  back the counter could see no rising ``req`` and go on from the old count, and
  a request that ended on a stale high ``ack`` could load the last result and
  its errors a second time. ``req`` now rises only when ``ack`` is high (the counter
  resets with ``ack`` high, so a fresh lane qualifies), a request that finds
  ``ack`` low for 64 cycles ends with ok low, and only a handshake that the
  clk_1g side took up loads a result. The dwell_stall case failed with the
  earlier engine on a copy ("req rose with ack low") and passes now.

Typical parameter set
---------------------

Set older than the blocks
  The logic bench ran on a tt set characterised before the pump, the VCO table
  and the trims had been reworked, so its cases were judged on blocks that no
  longer existed (Design review, fourth review, finding 28). The set is now made
  by ``make params``, and its header carries a digest of every file the
  characterisation reads, which a test compares with the checkout. The fresh
  set (``make params`` at tt on commit ecbfde2, 272 CPU seconds) differs from
  the old one mainly in the pump's charge per decision (up to 60 % higher for a
  transition in the preamble), the VCO table (up to 21 %), the VCO's
  temperature slope (+0.053 %/C against -0.048 %/C) and the trim reach (past
  +-0.8 V from code +-96, against +-0.36 V at the ends before).

Case premises on the fresh set
  Three cases no longer set up what they test, and each was mended without a
  change to its pass mark. In sync_extremes the pump's first pulses move the
  VCO by about -138 MHz at once, which stretched the period after ``preset``
  fell to 1012 ps, so the placed clock phase is now read at the rise nearest
  the fall. The drift cases lowered the supply 2 % and heated 40 C, and on the
  fresh VCO the two cancelled (the burst locked 15.6 MHz off), so the
  temperature now moves the way that adds, which gives -152 MHz. offset_range
  used a 0.6 V offset, which the fresh trims reach, so the offset is now 0.2 V
  past the top of the threshold table.

Vote weights from the earlier pump
  ``rx_votes`` weighs each decision by constants taken from the earlier pump
  tables (late 63, early 65, after a transition 82 and 84, no transition 3, in
  1/64 of a tracking vote). The fresh tracking tables at code 7 give 64, 63, 88,
  80 and 0, so a locked burst reads a net vote that grows with its length. On
  the fresh set drift_close_bursts ends 12.3 MHz off against 5 MHz, and the
  280,000-bit margin-scan burst moves ``centre`` past the DAC's end, so a band
  walk starts and the sequencer is still busy 400 cycles later. With the fresh
  weights put into a copy of ``rx_votes`` by hand, both cases pass
  (3.7 MHz, and a scan height 19.6 % under the model's eye against the 20 %
  bound). The weights are not changed here, because the centre update that
  uses them is being replaced (Design review, finding 33).

Sequencer
---------

Centre update from a count before ``preset`` rises
  The plan asked for a count of the VCO at C1's own voltage after the data stops
  and before ``preset`` rises (Design review, review of the revised plan, finding
  33). On the model that count cannot give the code error. With the line idle and ``preset`` low, the pump's charge on each
  decision without a transition (about -0.1 fC at tracking gain) moves C1 by
  about 40 mV/us, so a 16-us count would see 1.3 GHz of slew. With data still on
  the line, the loop holds the VCO at the data rate, which is 4 GHz whatever the
  code. The count is now made at ``centre`` 64 reference cycles after ``preset``
  rises, when C1 is back on the DAC, over 4096 cycles. Its error over the trained
  step per code is the move that the burst's loop found, without the gain and
  mismatch errors of the vote count. The 100-burst case with 5 % pump mismatch
  ends on the right code (logic bench, centre_update, model at tt).

Hand-off longer than the bench allowed
  With that count every burst keeps the lane awake about 4250 reference cycles
  after ``burst`` falls, where the vote fetch took 28. The bench's wait for
  ``busy`` after a burst (400 cycles) failed in 15 of 21 cases. It now waits up to
  4500 cycles, and the arrival sweep, whose 62 bursts each carry a count, has a
  time-out of 400000 reference cycles instead of 250000. Note that the VCO and
  CTLE now run for 17 us after each burst, which the energy figures of the
  transistor lane (taken during the burst) do not include.

Reset release on ``ref_clk``
  ``rst_n`` went straight to every flip-flop of the reference domain, so a release
  near a ``ref_clk`` edge could leave part of the sequencer in reset for one more
  cycle than the rest. A two-flop synchroniser in ``rx_digital`` now releases them
  all on the second edge after ``rst_n`` rises and still asserts at once. The
  reset_sync case checks both for a release 1 ns after an edge and 0.2 ns before
  one. With the synchroniser bypassed on a copy, that case failed both times.

Training kept through a failed bring-up
  A start cleared the status bits but not ``trained``, so after a rerun that ended
  in a time-out the lane went on re-centring with the old ``kvco`` on a band that
  had failed. A start now clears ``trained`` and the walk's table of band codes.
  With the clear removed on a copy, the rerun_fail case saw ``trained`` still set
  and one re-centring count in 3000 cycles.

Drift cases on the count after a burst
--------------------------------------

Drifted lane corrected by its own burst
  drift_no_recentre trains, lowers the supply 2 % and moves the temperature 40 C,
  and its burst fails to lock as it should (-152 MHz at ``preset`` fall). The
  count after that burst then reads 7879 against 8192, which asks for 57 codes
  up from 144. That is past code 173, so the sequencer walks from band 3 to band 4
  and ends on code 123. The walk outlasted the bench's 4500-cycle wait for
  ``busy``, so the case failed, and it left the walk running into the next case.
  drift_recentre took that lane as its drifted start, but the lane had already
  been corrected and was still walking, so no re-centring count started in
  6000 cycles. drift_close_bursts then met the rest of the walk after its first
  burst and failed the same wait. The design was right in each. The wait after a
  burst that may walk now allows a walk with every count's limits (20036 cycles
  in all), drift_recentre trains a nominal lane and applies the drift itself, and
  its sleep covers a count, a walk and a second count (20024 cycles), because
  its own first count walks the band too. All three pass with their marks
  unchanged (logic bench, model at tt). The drifted burst has 25 of 272 bits
  wrong, the burst after re-centring starts 1.17 MHz off with no error, and the
  last of the close bursts starts 0.36 MHz off.

Engine watch against the count after a burst
  scan_poll_tie checks that every request of the sequencer is answered within
  400 cycles, which held for vote polls only. Its burst ends with the count
  after a burst (64 + 4096 cycles) while the watch still runs, so the case
  failed although the count was answered. A request of the sequencer now gets
  396 cycles on top of its own settle and window, which leaves a poll its 400
  and gives the count 4556. The case passes with one tie, and every poll
  and dwell answered in the mode it asked for.

Merging the logic repairs
-------------------------

Two cases on one id
  The counting-clock case band_top_9g and the walk case walk_up_traffic were
  both registered under case id 22, so a request for either started both, and
  in a group the walk case printed the band case's note while burst_in_walk,
  which followed, found bring-up never started (status 0x00). The band case now
  has its own id, and the bench stops at its start with an error naming both
  cases when an id is given twice.

Frequency count's ack after reset
  The measurement engine raises ``req`` only while ``ack`` is high, so that a
  handshake left open by a stopped clock is never taken for a closed one. The
  frequency count on ``clk_count`` reset its ``ack`` low, which would have
  failed every count of bring-up after the two were merged. Its ``ack`` now
  resets high like the ``clk_1g`` side's.

