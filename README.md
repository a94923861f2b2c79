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
                           |   band, centring DAC, cp gain, track, trims  <---------------------------+
                           +--> clock buffers (0/90/180/270) --> slicers, dividers /2 /4
```

A burst starts with a 32-UI 1010 preamble at an unknown phase. The loop filter is
held at its trained voltage through sleep by the centring DAC, so the loop starts
at the right frequency and only corrects phase. The charge-pump current is set
from a measured Kvco, and the loop runs at twice its tracking gain until the
logic's preamble detector raises `track` 16 to 24 UI after the first preamble
edge, which halves the pump current.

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

Every figure below comes from one `signoff run signoff/narvo.toml`, run by
`.ci/run` on a fresh clone of commit 3580ee8 with an empty HOME, unless a line
names another run. That `.ci/run` took 33 min 4 s on 8 cores with every bench at
every corner in parallel, against the 30 minutes aimed at (`signoff/pending`,
`ci_time`). A later run on commit af2a77a, with the router on eight threads, gave
the same figures in 31 min 31 s. Its lane and model figures are the same as those of the run on
commit f711e0d, which the plots read. Lane figures are from the transistor lane (schematic), model figures
from the real-number model parameterised from transistor runs of the blocks at
the same corner, and logic figures from the RTL.

### Transistor lane

The lane bench, `scripts/lane.py --bench lane` with seed 1, first characterises
the blocks, trains the logic on the model and runs the model's lock budget (as
the model bench below), then drives a burst of a 32-UI preamble and PRBS7 through
the bench transmitter, the channel and every block of the macro in transistors,
on the band, centring, gain and trim codes that the logic found on the model at
the same corner. `track` rises where the logic raised it on the model for the
same arrival. ngspice's devices are silent in transient, so the runs show the
eye and the lock over the bits compared, not a bit error rate. The last column
is the stretch point, ss with every wire load doubled, which the sign-off runs
for its stretch row and which gates nothing.

| figure | tt | ss | ff | ss, wire loads doubled | limit |
|---|---|---|---|---|---|
| PRBS7 errors after the preamble | 0 | 0 | 0 | 9 | 0 (0 stretch) |
| bits compared | 159 | 159 | 158 | 160 | at least 127 |
| eye height at the data-slicer inputs (mVppd) | 248 | 281 | 203 | 280 | at least 60 at ss |
| eye width there (UI) | 0.86 | 0.85 | 0.92 | 0.85 | at least 0.45 at ss |
| energy, VCO and clock buffers included (pJ/bit) | 0.158 | 0.136 | 0.200 | 0.169 | at most 0.9 at tt |
| lock time from the first preamble edge at the slicers (UI) | 12.0 | 17.9 | 14.7 | 18.8 | |
| start phase against the settled phase (UI) | +0.40 | -0.15 | -0.08 | -0.21 | |
| `track` after the first preamble edge (UI) | 19.7 | 19.9 | 19.6 | 19.9 | 16 to 24 |
| VCO error at the moment `preset` falls (MHz) | 3.6 | 2.7 | 7.5 | 1.1 | 5 planned |
| band, centring, gain and trim codes from the logic | 5, 74, 10; -3 -3 0 0 | 9, 76, 11; -3 -3 0 0 | 1, 145, 3; -3 -3 0 0 | 14, 96, 12; -3 -3 0 0 | |
| CPU time of the transistor run, in the run on commit f711e0d (s) | 637 | 584 | 657 | 538 | 600 planned |

Over the eight start phases of `make phases` (a separate run of this design, not
CI), the lane makes no error at tt or ss; the eye stays at 248 mV and 0.85 to
0.89 UI at tt and at 281 mV and 0.83 to 0.87 UI at ss, and the lock time spans
12.5 to 23.1 UI at tt and 7.1 to 21.6 UI at ss. The nine errors at ss with
doubled wire loads come from the deserialiser's C2MOS flops, not the eye; the
design notes record the five attempts.

The eye is measured on the differential CTLE output at the clock edges that the
recovered clock put on the data slicers, over the payload, and the width is the
span of sampling offsets over which that eye stays open. The energy is the
supply energy over the payload divided by its bits. The lock time is counted
until the recovered clock stays within 0.05 UI of its settled phase, the mean
over the last whole PRBS7 period of the burst (127 UI), and is judged over the
32-UI preamble, because on the payload the clock follows the pattern by up to
0.05 UI. The CPU times were taken with every bench running at once on 8 cores.

### Model

The model bench, `scripts/lane.py --bench model`, characterises the blocks on
transistors at the corner (line step, CTLE compression, slicer offset, trim
transfer and clock to Q, charge per detector decision, VCO table with its supply
and temperature slopes, centring DAC, loop delay end to end), trains the logic
on the model, and runs the lock sweep, jitter transfer, jitter tolerance and
margin scan. `doc/model.rst` gives the equations. These figures are from the
lane bench's own model runs in the same sign-off run, which repeat the model
bench's.

| figure | tt | ss | ff | ss, wire loads doubled | limit |
|---|---|---|---|---|---|
| lock, worst of phase steps -0.45 to +0.45 UI at -5, 0 and +5 MHz (UI) | 25.9 | 23.7 | 23.8 | 24.5 | at most 28 (16 stretch) |
| jitter peaking, simulated (dB) | 0.33 | 0.25 | 0.57 | 0.29 | at most 1.5 |
| jitter peaking by the formula (dB) | 0.28 | 0.18 | 0.41 | 0.19 | |
| jitter transfer bandwidth (MHz) | 163 | 156 | 240 | 160 | |
| sinusoidal jitter tolerated at 400 MHz, estimate (UIpp) | 0.58 | 0.54 | 0.62 | 0.52 | |
| loop delay, data edge to VCO phase slope (UI) | 1.20 | 1.22 | 1.06 | 1.55 | 1.5 planned |
| Kvco the logic measured (GHz/V) | 1.77 | 1.85 | 2.39 | 1.73 | 1.5 to 2.5 planned |
| CPU time of the characterisation, in the run on commit f711e0d (s) | 347 | 343 | 362 | 355 | 180 planned |
| CPU time of the model runs, Verilator build included, in the run on commit f711e0d (s) | 48 | 48 | 48 | 43 | 60 planned |

The lock sweep is taken on the preamble pattern, continued for the whole burst.
The tolerance is an estimate from the model: 4000 bits a point with 0.02 UI rms
random jitter on the transmitter and no other noise, and zero errors as the
pass mark, so it says nothing of a low error rate.

### Model against transistors

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| margin scan on the model, in millivolts through the trim table (mVppd) | 248 | 275 | 206 | |
| height agreement with the transistor eye (%) | 0.2 | 2.2 | 1.3 | at most 20 |
| model eye width (UI) | 0.860 | 0.814 | 0.907 | |
| width agreement (%) | 0.6 | 4.5 | 1.0 | at most 20 |
| model lock time from the lane's start phase and codes (UI) | 12.5 | 21.6 | 16.6 | |
| lock agreement (UI) | 0.5 | 3.7 | 1.9 | at most 4 |

`doc/plots/lock_tt.png` shows the two phase tracks of the tt lane run, and
`doc/plots/margin_ss.png` the model's margin-scan limits on both eyes at ss.

### Logic

| figure | result | limit |
|---|---|---|
| failed cases of the self-checking bench around the model at tt (`scripts/rtl_bench.py`) | 0 of 21 | 0 |
| output bits unknown after reset in Icarus (`scripts/reset_bench.py`) | 0 | 0 |
| Verilator lint with -Wall (`scripts/lint.sh`) | clean | |

The logic bench runs on the committed typical parameter set
`tests/cases/model_params_tt.txt`, which names the characterisation run that
made it. Its cases cover bring-up, a slicer offset beyond the trim range, a VCO
that never reaches 4 GHz, sleep and wake bursts, arrival and word position
sweeps, synchroniser extremes, re-centring against drift with and without
bursts closer than its period, band walks, a stuck detector, Kvco from 1.5 to
2.5 GHz/V, the margin scan, PRBS7 and PRBS31 error counts and an unmapped APB
address; `doc/logic.rst` gives the sequences.

### Logic layout

The `flow` bench (`scripts/flow_bench.py`, `make flow`) runs `flow/run.sh`: the
stock OpenROAD flow on `rx_digital` with synthesis at the slow corner and timing
repaired at slow and fast together, then each corner timed alone on the
extracted parasitics of the routed block with a 5 % derate. A constraint check
right after synthesis stops the run if any port lacks a delay or any register
is unclocked. The figures are read from the flow's own reports of the routed
layout.

| figure | result | limit |
|---|---|---|
| routing violations, DRC and antenna | 0 | 0 |
| setup slack, slow corner (ns) | 0.014 | at least 0 |
| hold slack, slow corner (ns) | 0.067 | at least 0 |
| setup slack, fast corner (ns) | 0.288 | at least 0 |
| hold slack, fast corner (ns) | 0.021 | at least 0 |
| `track` after its `clk_1g` edge, slow and fast (ns) | 0.340 and 0.166 | |
| power of the logic at tt, vectorless (mW) | 3.46 | |
| block size | 51.7 x 51.7 um, about 9400 cells, 918 flip-flops | |

The power is OpenSTA's vectorless estimate with `clk_1g` running, 0.43 pJ/bit
at 8 Gb/s, a figure of our own beside the macro's energy row. In the routed
logic `track` leaves later than the ideal edge that the RTL and the lane use, so
at ss the gear window's late end passes the 24 UI planned (`signoff/pending`,
`gear_window_routed`). The flow takes about 15 minutes on four free cores,
nearly all of it in detailed routing, and in CI its router takes the cores that
the single-threaded simulations leave.

### Blocks

Block figures come from each block's own bench under `benches/`, run at every
corner on the schematic by `make crossed` on this design (`doc/corners_table.rst`,
which also holds the crossings), except the channel, the CTLE's compression and
the pump current, which come from hand runs of their benches when those blocks
last changed. CI runs only the lane, model, offset, review-case and crossed-row
benches, so these are not re-run on every landing:

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| channel | differential S21 at 4 GHz between 50-ohm ports, via to via (dB) | -8.00 | -8.00 | -8.00 | `scripts/channel.py` |
| channel | the same with both 150 fF pads (dB) | -8.30 | -8.30 | -8.30 | `scripts/channel.py` |
| front end | worst return loss to 4 GHz (dB) | -20.2 | -16.2 | -17.6 | `rx_frontend.sp` |
| front end | `vterm` (V) | 0.450 | 0.428 | 0.473 | `rx_frontend.sp` |
| CTLE | peaking at 4 GHz over DC (dB) | 8.9 | 8.2 | 8.3 | `ctle_ac.sp` |
| CTLE | compression, 0.5 Vppd sine at 4 GHz (dB) | 1.97 | 2.02 | 1.41 | `ctle_compression.sp` |
| slicer | clock to Q at 20 mV (ps) | 21.6 | 30.8 | 16.1 | `strongarm.sp` |
| slicer | trim threshold at code +127 (mV) | 356 | 450 | 241 | `strongarm_trim.sp` |
| charge pump | Icp at gain code 7, acquisition (uA) | 44.2 | 36.9 | 57.2 | `pd_cp.sp` |
| charge pump | worst UP/DN mismatch | 0.4 % | 2.4 % | 0.2 % | `pd_cp.sp` |
| loop filter | C1 error 200 ns after preset, 50 mV start (mV) | 0.006 | 0.25 | 0.001 | `preset.sp` |
| centring DAC | LSB (mV) | 1.31 | 1.23 | 1.38 | `preset.sp` |
| VCO | band 0 at 0.2 V and band 15 at 0.55 V (GHz) | 2.68, 8.37 | 2.08, 6.18 | 3.37, 10.78 | `vco.sp` |
| clock buffers | worst quadrature error (ps) | 0.79 | 1.15 | 0.67 | `clock_buffer.sp` |
| divider | clk to `clk_1g` (ps) | 31 | 44 | 23 | `divider.sp` |
| deserialiser | bit errors at divider delays of 10, 35 and 60 ps | 0 of 432 | 0 of 432 | 0 of 432 | `deser4.sp` |

The CTLE misses its 1-dB compression budget on a full-swing 4 GHz sine, but on
the channel's PRBS7 output at full launch its eye height is within 0.18 dB of the
linear prediction at every corner (`scripts/ctle_prbs.py`), and the model
carries the cubic term that the characterisation fits. The centring DAC reaches
only 0.521 V at ss against 0.55 V planned, and the logic still finds 4 GHz inside
its range. 

In the same sign-off run the residual slicer offset after trim is 4.8, 4.2 and
3.8 mV at tt, ss and ff (worst of eight seeds of 15 mV threshold mismatch on
every device of one slicer cell, `scripts/offset.py`), against 8 mV. Two rows of
our own keep the fixed cases of the second plan review: the CTLE input residual
during offset calibration with the far end driving a static level (98 uV at ss,
at most 1 mV) and the pump current into `ctrl` while `preset` is high (9.6 nA at
ss, at most 100 nA), both from `scripts/review_cases.py`. A third, the lock
agreement above, keeps finding 12 of the third review.

Five planted slips check that the benches catch a designer's error: a PRBS31
checker with its feedback tap one stage early, aimed at the logic bench; a
charge-pump base unit drawn at half its fins, aimed at the model's lock row (a
model bench run at tt on a patched copy gave 31.0 UI against 23.6 with the
previous VCO); the gate switches of one slicer's negative trim bank wired
from the code bits instead of their complements, aimed at the residual offset
row (29.97 mV on a patched copy at every corner against 3.8 to 4.8 mV, runs of
`scripts/offset.py` by hand); a cap on the detailed router's iterations left
in the flow's configuration, aimed at the route row (175 violations in the
sign-off's fault run); and input delays that name only the `data` ports, leaving the
`edges` inputs of the logic untimed, aimed at the flow's setup row. The
sign-off run catches the first four. The constraint check stops the fifth after
synthesis, so the bench gives no figure, and signoff counts that as no catch;
it stays on `signoff/pending` as a listed miss. `signoff/pending` lists every open
item with its reason.

### Corners beyond the sign-off

`doc/corners.rst` records the runs kept out of CI, each table written by its
make target:

- `make crossed`: every leaf block's bench at the three corners and at four
  crossings of the ranges (ss at -40 C, ff at 125 C and 0.665 V, ss with
  resistors and capacitors 20 % low, ff with them 20 % high). 156 of 168
  figures meet their block budgets. The centring DAC's settling at ss and
  -40 C was mended and is kept as the sign-off row `preset_cold` (0.45 mV
  against 1 mV). The CTLE's peaking at four crossings, the pump's mismatch and
  the trim range at one each, and the offset bench at ss and -40 C, which does
  not complete, stay on `signoff/pending` with their figures.
- `make wires`: the lane bench at ss with the wire loads as estimated and with
  every one doubled. The VCO now reaches 4.56 GHz there (3.52 GHz before), the
  lane locks in 18.8 UI with the eye unchanged at 280 mV and 0.85 UI, and the
  loop delay grows from 1.22 to 1.55 UI, but the deserialiser's C2MOS flops race
  and 9 of 160 bits are wrong, so the stretch row stays unmet after five
  recorded attempts (design notes, Deserialiser clocks at ss with doubled wire
  loads).
- `make phases`: the lane at tt and ss from eight start phases across the
  half-rate clock period. No errors at any of them; eye 248 mV at tt and
  281 mV at ss at every start, lock 12.5 to 23.1 UI at tt and 7.1 to 21.6 UI at
  ss, against the CI lane's single start.
- `make drift`: at tt with the supply 2 % low after training, the lane on the
  trained codes starts about 87 MHz slow and never locks in the burst; on the
  centring code that one re-centring count on the model gives, it starts
  4.8 MHz low, locks in 13.2 UI and makes no error in 159 bits.

## Plots

| plot | made by |
|---|---|
| `doc/plots/channel_loss.png` | `doc/plots/plot_channel.py` from the channel's AC bench and the S21 computed from the same RLGC values, channel alone and with both pads (bench models, no corner spread) |
| `doc/plots/eye_tt.png`, `eye_ff.png` | `doc/plots/plot_eye.py` from lane bench runs at tt and ff (`python3 scripts/lane.py --bench lane --corner tt`, seed 1) on the logic's codes, schematic |
| `doc/plots/eye_ss.png`, `eye_ss_wire2.png` | `doc/plots/plot_eye.py` from the two lane runs of `make wires`, ss with wire loads as estimated and doubled, schematic |
| `doc/plots/margin_ss.png` | `doc/plots/plot_margin.py`: the model's margin-scan limits drawn on the model's eye and on the transistor eye, from the ss run of `make wires` |
| `doc/plots/lock_tt.png` | `doc/plots/plot_lock.py` from the tt lane run above: the recovered clock's phase on the transistor lane and on the model from the same start phase and codes |
| `doc/plots/training_tt.png` | `doc/plots/plot_training.py`: bring-up on the model at tt (band search, centring, loop gain, offset trims) from `scripts/model_run.py` on the tt parameters of the sign-off run on commit f711e0d, beside the lock trajectory of that run's tt lane |
| `doc/plots/transfer.png` | `doc/plots/plot_transfer.py`: jitter transfer of the model at tt, ss and ff from the same sign-off run's model traces |
| `doc/plots/layout.png` | `doc/plots/plot_layout.py`: routing metals of the routed `rx_digital` from `make flow` |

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
| `make check` | lint, then the tests of the project's own measurements beside `signoff run signoff/narvo.toml` |
| `make plots` | the channel plot, and the eye, lock and margin plots of a fresh lane run at the corner |
| `make crossed` | every leaf block's bench at the corners and the four crossings, into `doc/corners_table.rst` (about 80 CPU minutes) |
| `make wires` | the lane bench at ss with wire loads as estimated and doubled, into `doc/wires_table.rst` |
| `make phases` | the transistor lane at tt and ss from eight start phases, into `doc/phases_table.rst` |
| `make drift` | the lane at tt with the supply 2 % low, on the trained and the re-centred codes, into `doc/drift_table.rst` |

Each target first installs the Python packages in `requirements.txt` with pip.
`.ci/run` installs Verilator and Icarus Verilog from Debian where they are
missing, runs `make check` and prints `signoff/pending`.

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
