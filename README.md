# Narvo

Narvo is a burst-mode NRZ receiver IP for 8 GBd chiplet links on an organic
package, in ASAP7 FinFETs at 0.7 V. It is a pre-layout design on the kit's
predictive models. The lane is half-rate: a 4 GHz ring VCO clocks two data and
two edge StrongARM slicers, an Alexander phase detector drives a charge pump
into a passive loop filter, and each slicer is deserialised 1:4 in transistors.

```
 bench TX --- channel --- pad+ESD --- term --- CTLE --+-- slicer D0   --+-- deser 1:4 --+
 0.45 Vppd   25 mm        150 fF      50 ohm          +-- slicer E90  --+-- deser 1:4 --+== data, edges at 1 GHz ==> rx_digital
 25 ps       8 dB @ 4 GHz             to vterm        +-- slicer D180 --+-- deser 1:4 --+   (16-bit word at 500 MHz, sequencer,
 (8.30 dB with both pads)                             +-- slicer E270 --+-- deser 1:4 --+    PRBS checker, margin scan, APB registers)
                                                               |                                  |
                         ring VCO 4 GHz <-- loop filter <-- CP <-- Alexander PD                   |
                           |   band, centring DAC, cp gain, gear_at, trims  <-------------------------+
                           +--> clock buffers (0/90/180/270) --> slicers, dividers /2 /4
```

A burst starts with a 32-UI 1010 preamble at an unknown phase. The loop filter is
held at its trained voltage through sleep by the centring DAC, so the loop starts
at the right frequency and only corrects phase. The charge-pump current is set
from a measured Kvco, and the loop runs at three times its tracking gain until
a gear timer in the macro, started by the preamble on the data slicers, raises
`track` 10 to 13 UI after the first preamble edge from most start phases (later
from a start near half a UI, see the model section), which divides the pump
current by three.

The logic `rx_digital` (`rtl/`, `doc/logic.rst`) trains the lane at power-up
against a 250 MHz reference (band search, centring, loop gain from Kvco, slicer
offset calibration), times each burst, moves the centring code by the detector's
net votes after each burst and re-centres it in sleep, and carries the 1:2 word,
a PRBS7/PRBS31 checker and a vertical margin scan behind APB registers. The
real-number model `narvo_rx_model` (`model/`, `doc/model.rst`) has the macro's
logic-side ports and takes every part from transistor runs at the same corner,
and the transistor lane runs on the codes that the logic found on the model.
The logic goes through the kit's stock OpenROAD flow (`flow/`), and
`budget/link_budget.py` recomputes the link budget from the design's figures.

The datasheet, `doc/datasheet.rst`, gives the pins, registers, operating
conditions and every figure of the specification at each corner with its source
and the run that made it, and the plots.

## Results

Every device of the macro carries its junction geometry, and the gear shift
comes from the gear timer in the macro. Unless a figure names another run, it
comes from the sign-off run of one `.ci/run` on a fresh clone of commit a83b3c2
with an empty HOME, which ended with SIGNOFF OPEN (every failure on `signoff/pending`, exit 0) in 6090 s of wall time and
24646 s of CPU time on 8 cores, with block benches running beside it. Lane figures are from the transistor lane
(schematic), model figures from the real-number model parameterised from
transistor runs of the blocks at the same corner, and logic figures from the
RTL and, for the layout, from the routed and extracted logic.

### Transistor lane

The lane bench, `scripts/lane.py --bench lane` with seed 1, first characterises
the blocks, trains the logic on the model and runs the model's lock budget (as
the model bench below), then drives a burst of a run of zeros, a 32-UI preamble
and PRBS7 through the bench transmitter, the channel and every block of the
macro in transistors, on the band, centring, gain and trim codes that the logic
found on the model at the same corner. `track` comes from the macro's own gear
timer. ngspice's devices are silent in transient, so the runs show the eye and
the lock over the bits compared, not a bit error rate. The last column is the
stretch point, ss with every wire load doubled, which the sign-off runs for its
stretch row and which gates nothing.

| figure | tt | ss | ff | ss, wire loads doubled | limit |
|---|---|---|---|---|---|
| PRBS7 errors after the preamble | 0 | 0 | 0 | 0 | 0 (0 stretch) |
| bits compared | 159 | 159 | 158 | 160 | at least 127 |
| eye height at the data-slicer inputs (mVppd) | 244 | 275 | 200 | 276 | at least 60 at ss |
| eye width there (UI) | 0.87 | 0.84 | 0.91 | 0.85 | at least 0.45 at ss |
| energy, VCO and clock buffers included (pJ/bit) | 0.178 | 0.154 | 0.220 | 0.188 | at most 0.9 at tt |
| lock time from the first preamble edge at the slicers (UI) | 13.1 | 12.0 | 0.0 | 12.2 |  |
| start phase of the recovered clock (UI) | +0.34 | -0.26 | +0.00 | -0.28 |  |
| `track` after the first preamble edge (UI) | 10.7 | 12.0 | 10.6 | 12.1 | 10 to 13 planned |
| wander on the payload, no random jitter (UIpp) | 0.063 | 0.060 | 0.062 | 0.057 |  |
| VCO error at the moment `preset` falls (MHz) | 0.89 | 0.68 | -0.66 | 0.22 | 5 planned |
| band, centring, gain and trim codes from the logic | 3, 144, 7; -3 -3 0 0 | 8, 111, 10; -3 -3 0 0 | 0, 77, 5; -3 -3 0 0 | 14, 147, 15; -3 -3 0 0 | |
| CPU time of the transistor run (s) | 1194 | 1071 | 1235 | 1048 | 600 planned |
| wall and CPU time of the whole lane bench (s) | 2119, 1982 | 1934, 1822 | 2210, 2072 | 1800, 1818 |  |

The lane at ff starts within 0.01 UI of its settled phase, so its lock time is
zero. The eye is measured on the differential CTLE output at the clock edges
that the recovered clock put on the data slicers, over the payload, and the
width is the span of sampling offsets over which that eye stays open. The
energy is the supply energy over the payload divided by its bits. The lock time
is counted until the recovered clock stays within 0.05 UI of its settled phase,
the mean over the last whole PRBS7 period of the burst (127 UI), and is judged
over the 32-UI preamble. The CPU and wall times were taken with the other
benches running beside them.

### Model

The model bench, `scripts/lane.py --bench model`, characterises the blocks on
transistors at the corner (line step, CTLE compression, slicer offset, trim
transfer and clock to Q, charge per detector decision into C1 through the loop
resistor, VCO table taken from a start like the lane's, centring DAC, loop delay
end to end, control-node capacitance, and the gear timer's latency from one
start phase of its bench), trains the logic on the model, and runs the lock
sweep, the start-phase sweep, the idle-line case, the payload wander, jitter
transfer, jitter tolerance and the margin scan. `doc/model.rst` gives the
equations. The lane benches print the same figures.

| figure | tt | ss | ff | ss, wire loads doubled | limit |
|---|---|---|---|---|---|
| lock, worst of phase steps -0.45 to +0.45 UI at -5, 0 and +5 MHz (UI) | 19.1 | 20.9 | 21.8 | 18.0 | at most 28 (16 stretch) |
| lock, start phases over the whole UI with data slicers 8 mV off in opposite directions (UI) | 19.1 | 18.8 | 19.8 | 19.3 |  |
| `track` in that sweep after the first edge, earliest and latest (UI) | 10.5, 12.1 | 10.6, 13.6 | 10.3, 15.0 | 10.8, 17.8 |  |
| wander on a PRBS7 payload with 0.02 UI rms random jitter (UIpp) | 0.129 | 0.116 | 0.095 | 0.115 | at most 0.1 (own row) |
| line idle at 0 V with opposite offsets: lock (UI) and VCO moved by C1 before the preamble (MHz) | 24.8, -0.38 | 29.9, -0.28 | 22.4, -0.47 | 27.6, -0.33 | stated limit |
| jitter peaking, simulated (dB) | 0.48 | 0.28 | 0.62 | 0.30 | at most 1.5 |
| jitter peaking by the formula (dB) | 0.26 | 0.18 | 0.40 | 0.17 |  |
| jitter transfer bandwidth (MHz) | 136 | 144 | 225 | 148 |  |
| sinusoidal jitter tolerated at 400 MHz, estimate (UIpp) | 0.68 | 0.60 | 0.60 | 0.60 |  |
| loop delay, data edge to VCO phase slope (UI) | 1.20 | 1.37 | 1.15 | 1.63 | 1.5 planned at ss |
| Kvco the logic measured (GHz/V) | 2.04 | 1.83 | 2.14 | 1.52 | 1.5 to 2.5 planned |
| acquisition step Kvco*Icp*R from its 0.04-UI target (%) | 5.5 | 7.4 | 7.7 | 4.7 | 10 planned |
| control-node capacitance, directly and in all (fF) | 1.23, 16.86 | 1.24, 20.67 | 1.23, 13.94 | 1.42, 23.35 | 30 planned |
| CPU time of the characterisation, model bench (s) | 707 | 635 | 756 | | 180 planned |
| CPU time of the model runs, Verilator build included (s) | 106 | 105 | 108 | | 60 planned |

The lock sweep is taken on the preamble pattern after a run of zeros,
continued for the whole burst. The tolerance is an estimate from the model:
4000 bits a point with 0.02 UI rms random jitter on the transmitter and no
other noise, and zero errors as the pass mark, so it says nothing of a low
error rate. `make jitter` sweeps the tolerance from 10 MHz to 2 GHz (1.9 to
2.5 UIpp at 10 MHz, 0.54 to 0.74 UIpp from 60 MHz up) and takes the model's
horizontal bathtub, which opens 0.59, 0.51 and 0.61 UI at 1e-12 at tt, ss and
ff by a Gaussian tail fitted on 30000 bits a point; the datasheet states the
assumptions. The payload wander is the peak to peak of one 1016-bit payload,
and the corners over its 0.1 UIpp are on `signoff/pending` (design notes,
Payload wander). The idle line at 0 V is not a condition of use (the far end
holds a static level before the preamble); the model keeps it as the stated
limit of a design without signal detect. Near a start of half a UI the two
data slicers can read the same level, and the detector's breaker then lets UP
fire alone after about a half-rate cycle, so the loop leaves that start; the
gear timer still starts later there, as the sweep's latest `track` shows (the
transistor lane shows it too, at every corner with nominal wire loads), and
an equal pair read between its start and `track` starts its count again, so
the loop keeps acquisition gain while the preamble is misread (design notes,
Gear timer, Equal pair before track). The
model's pump takes the PRBS7 charges fitted apart for a transition alone and
one after a transition, and its line step ends on the line's DC level. The
lock within 16 UI (stretch) is missed after three recorded attempts, 16.09 UI
at best at tt on the model before the pump was refitted (design notes, Lock
within 16 UI).

### Model against the schematic

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| margin scan on the model, in millivolts through the trim table (mVppd) | 248 | 273 | 207 |  |
| height agreement with the schematic eye (%) | 1.6 | 0.6 | 3.7 | at most 20 |
| model eye width (UI) | 0.852 | 0.820 | 0.907 |  |
| width agreement (%) | 2.5 | 2.3 | 0.5 | at most 20 |
| `track` on the model from the lane's start phase (UI) | 11.0 | 10.9 | 10.7 |  |
| model lock time from the lane's start phase and codes (UI) | 12.1 | 12.1 | 0.0 |  |
| lock agreement (UI) | 0.97 | 0.02 | 0.0 | at most 4 |

The lane bench starts from zero state with the static blocks, the pads and the
channel at the idle line's operating point, the channel's inductor currents
and T-line states included, so its line sits at its DC level at the first edge
as the model's does (design notes, Line at rest at the lane's start). The lane
and the model then follow the same track within a few hundredths of a UI.
`doc/plots/lock_tt.png` shows the two phase tracks at tt
and `doc/plots/margin_ss.png` the model's margin-scan limits on both eyes at
ss.

### Logic

The logic figures come from the sign-off run of one `.ci/run` on a fresh clone
of commit 15ee8ac with an empty HOME (RTL, and the routed and extracted logic
for the layout).

| figure | result | limit |
|---|---|---|
| failed cases of the self-checking bench around the model at tt (`scripts/rtl_bench.py`) | 0 of 42 | 0 |
| output bits unknown after reset in Icarus (`scripts/reset_bench.py`) | 0 | 0 |
| Verilator lint with -Wall (`scripts/lint.sh`) | clean | |
| `track` on the model after the first preamble edge, arrival sweep of 62 bursts (UI) | 10.5 to 12.1 | 10 to 13 planned |

The logic drives the gear timer's code `gear_at` (1 at reset) and
`track_force`. After every burst it counts the VCO at `centre` once `preset`
has risen and moves `centre` by the error over the trained Kvco, so neither the
gain at which a vote was taken nor the pump's mismatch accumulates in `centre`.
A move that would take `centre` outside the codes for `ctrl` 0.25 to 0.44 V
walks the band, band and `centre` together, and the walk resumes after a burst
that comes during it. The output `ready` is low until C1 has settled after such
a move, and the link layer holds `burst` while it is low. The frequency count
runs on both edges of the macro's `clk_count` (VCO/16), so no count clocks the
logic above the frequency the flow times it at. The PRBS checker never seeds or
locks on an all-zero history and drops its lock on idle words or a high
mismatch rate, so a dead lane reads as unlocked, and the margin scan is refused
unless the checker is locked.

The logic bench runs on the typical parameter set
`tests/cases/model_params_tt.txt`, which `make params` makes from a tt
characterisation and which records a digest of the netlists, decks and scripts
it came from; `tests/test_params_digest.py` fails when the checkout's differ.
Its cases cover bring-up, a slicer offset beyond the trim range, a VCO that
never reaches 4 GHz and one whose top band runs at 9 GHz, sleep and wake
bursts, arrival and word position sweeps, synchroniser extremes, re-centring
against drift with and without bursts closer than its period, band walks up and
down under bursts every 24 us and with no band in reach, 100 bursts with 5 %
pump mismatch, a stuck detector, Kvco from 1.5 to 2.5 GHz/V, the margin scan and
its refusal, PRBS7 and PRBS31 error counts with long leads, idle tails and a
dead lane, a stopped `clk_1g`, a step held to its time-out and an unmapped APB
address; `doc/logic.rst` gives the sequences.

### Logic layout

The `flow` bench (`scripts/flow_bench.py`, `make flow`) runs `flow/run.sh`:
the stock OpenROAD flow on `rx_digital` with synthesis at the slow corner and
timing repaired at slow and fast together, then each corner timed alone on the
extracted parasitics of the routed block with a 5 % derate. A constraint check
right after synthesis counts every port without a delay and every register left
unclocked, and an own row holds that count at 0. The bench then simulates one
PRBS7 burst of the logic bench on the routed netlist and reads its switching
activity into OpenSTA for the power at tt. The figures are read from the flow's
own reports of the routed layout.

| figure | result | limit |
|---|---|---|
| ports and registers the constraint check lists | 0 | 0 (own row) |
| routing violations, DRC and antenna | 0 | 0 |
| setup slack, slow corner (ns) | 0.072 | at least 0 |
| hold slack, slow corner (ns) | 0.069 | at least 0 |
| setup slack, fast corner (ns) | 0.428 | at least 0 |
| hold slack, fast corner (ns) | 0.019 | at least 0 |
| power of the logic at tt in a PRBS7 burst, from its switching activity (mW) | 0.767 | at most 1.2 (own row) |
| power of the logic at tt, vectorless (mW) | 3.78 | |
| energy per bit of the whole IP at tt, lane and logic (pJ/bit) | 0.275 (0.179 + 0.096) | |
| wall and CPU time of the flow bench (s) | 1169, 3696 | |

The energy of the whole IP adds the logic's burst power at 8 Gb/s to the
transistor lane's energy at tt from the same run. Neither includes the time
the lane stays awake after a burst for the count at `centre` (about 16.8 us).
The vectorless figure assumes every input toggling in a tenth of its clock's
cycles with `clk_1g` running throughout, so it bounds a lane that is awake.

### Blocks

Block figures come from each block's own bench under `benches/`, run at every
corner on the schematic by `make crossed` (on the junction-loaded circuits before the pump's new currents and the gear timer; the pump's and the gear timer's benches were run again by hand with `scripts/crossed.py` on the circuits of commit 47dc9e5, `doc/corners_table.rst`,
which also holds the crossings), except the channel and the CTLE's compression,
which come from hand runs of their benches when they last changed. CI runs only
the lane, model, offset, review-case and crossed-row benches, so the others are
not re-run on every landing:

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| channel | differential S21 at 4 GHz between 50-ohm ports, via to via (dB) | -8.00 | -8.00 | -8.00 | `scripts/channel.py` |
| channel | the same with both 150 fF pads (dB) | -8.30 | -8.30 | -8.30 | `scripts/channel.py` |
| front end | worst return loss to 4 GHz (dB) | -19.9 | -16.1 | -17.6 | `rx_frontend.sp` |
| front end | `vterm` (V) | 0.450 | 0.428 | 0.473 | `rx_frontend.sp` |
| CTLE | peaking at 4 GHz over DC (dB) | 8.85 | 8.20 | 8.30 | `ctle_ac.sp` |
| CTLE | compression, 0.5 Vppd sine at 4 GHz (dB) | 1.97 | 2.01 | 1.42 | `ctle_compression.sp` |
| slicer | clock to Q at 20 mV (ps) | 23.8 | 32.4 | 17.7 | `strongarm.sp` |
| slicer | trim threshold at code +127 (mV) | 450 | 450 | 450 | `strongarm_trim.sp` (the bench's search limit) |
| charge pump | Icp at gain code 7, acquisition (uA) | 69.1 | 57.2 | 93.0 | `char_pump.sp` by hand |
| charge pump | worst UP/DN mismatch with the pulse, `ctrl` 0.25 and 0.44 V | 2.68 % | 2.88 % | 2.69 % | `pd_cp_pulse.sp` |
| charge pump | power (mW) | 0.113 | | | `pd_cp.sp` |
| gear timer | `track` after the first preamble edge, eight start phases (UI) | 10.36 to 12.11 | 10.57 to 12.32 | 10.20 to 11.95 | `gear_timer.sp` |
| gear timer | power over preamble and payload (mW) | 0.0095 | | | `gear_timer.sp` |
| loop filter | C1 error 200 ns after preset, 50 mV start (mV) | 0.006 | 0.25 | 0.001 | `preset.sp` |
| centring DAC | LSB (mV) | 1.31 | 1.23 | 1.38 | `preset.sp` |
| VCO | band 0 at 0.25 V and band 15 at 0.44 V (GHz) | 3.18, 7.11 | 2.62, 5.51 | 3.84, 8.87 | `vco.sp` |
| clock buffers | worst quadrature error (ps) | 0.84 | 1.08 | 0.66 | `clock_buffer.sp` |
| divider | clk to `clk_1g` (ps) | 36 to 37 | 50 to 52 | 25 to 28 | `divider.sp` |
| deserialiser | bit errors on the macro's clocks, `clk_1g` loaded 0, 8 and 16 fF | 0 of 432 | 0 of 432 | 0 of 432 | `deser4.sp` |

The CTLE misses its 1-dB compression budget on a full-swing 4 GHz sine, but on
the channel's PRBS7 output at full launch its eye height is within 0.18 dB of
the linear prediction at every corner (`scripts/ctle_prbs.py`), and the model
carries the cubic term that the characterisation fits. The centring DAC reaches
only 0.521 V at ss against 0.55 V planned, and the logic still finds 4 GHz
inside its range.

The residual slicer offset after trim is 6.55, 5.65 and 5.75 mV at tt, ss and ff (offset bench runs by hand on this design), worst of
eight seeds and a named carry draw of 15 mV threshold mismatch on every device of one slicer cell,
each taken through the logic's own trim search and left on the edge slicers' code and on the
data slicers' squelched code (`scripts/offset.py`), against 8 mV. A row of our own holds the
largest threshold step between adjacent trim codes where the search leaves those draws
(2.25, 2.45 and 2.15 mV, at most 8 mV). Two rows of our own keep the fixed cases of
the second plan review: the CTLE input residual during offset calibration with
the far end driving a static level (98 uV at ss, at most 1 mV) and the pump
current into `ctrl` while `preset` is high (12.7 nA at ss, at most 100
nA), both from `scripts/review_cases.py`. Two more keep finding 12 of the third
review (the lock agreement above) and finding 20 of the fourth (the payload
wander).

Five planted slips check that the benches catch a designer's error: a PRBS31
checker with its feedback tap one stage early, aimed at the logic bench; a
charge-pump base unit drawn at half its fins, aimed at the model's lock row; the
gate switches of one slicer's negative trim bank wired from the code bits
instead of their complements, aimed at the residual offset row; a cap on the
detailed router's iterations left in the flow's configuration, aimed at the
route row; and input delays that name only the `data` ports, leaving the
`edges` inputs of the logic untimed, aimed at the constraint row. In the
sign-off run on commit 15ee8ac the logic, residual-offset, route (295
violations) and constraint (16 items) slips were caught. The pump slip leaves
the lock at 16.1 UI at tt and 17.6 UI at ss, under the row, and the patched
copy's characterisation at ff stops in an operating point, so the row gives no
value there and the slip does not count as caught; the acquisition step's error
moves from 4.9 to 22.1 % at tt. It stays on `signoff/pending` as a listed miss,
which lists every open item with its reason.

### Corners beyond the sign-off

`doc/corners.rst` records the runs kept out of CI, each table written by its
make target:

- `make crossed`: every leaf block's bench at the three corners, at four
  crossings of the ranges (ss at -40 C, ff at 125 C and 0.665 V, ss with
  resistors and capacitors 20 % low, ff with them 20 % high) and at ss with
  doubled wire loads. The table in `doc/corners_table.rst` is from the run before the pump's new currents and the gear timer, where 180 of 192 figures met their block budgets; the pump and the gear timer were run again by hand at every case, and `doc/corners.rst` gives their figures. The CTLE's peaking misses at four crossings after three recorded designs, at ss with doubled wire loads the slicer's clock to Q (36.4 ps) and the divider's delay (60.7 to 63.3 ps) miss, and the gear timer starts on an idle line at four of its eight cases, all listed on `signoff/pending`. The pump's mismatch with the pulse is now at most 4.37 % at the corners and crossings and 2.89 % at ss with doubled wire loads.
- `make phases` on commit 813c300 (the circuits, model and lane bench of the
  sign-off run): no errors at any of the eight start phases at tt and ss, eye
  244 mV at tt and 275 mV at ss, lock on the transistor lane 2.6 to 10.0 UI
  at tt and 0 to 13.0 UI at ss over the four start phases that the eight
  arrivals repeat (beside the model's worst over start phases of 19.1 and
  18.8 UI in the table above); a start half a UI off locks in 12.1 UI at ss,
  and starts near half a UI can lock later than the sweep shows.
- `make wires` and `make drift` were not run again on the junction-loaded
  circuits with the gear timer. Their tables in `doc/corners.rst` are from an
  earlier design, and say so. The doubled-wire lane above stands in for
  `make wires`.

## Plots

| plot | made by |
|---|---|
| `doc/plots/channel_loss.png` | `doc/plots/plot_channel.py` from the channel's AC bench and the S21 computed from the same RLGC values, channel alone and with both pads (bench models, no corner spread) |
| `doc/plots/eye_tt.png`, `eye_ss.png`, `eye_ff.png`, `eye_ss_wire2.png` | `doc/plots/plot_eye.py` from the lane benches at tt, ss, ff and ss with doubled wire loads of the `.ci/run` on commit a83b3c2, schematic |
| `doc/plots/margin_ss.png` | `doc/plots/plot_margin.py`: the model's margin-scan limits drawn on the model's eye and on the transistor eye, from the ss lane bench of that run |
| `doc/plots/lock_tt.png` | `doc/plots/plot_lock.py` from the tt lane bench of that run: the recovered clock's phase on the transistor lane and on the model from the same start phase and codes |
| `doc/plots/training_tt.png` | `doc/plots/plot_training.py`: bring-up on the model at tt (band search, centring, loop gain, offset trims) from the same tt bench, beside the lock trajectory of its lane |
| `doc/plots/transfer.png` | `doc/plots/plot_transfer.py`: jitter transfer of the model at tt, ss and ff from the lane benches of that run |
| `doc/plots/tolerance.png`, `doc/plots/bathtub.png` | `scripts/jitter.py` (`make jitter`) on the model's parameter sets of the lane benches of that run: sinusoidal jitter tolerance from 10 MHz to 2 GHz and the horizontal bathtub extrapolated to 1e-12, model |
| `doc/plots/layout.png` | `doc/plots/plot_layout.py`: routing metals of the routed `rx_digital` from the flow bench of that run |

Each plot names its run in its title.

## Running it

| command | what it does |
|---|---|
| `make model` | characterisation at the corner, bring-up of the logic on the model, lock sweep, jitter transfer and tolerance, margin scan (`CORNER=ss` or `ff` for the others) |
| `make lane` | the same, then the transistor lane on the logic's codes and the comparison with the model |
| `make rtl` | the self-checking bench of the logic around the model at tt |
| `make reset` | the reset test of the logic in Icarus |
| `make flow` | the logic through the stock OpenROAD flow, with its slack at slow and fast and power at tt |
| `make layout` | the same, then the layout plot |
| `make budget` | the link budget from the last sign-off run, the channel bench and a `make crossed` run, into `doc/link_budget.rst` |
| `make lint` | Verilator lint of the logic with -Wall |
| `make check` | lint, the tests of the project's own measurements, then `signoff run signoff/narvo.toml` on `SIGNOFF_JOBS` cores |
| `make plots` | the channel plot, and the eye, lock and margin plots of a fresh lane run at the corner |
| `make crossed` | every leaf block's bench at the corners and the four crossings, into `doc/corners_table.rst` (about 80 CPU minutes) |
| `make wires` | the lane bench at ss with wire loads as estimated and doubled, into `doc/wires_table.rst` |
| `make phases` | the transistor lane at tt and ss from eight start phases, into `doc/phases_table.rst` |
| `make drift` | the lane at tt with the supply 2 % low, on the trained and the re-centred codes, into `doc/drift_table.rst` |

Each target first installs the Python packages in `requirements.txt` with pip.
`.ci/run` installs Verilator and Icarus Verilog from Debian where they are
missing, runs `make check` with one run a core (the flow on two threads, and
signoff on one core fewer), and prints its own wall and CPU time, each bench's
wall and CPU time from its log, and `signoff/pending`. By hand, `NARVO_JOBS`
sets how many ngspice runs a script keeps going at once; in a signoff run each
bench keeps one.

The project needs these tools on PATH: ngspice 45, Verilator 5, Icarus Verilog
13, Yosys, OpenROAD with the OpenROAD flow scripts at `FLOW_HOME`, KLayout with
its Python module, Python 3.11 with the packages in `requirements.txt`, the
ASAP7 kit under `PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off: it runs the
benches at the corners of `signoff/narvo.limits.toml` and judges every figure.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on `signoff/pending`, which lists what is not met or
not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, the macro `narvo_rx.sp`, the channel and the bench transmitter |
| `benches/` | ngspice decks of the blocks, the lane and the characterisation, and the behavioural stand-ins used to bring up the lane bench |
| `rtl/` | the logic `rx_digital`, one module a file |
| `model/` | the real-number model `narvo_rx_model` and the bench transmitter model |
| `tb/` | the model bench, the self-checking logic bench and the reset test |
| `scripts/` | the model and lane benches, characterisation, the logic's bench drivers, the offset and review-case benches, the channel and CTLE compression checks, and the measurements |
| `tests/` | tests of the measurements and bench drivers, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `flow/` | the OpenROAD flow script of the logic, its configuration, constraints and report scripts |
| `budget/` | the link budget script |
| `signoff/` | `narvo.toml`, the copy of the locked limits, `pending` |
| `doc/` | the datasheet, logic, model, corners, link budget, design review, design notes, plots, and the tables written by the make targets above |
