Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
requirements and the plan, and a third time after the first transistor lane.
Each finding below was checked against the plan and the plan was fixed. The last column names the test or run that covers the
finding.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 4-ns preset leaves most of C1's error, because R times C1 is 10 to 14 ns and the DAC adds its own resistance. C1 floating through sleep drifts 50 mV.
     - high
     - The centring DAC holds C1 through sleep with ``preset`` high, and ``preset`` falls 4 ns after ``wake``. The DAC settles C1 from 50 mV off to within 1 mV in 200 ns at ss.
     - Preset bench (centring DAC and loop filter, C1 50 mV off, ss). The lane prints the VCO error at the moment ``preset`` falls.
   * - 2
     - A ripple cap of C1/20 puts a pole inside the loop bandwidth, giving 4 to 7 dB of peaking and slow lock.
     - high
     - No ripple cap. All capacitance on the control node is at most 30 fF and its R*C counts in the loop delay.
     - The loop characterisation in the model and lane benches measures the control-node capacitance and the loop delay end to end, and the model's peaking and lock rows use them at every corner.
   * - 3
     - With the full loop delay (1.5 to 1.8 UI) no single loop gain meets both 28-UI lock and the +-0.05 UI dither.
     - high
     - Gear shift: the acquisition step is 0.026 UI for 24 UI after ``preset`` falls, then ``track`` halves the pump current. C1 is 16 pF.
     - The model's lock sweep over start phases and +-5 MHz at every corner (row ``lock``), with ``track`` as the logic raises it. The transistor lane drives ``track`` where the logic raised it on the model for the same arrival.
   * - 4
     - Wire loads only between blocks, and a VCO table without the clock loads, leave the lane's VCO 120 to 250 MHz off the trained frequency.
     - high
     - Every leaf carries its own wire loads. The VCO is tuned with its clock buffers, dividers, dummies and the slicers as load.
     - The characterisation runs the macro's own clock subcircuit, with its wire loads and the slicers' and deserialisers' clock pins as load. The lane prints the VCO error at the moment ``preset`` falls, at every corner and at ss with doubled wire loads (sign-off run and ``make wires``); at ff it is 7.5 MHz, over the 5 MHz planned and listed.
   * - 5
     - The margin scan starts from the calibrated code and clips or wraps at the end of a +-150 mV trim range, reporting a short eye.
     - medium
     - 8-bit trim with a 1.8-mV LSB and at least +-200 mV at every corner. The scan stops at the ends and sets ``status.scan_clipped``.
     - Slicer bench prints the trim range at every corner. Logic bench case margin_scan (a data slicer 60 mV off).
   * - 6
     - PRBS7 reaches the CTLE at 0.40 to 0.45 Vppd, above a 0.3 Vppd linear range.
     - medium
     - Under 1 dB compression at 0.5 Vppd in, and the model's CTLE carries any compression its bench shows.
     - CTLE compression bench at 0.5 Vppd.
   * - 7
     - ``ref_clk`` withdrawn after bring-up stops the sequencer and registers.
     - medium
     - ``ref_clk`` is a permanent input and a frequency reference only during bring-up.
     - Logic bench case sleep_wake: three sleep and wake bursts after bring-up, with ``preset`` and ``track`` timing and ``errors`` read back.
   * - 8
     - A 3-bit gain code and short counts leave Kvco*Icp 12 % off target.
     - medium
     - 4-bit gain code in 2-uA steps and counts over 2048 reference cycles at +-32 LSB.
     - The logic picks the gain code from Kvco counted at +-32 LSB over 2048 cycles. Logic bench cases kvco_1500, kvco_2000 and kvco_2500.
   * - 9
     - ``vterm`` from a divider moves +-22.5 mV with the supply alone.
     - low
     - Budget of +-25 mV, and the CTLE works with its input common mode down to 0.42 V.
     - Front-end bench prints ``vterm`` at ss and ff.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Codes trained at 0.700 V leave the VCO 2 % off at 0.686 V, so a burst after supply or temperature drift never locks.
     - high
     - The logic re-centres against ``ref_clk`` in sleep, and every burst moves ``centre`` by its net detector votes.
     - Logic bench cases drift_recentre, drift_no_recentre and drift_close_bursts (the last still fails, see the pending list).
   * - 2
     - A pump left on while ``preset`` is high drives a constant current from untrimmed slicers during training, so the next burst starts about 100 MHz off.
     - high
     - ``preset`` turns both pump currents off.
     - Row ``preset_pump_current`` of our own configuration: the pump current into ``ctrl`` with ``preset`` high, at most 100 nA over ``ctrl`` 0.2 to 0.55 V, at every corner.
   * - 3
     - Shunt switches alone leave 64 mV at the CTLE input while the far end drives a static level during offset calibration.
     - medium
     - Series switches between the terminated pads and the CTLE inputs open during calibration, with the CTLE inputs tied to ``vterm`` behind them.
     - Row ``cal_residual`` of our own configuration: the CTLE input with ``cal_short`` high and the transmitter held at 1 and at 0, at most 1 mV, at every corner.
   * - 4
     - ``preset`` falls on the 32-UI ``ref_clk`` grid, so the preamble may arrive up to 30 UI later, after the gear shift.
     - high
     - The gear count starts from the preamble detected in the ``clk_1g`` data words.
     - Logic bench case arrival_sweep: arrival over a whole reference period and the first edge over the eight positions in a word.
   * - 5
     - The synchroniser delays ``track`` to 32 to 40 UI, and ``track`` can stay high from the last burst.
     - medium
     - The gear count and ``track`` clear asynchronously while ``preset`` is high, and the default ``gear_delay`` counts the RTL's latency.
     - Logic bench case sync_extremes: both synchroniser extremes and two bursts in a row.

Results of the covering runs
----------------------------

Every figure below is from the schematic. Block figures come from each block's
own bench at tt, ss and ff, and lane figures from the lane bench.

.. list-table::
   :header-rows: 1
   :widths: 8 50 14 14 14

   * - Finding
     - Figure
     - tt
     - ss
     - ff
   * - 1
     - C1 error 200 ns after ``preset`` rises, starting 50 mV off, worst of codes 0, 128 and 255 (preset bench)
     - 0.017 mV
     - 0.48 mV
     - 0.001 mV
   * - 1, 4
     - VCO error at the moment ``preset`` falls (lane, in CI's sign-off run)
     - 1.9 MHz
     - 0.4 MHz
     - 4.6 MHz
   * - 2
     - Pump capacitance on ``ctrl`` (detector and pump bench); the VCO input adds about 12 fF
     - 0.23 fF
     - 0.21 fF
     - 0.25 fF
   * - 2, 3
     - Detector and pump delay, input edge to half the current step (detector and pump bench)
     - 23 ps
     - 35 ps
     - 16 ps
   * - 3
     - PRBS7 errors with ``track`` 24 UI after ``preset`` falls, over the bits compared (lane)
     - 0 of 158
     - 0 of 158
     - 0 of 159
   * - 5
     - Trim range at codes -128 and +127 (slicer trim bench; ss reaches the bench's +-450 mV search limit)
     - +-356 mV
     - beyond +-450 mV
     - +-241 mV
   * - 6
     - CTLE compression at 0.5 Vppd, 4 GHz sine (CTLE compression bench), over the 1-dB budget
     - 1.97 dB
     - 2.02 dB
     - 1.41 dB
   * - 6
     - Eye-height compression on the channel's PRBS7 output at full launch, against the linear prediction (CTLE PRBS bench)
     - 0.01 dB
     - 0.18 dB
     - -0.03 dB
   * - 9
     - ``vterm`` with the pads open (front-end bench)
     - 0.450 V
     - 0.428 V
     - 0.473 V

The loop delay at ss adds up from the block benches to about 148 ps (1.18 UI)
plus the clock buffer's delay, against a 1.5-UI (187 ps) budget: the 0.5-UI wait
for the next data sample (62.5 ps), the slicer's clock to Q (32 ps), the detector
and pump (35 ps) and R times the control-node capacitance (about 18 ps). No bench
measures the clock buffer's delay or the whole loop delay end to end yet, and the
model will need both.

Third review
------------

The first transistor lane was read as netlists and rerun from a clean clone, and
the revised burst sequence, logic and model were reviewed by reading. Each
finding below has its fix in the plan and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The channel's 8.00 dB at 4 GHz included both 150 fF pads. Between 50-ohm ports from via to via the ladder gave 7.71 dB, 0.29 dB milder than specified.
     - medium
     - The skin coefficient was refitted so that the channel alone gives 8.0 dB at 4 GHz, with the pads in the transmitter and the front end.
     - The channel check prints both figures. The lane bench runs on the refitted channel at every corner.
   * - 11
     - The model would take a textbook detector gain and a loop delay that stops at the pump current, so it would lock faster and dither less than the transistors.
     - high
     - The model takes the charge per early, late and no-transition decision measured on the transistor detector and pump, and the loop delay measured end to end on transistors.
     - Loop characterisation in the model and lane benches at every corner: charge per decision at acquisition and tracking gain on the preamble and PRBS7, and the loop delay from a data edge at the slicer inputs to the change of VCO phase slope.
   * - 12
     - The transistor lane's lock was not measured, and it comes close to the 28-UI limit at ss and tt from some start phases.
     - high
     - The lane prints its own lock time from the waveforms, and the model is run from the same start phase and codes.
     - Row ``lock_agreement`` of our own configuration, at most 4 UI at every corner (lane bench), with both lock times judged over the preamble. ``make phases`` gives the lane's lock from eight start phases at tt and ss (at most 23.1 UI on an earlier design). The lane bench now starts the channel at the idle line's DC state, inductor currents and T-line states included, so both start on a settled line; a test runs the channel alone from that state and from rest.
   * - 13
     - With ``burst`` sampled one reference cycle ahead, most of the preamble passes while C1 is clamped and the gear count is cleared.
     - high
     - The edge that samples ``burst`` comes two reference cycles before the period in which the preamble arrives.
     - Logic bench: ``burst`` at its shortest lead with arrival swept over a whole reference period.
   * - 14
     - A gear count started at preamble detection with three more cycles raises ``track`` after the preamble.
     - high
     - ``gear_delay`` counts from detection, with its default set from the RTL's latency.
     - Logic bench: the first edge over the eight positions within a word, arrival over the reference period, start phases from -0.45 to +0.45 UI, checking when ``track`` rises. The flow bench gives the routed delay of ``track`` (0.34 ns at the slow corner), which the logic bench does not see and which takes the late end past 24 UI at ss, so the case stays open.
   * - 15
     - Re-centring by one code per 1024-cycle count is too coarse and too slow, and bursts closer than the re-centring period starve it.
     - high
     - Centring ends on the nearer of two codes by a 4096-cycle count, re-centring moves ``centre`` by the measured error, and every burst moved ``centre`` by the charge C1 took, from the detector's net votes. Since finding 33 a count of the VCO at ``centre`` after every burst does that instead.
     - Logic bench: training at nominal supply, then a burst at 2 % lower supply and 40 C away, with re-centring on and off, and with bursts closer than the re-centring period.
   * - 16
     - Re-centring walks ``centre`` to an end of the DAC and stops short with no status.
     - medium
     - At an end of the DAC the sequencer moves to the adjacent band and searches again, and sets ``status.unreachable`` with ``irq`` when no band reaches 4 GHz.
     - Logic bench: drift past a band edge, and a drift that no band can reach.

Fourth review
-------------

The built design was read as netlists, logic, model and documents, each part by
a reviewer looking for one kind of fault, and the sign-off was rerun from a
clean clone. The plan was then revised and reviewed once more (findings 31 to
36). Where the last column says a finding is not built yet, the fix is in the
plan and the finding stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - No device carries junction areas, so BSIM-CMG models no drain or source junction. With them the VCO runs about 10 % slower and 4 GHz leaves the reach of the ring at ss with doubled wire loads.
     - high
     - Every device carries ``asej``, ``adej``, ``psej`` and ``pdej`` by the rule of the architecture, and the blocks were redesigned for the load.
     - A test of the project names every device line in ``spice/`` that lacks one of the four or carries a geometry for another fin count. Every block bench ran at tt, ss, ff, the four crossings and ss with doubled wire loads (``make crossed``), and the lane at every corner in the sign-off run.
   * - 18
     - The deserialiser bench drives ideal-shaped clocks, so it passes while the lane at ss with doubled wire loads loses 9 of 160 bits on D180.
     - high
     - The bench takes its clocks from the macro's own clock buffers and divider, and the flops were mended on the failing mechanism found there.
     - The deserialiser bench on the macro's clock buffers, dummies and divider, with four real slicers as its data: no error in 432 bits at tt, ss, ff, ss with doubled wire loads, ss at -40 C and ff at 125 C and 0.665 V (``make crossed``). The stretch row ``prbs_double_wire`` in the sign-off run.
   * - 19
     - The CTLE's boost follows gm times Rs, 5.0 to 11.6 dB at the crossings, and the stage compresses 2 dB at 0.5 Vppd because the tail runs out.
     - medium
     - A tail that holds gm times Rs, and more overdrive in the pair.
     - CTLE AC bench at tt, ss, ff and the four crossings, compression bench at tt, ss and ff. Three designs were tried and none was kept (design notes, CTLE boost across the crossings), so the crossings and the compression stay on ``signoff/pending``.
   * - 20
     - Nothing reports how far the recovered clock wanders on the payload, about 0.09 UIpp of the 0.1 UI window on a per-UI model.
     - medium
     - The model prints the wander on PRBS7 with 0.02 UI rms jitter (an own row, at most 0.1 UIpp), and the lane prints its own without jitter. The model's horizontal bathtub, extrapolated to 1e-12 by a Gaussian tail, is in the datasheet and the link budget.
     - The model bench's wander mode at every corner in the sign-off run, the lane's figure, and ``make jitter`` for the bathtub. Three recorded changes brought ss and ff under the row in an earlier run, and in the sign-off run on commit a83b3c2 tt and ss stay over it (0.129 and 0.116 UIpp), so the row is on ``signoff/pending`` (design notes, Payload wander).
   * - 21
     - The model gives a transition that follows a transition the preamble's charge on top of the PRBS7 mean, so its pump runs about 14 % hot on PRBS7.
     - medium
     - PRBS7 charges fitted apart for a transition alone and one after a transition, and the preamble's table for a run of transitions after a quiet stretch longer than PRBS7 holds.
     - A test feeds the model's pump the characterisation's own pattern and checks the mean charge of each kind within 2 %, and a test that the old double count runs more than 8 % hot. The PRBS7 table outside runs of eight transitions was tried first and not kept (design notes, Charges of a transition after a transition).
   * - 22
     - A band walk restarts after every burst, never finishes under traffic, and then walks a band too far.
     - high
     - Band and ``centre`` move together to the code found for the new band, then one fine count, and kvco and ``cp_gain`` are retrained. A burst pauses the walk, which resumes after it, an abort keeps the band whose last count was nearer 4 GHz, and the pending flag clears when a walk starts or ends.
     - Logic-bench cases walk_up_traffic and walk_down_traffic (bursts every 24 us during a walk each way), burst_in_walk, walk_no_band and recentre_walk, on the model at tt. On copies with a walk that restarts after each burst, walk_up_traffic (17 walk starts) and burst_in_walk failed.
   * - 23
     - The PRBS checker seeds from an all-zero history, so a dead lane reads no errors.
     - high
     - The checker seeds only on a history that is not all zero, drops its lock after two all-zero words or more than 64 mismatches in a 16-word block, and holds back the mismatches of a trailing run of zeros, which go with the lock. It runs on clk_1g gated to every other cycle.
     - Logic-bench cases checker_long_lead, checker_idle_tail, dead_lane_zero, dead_lane_one and errors_clear_increment with exact counts, and an Icarus bench of the checker alone with counts worked out by hand (``tests/test_prbs_check.py``). On a copy with the earlier checker the lead read 563 and the idle tail 182 instead of 5, and the lane stuck at 0 locked. ``status.checker_locked`` reads high in the long-lead burst and never on the dead lane.
   * - 24
     - Band search clocks the counter on ``clk_1g`` at up to 2.3 GHz while the flow times it at 1 GHz.
     - high
     - The divider's ``clk_count`` (VCO/16) clocks the frequency count on both edges, so a count is still one VCO/8 cycle. The flow times it at 1710 ps, band 15 at the top of the ff table.
     - Divider block bench at tt, ss, ff and ss with doubled wire loads (edge, period and duty of ``clk_count``); the flow's slack on ``clk_count`` at slow and fast; logic-bench case band_top_9g.
   * - 25
     - The routed ``track`` leaves 0.34 ns after its edge, and a preamble detector on 8-UI words cannot shift gear before about 16 UI.
     - medium
     - A gear timer in the macro, started by the preamble on the data slicers. The logic drives ``gear_at`` and ``track_force``.
     - The gear timer bench at eight start phases, the static lines, the idle line, preset and a preamble with a doubled bit between the start and ``track`` (which clears the count, so a misread preamble keeps acquisition gain), at tt, ss, ff, the four crossings and ss with doubled wire loads (``make crossed``); the model's timer clears on the same pairs and has a test of its own. The lane and the model print when ``track`` rose in the sign-off run, and the logic bench's arrival sweep checks it on the model.
   * - 26
     - A margin scan without self-test reads a full-range eye.
     - medium
     - A scan waits at most 64 reference cycles of the burst for the checker's lock and is otherwise refused with ``scan_refused``. A dwell short of 64 locked words fails it with ``scan_short`` and the calibrated trims.
     - Logic-bench cases scan_refused, scan_short, scan_poll_tie, dwell_stall, measure_stall and step_timeout.
   * - 27
     - The logic's vectorless power is 3.46 mW, 0.43 pJ/bit, nearly three times the macro's.
     - medium
     - The flow bench simulates one PRBS7 burst of the logic bench on the routed netlist and reads its activity into OpenSTA. The 1:2 word and the checker take every other clk_1g edge, and the register file and the sequencer's training registers sit behind the kit's clock-gate cell.
     - The flow bench's ``logic_power_burst_uw`` against an own row of 1.2 mW, in the sign-off run. The routed logic drew 776 uW in a burst at tt, against 1.76 mW before the vote pipeline was removed and the sequencer gated (design notes, Logic power and routing time).
   * - 28
     - The logic bench runs on a committed parameter set that no longer follows the netlists.
     - medium
     - ``make params`` characterises at tt and writes the set with a digest of the 37 netlists, decks and scripts that the characterisation reads.
     - ``tests/test_params_digest.py`` on the committed set, and the logic bench on the set made by ``make params`` from the netlists with ``clk_count``.
   * - 29
     - The charge pump runs out of headroom at the ends of the control range during a pulse, and its mismatch is measured only statically.
     - medium
     - The pump's mismatch is measured with the pulse at the drain's extremes for ``ctrl`` 0.25 and 0.44 V. The logic keeps ``centre`` within codes 28 to 173, which map to ``ctrl`` 0.25 to 0.44 V on the typical DAC table, and walks the band beyond them.
     - The pulse mismatch bench (detector, pump, loop filter and VCO, C1 held at 0.25 and 0.44 V, codes 7 and 15 and tracking gain) at tt, ss, ff and the four crossings, and at ss with doubled wire loads (``make crossed``). The characterisation drives C1 through the loop resistor, so the model's charge per decision carries the same jump. The logic-bench walk cases start at the window's ends; the window comes from the typical table, not one taken at bring-up (``signoff/pending``).
   * - 30
     - The VCO table is taken with linear clock loads and stepped points, and the lane starts 7.5 MHz off 4 GHz at ff.
     - medium
     - Each table point is taken as the lane takes it.
     - A deck that starts the static blocks as the lane does, against the table: within 0.6 MHz at tt, ss, ff and ss with doubled wire loads. The lane prints its VCO error at the moment ``preset`` falls at every corner in the sign-off run and at ss with doubled wire loads.
   * - 31
     - A 0.04-UI acquisition step leaves the pump 58 to 85 mV of headroom at ``ctrl`` 0.5 V.
     - high
     - The ``ctrl`` window tops out at 0.44 V, the VCO bands overlap at least 30 % inside 0.25 to 0.44 V, and the pump is measured at the drain's extremes.
     - The VCO bench with every band at 0.25, 0.345 and 0.44 V at tt, ss, ff, the four crossings and ss with doubled wire loads: 4 GHz in reach everywhere, adjacent bands overlapping at least 39.7 %, Kvco 1.54 to 2.44 GHz/V. The pulse mismatch bench above at the new currents (44 to 96.5 uA), at most 4.37 % at the corners and crossings.
   * - 32
     - A line idling at zero differential starts the gear timer and pumps C1 on false votes.
     - high
     - The far end holds a static level before the preamble, stated in the datasheet's operating conditions, and the model keeps the case with opposite-sign offsets as a stated limit.
     - The model bench's idle-line mode at every corner in the sign-off run on commit a83b3c2 (the burst locks in 22.4 to 29.9 UI). The gear timer bench also starts on an idle line at four of its eight cases, where its slicers alternate in antiphase (``signoff/pending``).
   * - 33
     - Vote counting moves ``centre`` wrongly once the gains differ and the pump mismatches.
     - high
     - A count of the VCO at ``centre`` once ``preset`` has risen after every burst, which moves ``centre`` by the error over kvco. A count at C1's voltage before ``preset`` rises was tried on the model and gives no code error, because an idle line slews C1 and a live one holds the VCO at the data rate (design notes, Sequencer).
     - Logic-bench case centre_update: 100 bursts with random start phases, 5 % pump mismatch and a supply step end with ``centre`` on the right code; long_lead_centre and the drift cases.
   * - 34
     - VCO/16 halves every count's resolution.
     - medium
     - Both edges of ``clk_count`` are counted, so every window keeps its resolution.
     - The logic bench's bring-up, centring and Kvco cases (kvco_1500, kvco_2000, kvco_2500) on the count.
   * - 35
     - A burst during a band walk starts far off frequency.
     - medium
     - ``ready`` is low for 64 reference cycles after a band change or a jump of more than four codes, and the bench's link layer holds ``burst`` while it is low.
     - Logic-bench case burst_in_walk (the burst held 74 cycles); on a copy whose ``ready`` ignored code jumps the burst was held 9 cycles and the case failed.
   * - 36
     - The gear timer's start spreads by 2 UI, and near half a UI the data slicers can read the same level and give no votes.
     - medium
     - A 10 to 13 UI window, and the model's sweep of start phases over the whole UI with a breaker if a start hangs.
     - The gear timer bench (10.2 to 12.3 UI over eight start phases, every corner and crossing) and the model bench's phase sweep at every corner in the sign-off run. With the pump refitted the wander burst at ff, which starts half a UI off, hung into the payload (0.39 UIpp), so the detector got a breaker that holds DN low once equal data meet an edge sample apart for about a half-rate cycle, and a bench case of that state (design notes, Half-UI hang breaker). A start 0.45 UI late at ss then misread the preamble after the timer had started and locked in 28.98 UI on the model, so the timer now clears its count on an equal pair before ``track``, with a doubled-bit case in its bench at every corner and crossing and a test of the model's timer (design notes, Equal pair before track).

Fifth review
------------

The junction-loaded lane with its gear timer was read as circuits and model
and run through block decks and a dense lock sweep on the parameter sets of a
fresh sign-off run. Findings not built yet stay on ``signoff/pending`` or in
the plan of later work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 43
     - ``ctrl`` can sit above the pump's window, where UP runs 19 to 35 % short at acquisition.
     - high
     - The logic keeps ``centre`` within codes 28 to 173 (``ctrl`` 0.25 to 0.44 V) and walks the band beyond them. The codes come from the typical DAC table, not one taken at bring-up, and the pump's charges at both ends of the window are not characterised yet (``signoff/pending``).
     - Logic-bench cases recentre_walk (4 GHz eight codes above the window) and the walk cases.
   * - 44
     - The logic's replay of the gear timer lacks the equal-pair clear, and the breaker's UP is not counted, which moves ``centre`` by about 5 MHz.
     - medium
     - ``centre`` no longer rests on votes: a count at ``centre`` after every burst moves it, and the vote pipeline and the replay were removed.
     - Logic-bench case centre_update (100 bursts, random start phases, 5 % pump mismatch), in the sign-off run on commit 15ee8ac.
   * - 45
     - The gear shift leaves a DN charge kick in every burst.
     - medium
     - Two thirds of the UP source fins gated by ``track``. Not built yet.
     - Not built yet.
   * - 46
     - ``track_force`` falling stops the gear timer mid-burst.
     - low
     - The timer's clock held by its own ``timed``, or ``track`` latched until ``preset``. Not built yet.
     - Not built yet.
   * - 47
     - The payload wander row fails on most noise seeds.
     - high
     - Acquisition by a threefold R and a third gear. Not built yet.
     - The model bench's wander in the sign-off run (``signoff/pending``).
   * - 48
     - Model and lane agree on lock at one start phase only.
     - high
     - Agreement judged at four or more distinct starts. Not built yet.
     - Not built yet.
   * - 49
     - At ss with doubled wires some bursts lock after 28 UI, and the lock window has 0.004 UI of margin at ss.
     - high
     - The third gear of finding 47 or a shorter loop delay, and a lock sweep that covers the lead. Not built yet.
     - Not built yet.
   * - 50
     - The pump fault stops the characterisation at ff, and the lock row cannot catch it.
     - medium
     - Each pump code its own operating point, and a row on the acquisition step's error. Not built yet.
     - The fault in the sign-off run stays a listed miss (``signoff/pending``).
   * - 51
     - The peaking formula takes Kpd from the random jitter alone.
     - low
     - The formula's Kpd from the whole phase error.
     - The link budget's bandwidth by the formula with Kpd over the whole phase error (104 to 109 MHz at tt and ss) beside the simulated transfer (136 and 144 MHz), from the run on commit a83b3c2 (Link budget document, loop table), 20 to 28 % apart against the 15 % the review asks.
   * - 52
     - A draw of the 15 mV mismatch leaves an edge slicer 9 to 10 mV from balance at a binary carry of the trim DAC.
     - high
     - Resistor bits under one cascode a bank.
     - The offset bench on the logic's search and squelch, and its ``trim_step`` row.
