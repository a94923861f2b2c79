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
`scripts/lane.py` with seed 1, at each corner: a VCO tuning run, then a burst of
a 32-UI preamble and PRBS7 through the bench transmitter, the channel and every
block of the macro in transistors. The tt column is from
`signoff sim signoff/narvo.toml lane --corner tt`, the ss and ff columns from
`make lane CORNER=ss` and `CORNER=ff`, all on the same netlists. ngspice's
devices are silent in transient, so the runs show the eye and the lock over the
bits compared, not a bit error rate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors after the preamble | 0 | 0 | 0 | 0 |
| bits compared | 158 | 159 | 159 | at least 127 |
| eye height at the data-slicer inputs (mVppd) | 250 | 281 | 204 | at least 60 at ss |
| eye width there (UI) | 0.87 | 0.86 | 0.91 | at least 0.45 at ss |
| energy, VCO and clock buffers included (pJ/bit) | 0.170 | 0.146 | 0.208 | at most 0.9 at tt |
| VCO error at the moment `preset` falls (MHz) | 2.2 | -0.2 | 4.1 | 5 planned |
| band, centring and gain codes | 5, 116, 3 | 13, 123, 9 | 1, 162, 4 | |
| CPU time of the lane transient (s) | 626 | 583 | 655 | 360 planned |

The eye is measured on the differential CTLE output at the clock edges that the
recovered clock put on the data slicers, over the payload, and the width is the
span of sampling offsets over which that eye stays open. The energy is the
supply energy over the payload divided by its bits.

Block figures (schematic, from each block's own bench) are in the block files'
benches under `benches/`. Two rows of our own keep the fixed cases of the second
plan review: the CTLE input residual during offset calibration with the far end
driving a static level (98 uV at ss, at most 1 mV) and the pump current into
`ctrl` while `preset` is high (9.6 nA at ss, at most 100 nA), both from
`scripts/review_cases.py`.

The residual slicer offset after trim is at most 4.8 mV over tt, ss and ff
(eight seeds of 15 mV threshold mismatch on every device of one slicer cell,
from `scripts/offset.py`), against 8 mV. The model and the logic are not built
yet. `signoff/pending` lists every open item with its reason.

## Running it

Two commands set up what they need on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make lane` | the transistor lane at the typical corner: VCO tuning, then a PRBS7 burst through the bench transmitter, channel and pads; prints errors, bits compared, eye height and width, energy and the VCO error at the moment `preset` falls (`CORNER=ss` or `ff` for the others) |
| `make check` | the tests of the project's own measurements, then `signoff run signoff/narvo.toml` |
| `make plots` | `doc/plots/channel_loss.png` and `doc/plots/eye_tt.png` from fresh runs |

`.ci/run` installs the Python packages in `requirements.txt`, runs `make check`
and prints `signoff/pending`.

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
