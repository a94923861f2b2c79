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

## Results

Every figure below comes from one `signoff run signoff/narvo.toml`, run by
`.ci/run` on a fresh clone with an empty HOME, unless a line names another run.
That `.ci/run` took 25 min 22 s on 8 cores with every bench at every corner in
parallel. Three earlier runs of the same benches took 30 min 16 s, 30 min 2 s and
28 min 7 s, so the 30 minutes aimed at hold with little margin. Lane figures are
from the transistor lane (schematic), model figures from the real-number model
parameterised from transistor runs of the blocks at the same corner, and logic
figures from the RTL.

### Transistor lane

The lane bench, `scripts/lane.py --bench lane` with seed 1, first characterises
the blocks, trains the logic on the model and runs the model's lock budget (as
the model bench below), then drives a burst of a 32-UI preamble and PRBS7 through
the bench transmitter, the channel and every block of the macro in transistors,
on the band, centring, gain and trim codes that the logic found on the model at
the same corner. `track` rises where the logic raised it on the model for the
same arrival. ngspice's devices are silent in transient, so the runs show the
eye and the lock over the bits compared, not a bit error rate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors after the preamble | 0 | 0 | 0 | 0 |
| bits compared | 158 | 158 | 159 | at least 127 |
| eye height at the data-slicer inputs (mVppd) | 246 | 278 | 201 | at least 60 at ss |
| eye width there (UI) | 0.86 | 0.84 | 0.91 | at least 0.45 at ss |
| energy, VCO and clock buffers included (pJ/bit) | 0.166 | 0.147 | 0.208 | at most 0.9 at tt |
| lock time from the first preamble edge at the slicers (UI) | 19.7 | 19.6 | 9.8 | |
| start phase against the settled phase (UI) | +0.18 | -0.21 | +0.29 | |
| `track` after the first preamble edge (UI) | 19.7 | 19.8 | 19.7 | 16 to 24 |
| VCO error at the moment `preset` falls (MHz) | 1.8 | 0.4 | 4.6 | 5 planned |
| band, centring, gain and trim codes from the logic | 5, 116, 3; -3 -3 0 0 | 13, 123, 12; -3 -3 0 0 | 1, 162, 4; -3 -3 0 0 | |
| CPU time of the transistor run (s) | 778 | 747 | 785 | 600 planned |

The eye is measured on the differential CTLE output at the clock edges that the
recovered clock put on the data slicers, over the payload, and the width is the
span of sampling offsets over which that eye stays open. The energy is the
supply energy over the payload divided by its bits. The lock time is counted
until the recovered clock stays within 0.05 UI of its settled phase, the mean
over the last whole PRBS7 period of the burst (127 UI), because the clock follows
the payload's pattern by a few hundredths of a UI. The CPU times were taken with
every bench running at once on 8 cores.

The stretch run at ss with every wire load doubled gives no figure: the VCO
reaches only 3.52 GHz there, and the characterisation stops at its VCO table.

### Model

The model bench, `scripts/lane.py --bench model`, characterises the blocks on
transistors at the corner (line step, CTLE compression, slicer offset, trim
transfer and clock to Q, charge per detector decision, VCO table with its supply
and temperature slopes, centring DAC, loop delay end to end), trains the logic
on the model, and runs the lock sweep, jitter transfer, jitter tolerance and
margin scan. `doc/model.rst` gives the equations.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lock, worst of phase steps -0.45 to +0.45 UI at -5, 0 and +5 MHz (UI) | 23.6 | 25.0 | 24.6 | at most 28 (16 stretch) |
| jitter peaking, simulated (dB) | 0.91 | 0.70 | 0.64 | at most 1.5 |
| jitter peaking by the formula (dB) | 0.28 | 0.18 | 0.41 | |
| jitter transfer bandwidth (MHz) | 173 | 161 | 256 | |
| sinusoidal jitter tolerated at 400 MHz, estimate (UIpp) | 0.62 | 0.50 | 0.58 | |
| loop delay, data edge to VCO phase slope (UI) | 1.30 | 1.55 | 1.17 | 1.5 planned at ss |
| Kvco the logic measured (GHz/V) | 2.45 | 1.78 | 2.28 | |
| CPU time of the characterisation (s) | 457 | 455 | 378 | 180 planned |
| CPU time of the model runs, Verilator build included (s) | 56 | 56 | 65 | 60 planned |

These CPU times are from the model bench; the lane bench repeats both and took
458, 458 and 485 s and 54, 54 and 55 s.

The lock sweep is taken on the preamble pattern, continued for the whole burst.
The tolerance is an estimate from the model: 4000 bits a point with 0.02 UI rms
random jitter on the transmitter and no other noise, and zero errors as the
pass mark, so it says nothing of a low error rate.

### Model against transistors

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| margin scan on the model, in millivolts through the trim table (mVppd) | 248 | 275 | 206 | |
| height agreement with the transistor eye (%) | 0.9 | 1.1 | 2.2 | at most 20 |
| model eye width (UI) | 0.849 | 0.814 | 0.904 | |
| width agreement (%) | 1.4 | 3.7 | 1.1 | at most 20 |
| model lock time from the lane's start phase and codes (UI) | 22.0 | 20.8 | 9.9 | |
| lock agreement (UI) | 2.3 | 1.2 | 0.03 | at most 4 |

`doc/plots/lock_tt.png` shows the two phase tracks of one lane run at tt.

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

### Blocks

Block figures come from each block's own bench under `benches/`, run by hand at
each corner on the schematic when the block last changed. CI runs only the lane,
model, offset and review-case benches, so these are not re-run on every landing:

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| channel | differential S21 at 4 GHz between 50-ohm ports, via to via (dB) | -8.00 | -8.00 | -8.00 | `scripts/channel.py` |
| channel | the same with both 150 fF pads (dB) | -8.30 | -8.30 | -8.30 | `scripts/channel.py` |
| front end | return loss at 4 GHz (dB) | -20.1 | -16.2 | -17.6 | `rx_frontend.sp` |
| front end | `vterm` (V) | 0.450 | 0.428 | 0.473 | `rx_frontend.sp` |
| CTLE | peaking at 4 GHz over DC (dB) | 8.9 | 8.2 | 8.3 | `ctle_ac.sp` |
| CTLE | compression, 0.5 Vppd sine at 4 GHz (dB) | 1.97 | 2.02 | 1.41 | `ctle_compression.sp` |
| slicer | clock to Q at 20 mV (ps) | 21.6 | 30.8 | 16.1 | `strongarm.sp` |
| slicer | trim threshold at code +127 (mV) | 356 | over 450 | 241 | `strongarm_trim.sp` |
| charge pump | Icp at gain code 7, acquisition (uA) | 44.2 | 36.9 | 57.2 | `pd_cp.sp` |
| charge pump | worst UP/DN mismatch | 0.4 % | 2.4 % | 0.2 % | `pd_cp.sp` |
| loop filter | C1 error 200 ns after preset, 50 mV start (mV) | 0.02 | 0.48 | 0.001 | `preset.sp` |
| centring DAC | output at codes 0 and 255 (V) | 0.213, 0.546 | 0.208, 0.521 | 0.223, 0.573 | `centring_dac.sp` |
| VCO | Kvco at 4 GHz (GHz/V) | 2.41 | 1.72 | 2.13 | `vco.sp` |
| clock buffers | worst quadrature error (ps) | 0.63 | 0.82 | 0.51 | `clock_buffer.sp` |
| divider | clk to `clk_1g` (ps) | 31 | 44 | 22 | `divider.sp` |

The CTLE misses its 1-dB compression budget on a full-swing 4 GHz sine, but on
the channel's PRBS7 output at full launch its eye height is within 0.18 dB of the
linear prediction at every corner (`scripts/ctle_prbs.py`), and the model
carries the cubic term that the characterisation fits. The centring DAC reaches
only 0.521 V at ss against 0.55 V planned, and the logic still finds 4 GHz inside
its range. The quadrature figure predates the divider's retiming, which moved it
by 0.2 to 0.3 ps on the clock-buffer bench.

In the same sign-off run the residual slicer offset after trim is 4.8, 4.2 and
3.8 mV at tt, ss and ff (worst of eight seeds of 15 mV threshold mismatch on
every device of one slicer cell, `scripts/offset.py`), against 8 mV. Two rows of
our own keep the fixed cases of the second plan review: the CTLE input residual
during offset calibration with the far end driving a static level (98 uV at ss,
at most 1 mV) and the pump current into `ctrl` while `preset` is high (9.6 nA at
ss, at most 100 nA), both from `scripts/review_cases.py`. A third, the lock
agreement above, keeps finding 12 of the third review.

Two planted slips check that the benches catch a designer's error: a PRBS31
checker with its feedback tap one stage early, aimed at the logic bench, and a
charge-pump base unit drawn at half its fins, aimed at the model's lock row (a
model bench run at tt on a patched copy gave 31.0 UI against 23.6). The sign-off
run catches both. `signoff/pending` lists every open item with its reason.

## Plots

| plot | made by |
|---|---|
| `doc/plots/channel_loss.png` | `doc/plots/plot_channel.py` from the channel's AC bench and the S21 computed from the same RLGC values, channel alone and with both pads (bench models, no corner spread) |
| `doc/plots/eye_tt.png` | `doc/plots/plot_eye.py` from a lane bench run at tt (`make lane`, seed 1) on the logic's codes, schematic |
| `doc/plots/lock_tt.png` | `doc/plots/plot_lock.py` from the same run: the recovered clock's phase on the transistor lane and on the model from the same start phase and codes |

## Running it

| command | what it does |
|---|---|
| `make model` | characterisation at the corner, bring-up of the logic on the model, lock sweep, jitter transfer and tolerance, margin scan (`CORNER=ss` or `ff` for the others) |
| `make lane` | the same, then the transistor lane on the logic's codes and the comparison with the model |
| `make rtl` | the self-checking bench of the logic around the model at tt |
| `make reset` | the reset test of the logic in Icarus |
| `make lint` | Verilator lint of the logic with -Wall |
| `make check` | lint, the tests of the project's own measurements, then `signoff run signoff/narvo.toml` |
| `make plots` | the three plots from fresh runs |

Each target first installs the Python packages in `requirements.txt` with pip.
`.ci/run` installs Verilator and Icarus Verilog from Debian where they are
missing, runs `make check` and prints `signoff/pending`.

The project needs these tools on PATH: ngspice 45, Verilator 5, Icarus Verilog
13, Python 3.11 with the packages in `requirements.txt`, the ASAP7 kit under
`PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off: it runs the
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
| `signoff/` | `narvo.toml`, the copy of the locked limits, `pending` |
| `doc/` | logic, model, design review, design notes, plots |
