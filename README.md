# Narvo

Narvo is a burst-mode NRZ receiver IP for 8 GBd chiplet links on an organic
package, in ASAP7 FinFETs at 0.7 V. It is a pre-layout design on the kit's
predictive models. The lane is half-rate: a 4 GHz ring VCO clocks two data and
two edge StrongARM slicers, an Alexander phase detector drives a charge pump
into a passive loop filter, and each slicer is deserialised 1:4 in transistors.

```
 bench TX --- channel --- pad+ESD --- term --- CTLE --+-- slicer D0   --+-- deser 1:4 --+
 0.45 Vppd   25 mm        150 fF      50 ohm          +-- slicer E90  --+-- deser 1:4 --+== data[7:0], edge[7:0]
 25 ps       8 dB @ 4 GHz             to vterm        +-- slicer D180 --+-- deser 1:4 --+   at 1 GHz, clk_1g
                                                      +-- slicer E270 --+-- deser 1:4 --+
                                                               |
                         ring VCO 4 GHz <-- loop filter <-- CP <-- Alexander PD
                           |   band, centring DAC, cp gain, track, trims
                           +--> clock buffers (0/90/180/270) --> slicers, dividers /2 /4
```

A burst starts with a 32-UI 1010 preamble at an unknown phase. The loop filter is
held at its trained voltage through sleep by the centring DAC, so the loop starts
at the right frequency and only corrects phase. The charge-pump current is set
from a measured Kvco, and the loop runs at twice its tracking gain for the first
24 UI after `preset` falls, then `track` halves the pump current.

## Results

Figures of the transistor lane (schematic) come from the lane bench,
`scripts/lane.py` with seed 1, as `signoff run signoff/narvo.toml` ran it from
`.ci/run` on a fresh clone: at each corner a VCO tuning run, then a burst of a
32-UI preamble and PRBS7 through the bench transmitter, the channel and every
block of the macro in transistors. ngspice's devices are silent in transient,
so the runs show the eye and the lock over the bits compared, not a bit error
rate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors after the preamble | 0 | 0 | 0 | 0 |
| bits compared | 158 | 158 | 159 | at least 127 |
| eye height at the data-slicer inputs (mVppd) | 250 | 280 | 206 | at least 60 at ss |
| eye width there (UI) | 0.87 | 0.86 | 0.90 | at least 0.45 at ss |
| energy, VCO and clock buffers included (pJ/bit) | 0.166 | 0.146 | 0.208 | at most 0.9 at tt |
| VCO error at the moment `preset` falls (MHz) | 1.9 | 0.4 | 4.6 | 5 planned |
| band, centring and gain codes | 5, 116, 3 | 13, 123, 9 | 1, 162, 4 | |
| CPU time of the lane run (s) | 598 | 565 | 649 | 360 planned |
| CPU time of the VCO tuning (s) | 107 | 98 | 120 | 180 planned |

The eye is measured on the differential CTLE output at the clock edges that the
recovered clock put on the data slicers, over the payload, and the width is the
span of sampling offsets over which that eye stays open. The energy is the
supply energy over the payload divided by its bits. The whole `signoff run`
took 771 s on 8 cores, with the four lane runs in parallel. A second run from a
fresh clone gave the same figures, with CPU times about 15 % longer.

The stretch run at ss with every wire load doubled fails (53 errors of 132
bits): the VCO reaches only 3.52 GHz there in its top band and code, so the
lane cannot lock. The lane run takes longer than planned, so CI's sign-off sits
near 13 minutes.

Block figures come from each block's own bench under `benches/`, run by hand at
each corner on the schematic when the block last changed. CI runs only the lane,
offset and review-case benches, so these are not re-run on every landing:

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| channel | differential S21 at 4 GHz (dB) | -8.00 | -8.00 | -8.00 | `channel_ac.sp` |
| front end | return loss at 4 GHz (dB) | -20.1 | -16.2 | -17.6 | `rx_frontend.sp` |
| front end | `vterm` (V) | 0.450 | 0.428 | 0.473 | `rx_frontend.sp` |
| CTLE | peaking at 4 GHz over DC (dB) | 8.9 | 8.2 | 8.3 | `ctle_ac.sp` |
| CTLE | compression, 0.5 Vppd sine at 4 GHz (dB) | 1.97 | 2.02 | 1.41 | `ctle_compression.sp` |
| slicer | clock to Q at 20 mV (ps) | 21.6 | 30.8 | 16.1 | `strongarm.sp` |
| slicer | trim threshold at code +127 (mV) | 356 | over 450 | 241 | `strongarm_trim.sp` |
| slicer | residual offset after trim, worst of 8 seeds (mV) | 4.8 | 4.2 | 3.8 | `strongarm_offset.sp` |
| charge pump | Icp at gain code 7, acquisition (uA) | 44.2 | 36.9 | 57.2 | `pd_cp.sp` |
| charge pump | worst UP/DN mismatch | 0.4 % | 2.4 % | 0.2 % | `pd_cp.sp` |
| loop filter | C1 error 200 ns after preset, 50 mV start (mV) | 0.02 | 0.48 | 0.001 | `preset.sp` |
| centring DAC | output at codes 0 and 255 (V) | 0.213, 0.546 | 0.208, 0.521 | 0.223, 0.573 | `centring_dac.sp` |
| VCO | Kvco at 4 GHz (GHz/V) | 2.41 | 1.72 | 2.13 | `vco.sp` |
| clock buffers | worst quadrature error (ps) | 0.63 | 0.82 | 0.51 | `clock_buffer.sp` |
| divider | clk to `clk_1g` (ps) | 31 | 44 | 22 | `divider.sp` |

The CTLE misses its 1-dB compression budget on a full-swing 4 GHz sine, but on
the channel's PRBS7 output at full launch its eye height is within 0.18 dB of the
linear prediction at every corner (`scripts/ctle_prbs.py`). The centring DAC
reaches only 0.521 V at ss against 0.55 V planned, and the lane still finds
4 GHz inside its range. The quadrature figure predates the divider's retiming,
which moved it by 0.2 to 0.3 ps on the clock-buffer bench.

Two rows of our own keep the fixed cases of the second
plan review: the CTLE input residual during offset calibration with the far end
driving a static level (98 uV at ss, at most 1 mV) and the pump current into
`ctrl` while `preset` is high (9.6 nA at ss, at most 100 nA), both from
`scripts/review_cases.py` in the same sign-off run.

The residual slicer offset after trim is 4.8, 4.2 and 3.8 mV at tt, ss and ff
(worst of eight seeds of 15 mV threshold mismatch on every device of one slicer
cell, from `scripts/offset.py` in the same sign-off run), against 8 mV. The
model and the logic are not built yet. `signoff/pending` lists every open item
with its reason.

## Plots

| plot | made by |
|---|---|
| `doc/plots/channel_loss.png` | `doc/plots/plot_channel.py` from the channel's AC bench and the S21 computed from the same RLGC values (bench models, no corner spread) |
| `doc/plots/eye_tt.png` | `doc/plots/plot_eye.py` from the lane bench at tt (`make lane`), schematic |

## Running it

Two commands set up what they need on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make lane` | the transistor lane at the typical corner: VCO tuning, then a PRBS7 burst through the bench transmitter, channel and pads; prints errors, bits compared, eye height and width, energy and the VCO error at the moment `preset` falls (`CORNER=ss` or `ff` for the others) |
| `make check` | the tests of the project's own measurements, then `signoff run signoff/narvo.toml` |
| `make plots` | `doc/plots/channel_loss.png` and `doc/plots/eye_tt.png` from fresh runs |

Each target first installs the Python packages in `requirements.txt` with pip.
`.ci/run` runs `make check` and prints `signoff/pending`.

The project needs these tools on PATH: ngspice 45, Python 3.11 with the packages
in `requirements.txt`, the ASAP7 kit under `PDK_ROOT`, and `signoff`. `signoff`
is the project's sign-off: it runs the benches at the corners of
`signoff/narvo.limits.toml` and judges every figure. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on `signoff/pending`, which lists what is not met or not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, the macro `narvo_rx.sp`, the channel and the bench transmitter |
| `benches/` | ngspice decks of the blocks and of the lane, and the behavioural stand-ins used to bring up the lane bench |
| `scripts/` | the lane bench, the offset and review-case benches, the channel and CTLE compression checks, and the measurements |
| `tests/` | tests of the measurements and the channel check |
| `signoff/` | `narvo.toml`, the copy of the locked limits, `pending` |
| `doc/` | design review, design notes, plots |
